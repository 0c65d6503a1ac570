neeradix comparator offset and decision time

* Delay stage of the clock generator
.include ../circuits/clock_generator.sp

.param period={1/6e6}

* Input and power-down timing of the coarse ramp
* The ramp covers 4.8 sigma of the specification's 5 mV in nine cycles, and
* power-down comes after the run's end.
.param span=24m
.param up_cycles=9 down_cycles=1
.param start_level={-span} step_start={period} step_end={step_start+up_cycles*period} end_level={span}
.param run_end={step_end+down_cycles*period} final_level={span}
.param pd_time=1

* Supplies
* The comparator has its own source, so that its current can be read alone.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vcomparator comparator_vdda 0 {vdd}

* Clock through 50 ohm
vsrc_clk clk_source 0 pulse(0 {vddd} 20n 1n 1n {period/2-1n} {period})
rsrc_clk clk_source clk 50

* Power-down request from a logic output cell
vsrc_pd pd_source 0 pwl(0 0 {pd_time} 0 {pd_time+1n} {vddd})
xpd_cell pd_source 0 0 vddd vddd pd_request sky130_fd_sc_hd__buf_2

* Strobe driver
* This is the clock generator's strobe path at the same sizes: clock gate, the
* first two ramp stages and the strobe NOR gate. pd stands in for running_b,
* which equals it in normal running.
xpd_b_n pd_b pd_request 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_b_p pd_b pd_request vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd_n pd pd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p pd pd_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_n1 clock_b clk gate_mid 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_n2 gate_mid pd_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p1 clock_b clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p2 clock_b pd_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n clock clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclock_p clock clock_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdelay1 clock delay1 vdda 0 clock_generator_delay length=1.8 drive=2
xdelay2 delay1 delay2 vdda 0 clock_generator_delay length=0.8 drive=3
xstrobe_n1 strobe delay2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_n2 strobe pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_p1 strobe_top delay2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstrobe_p2 strobe pd strobe_top vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cstrobe_wire strobe 0 10f

* Inputs
* 10 kohm into 0.6 pF stands for the OTA output with the sampling bank on it,
* a 6 ns time constant like the closed loop's.
vsrc_inp inp_source 0 pwl(0 {0.9+start_level/2} {step_start} {0.9+start_level/2} {step_end} {0.9+end_level/2} {run_end} {0.9+final_level/2})
vsrc_inn inn_source 0 pwl(0 {0.9-start_level/2} {step_start} {0.9-start_level/2} {step_end} {0.9-end_level/2} {run_end} {0.9-final_level/2})
rsrc_inp inp_source inp 10k
rsrc_inn inn_source inn 10k
cload_inp inp 0 0.6p
cload_inn inn 0 0.6p

* Comparator
xdut inp inn strobe q q_b comparator_vdda 0 comparator

* Logic inputs as load
xq_load q 0 0 vddd vddd q_load sky130_fd_sc_hd__buf_1
xq_b_load q_b 0 0 vddd vddd q_b_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* Find the threshold coarsely
save v(q) v(strobe) v(inp) v(inn) v(inp_source) v(inn_source) v(vdda)
tran 5n 1.9u
let half = 0.5*v(vdda)
let source_difference = v(inp_source) - v(inn_source)
meas tran coarse_time when v(q)=half rise=1 from=160n
meas tran coarse_input find source_difference at=coarse_time

* Ramp up and down across it
* The fine ramp moves 0.67 mV a cycle from 12 steps below the coarse flip and
* turns after 16 cycles. It starts on a level of one slow ramp from -span to
* +span over 12 us and back, and turns at a whole period, so every strobe sees
* exactly the level that the slow ramp would give it. The mean of the two
* flipping inputs cancels the lag of one cycle that each direction has.
let span = -source_difference[0]
let fine_step = 2*span/72
let first_step = floor((coarse_input + span)/fine_step) - 12
let fine_low = -span + first_step*fine_step
let fine_high = fine_low + 16*fine_step
alterparam start_level = $&fine_low
alterparam end_level = $&fine_high
alterparam final_level = $&fine_low
alterparam up_cycles = 16
alterparam down_cycles = 16
reset
save v(q) v(strobe) v(inp) v(inn) v(inp_source) v(inn_source) v(vdda)
tran 5n 5.7u
let half = 0.5*v(vdda)
let source_difference = v(inp_source) - v(inn_source)
meas tran up_time when v(q)=half rise=1 from=160n
meas tran down_time when v(q)=half fall=1 from=2.9u
meas tran up_input find source_difference at=up_time
meas tran down_input find source_difference at=down_time
let offset = 0.5*(up_input + down_input)
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"

* Step to 1 mV past the threshold
* The input starts 10 mV below the threshold so that q must flip, then
* power-down holds strobe low for the leakage reading.
let decision_level = offset + 1m
let first_level = offset - 10m
alterparam start_level = $&first_level
alterparam step_start = 200n
alterparam step_end = 201n
alterparam end_level = $&decision_level
alterparam run_end = 3u
alterparam final_level = $&decision_level
alterparam pd_time = 400n
reset
save v(q) v(strobe) v(inp) v(inn) v(inp_source) v(inn_source) v(vdda) i(vcomparator)
tran 1n 2.6u
let half = 0.5*v(vdda)
let kick = (v(inp) - v(inn)) - (v(inp_source) - v(inn_source))
let kick_common = 0.5*(v(inp) + v(inn)) - 0.9
let supply_current = -i(vcomparator)
meas tran strobe_time when v(strobe)=half rise=2
meas tran decision_time when v(q)=half rise=1 from=200n
meas tran kick_high max kick from=260n to=350n
meas tran kick_low min kick from=260n to=350n
meas tran kick_common_low min kick_common from=260n to=350n
meas tran reset_kick_high max kick from=350n to=395n
meas tran reset_kick_low min kick from=350n to=395n
meas tran leakage avg supply_current from=1.6u to=2.6u
let decision_ns = 1e9*(decision_time - strobe_time)
let kick_mv = 500*(abs(kick_high) + abs(kick_low) + abs(abs(kick_high) - abs(kick_low)))
let kick_common_mv = 1000*kick_common_low
let reset_kick_mv = 500*(abs(reset_kick_high) + abs(reset_kick_low) + abs(abs(reset_kick_high) - abs(reset_kick_low)))
let powerdown_na = 1e9*leakage
echo "decision_ns = $&decision_ns"
echo "kick_differential_mv = $&kick_mv"
echo "kick_common_mv = $&kick_common_mv"
echo "reset_kick_differential_mv = $&reset_kick_mv"
echo "powerdown_na = $&powerdown_na"
.endc

.end
