* Logic interface
.subckt logic_interface clk rst_n pd cal_avg0 cal_avg1 decision decision_b
+ ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request code valid calibrated vddd vss delay=1p drive=6.8k

* Input cells
* The comparator and the clock pin see the logic's own input cells as load.
xclock_cell clk vss vss vddd vddd clock_cell sky130_fd_sc_hd__clkbuf_1
xdecision_cell decision vss vss vddd vddd decision_cell sky130_fd_sc_hd__buf_1
xdecision_b_cell decision_b vss vss vddd vddd decision_b_cell sky130_fd_sc_hd__buf_1

* Bridges in
abridge_in [clock_cell rst_n pd cal_avg1 cal_avg0 decision_cell] [clock_d rst_n_d pd_d cal_avg1_d cal_avg0_d decision_d] logic_input
* Equal thresholds: an input between two thresholds reads as X, and X to 1
* after 0 to X is a second rising edge for the logic.
.model logic_input adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p

* Logic
* The first node of each list is the most significant bit of the wrapper's vector.
alogic [clock_d rst_n_d pd_d cal_avg1_d cal_avg0_d decision_d]
+ [out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30] neeradix_logic_model

* Clock-to-output delay
* delay stands for the routed logic's clock tree, clock-to-output and buffers.
adelay0 out0 late0 logic_delay
adelay1 out1 late1 logic_delay
adelay2 out2 late2 logic_delay
adelay3 out3 late3 logic_delay
adelay4 out4 late4 logic_delay
adelay5 out5 late5 logic_delay
adelay6 out6 late6 logic_delay
adelay7 out7 late7 logic_delay
adelay8 out8 late8 logic_delay
adelay9 out9 late9 logic_delay
adelay10 out10 late10 logic_delay
adelay11 out11 late11 logic_delay
adelay12 out12 late12 logic_delay
adelay13 out13 late13 logic_delay
adelay14 out14 late14 logic_delay
adelay15 out15 late15 logic_delay
adelay16 out16 late16 logic_delay
adelay17 out17 late17 logic_delay
adelay18 out18 late18 logic_delay
.model logic_delay d_buffer rise_delay={delay} fall_delay={delay}

* Output drive
* Each control leaves the logic through drive ohms with 0.5 ns edges. The
* benches set it per process to a delay slope (0.693 drive) that the routed
* logic's buf_4 port buffers beat at that process, so that no control is
* driven harder than the routed logic drives it; the flow bench checks it. The
* kit's buffer cells here would cost a tenth of the converter run's CPU time.
abridge_out [late0 late1 late2 late3 late4 late5 late6 late7 late8 late9 late10 late11 late12 late13 late14 late15 late16 late17 late18]
+ [drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 drive16 drive17 drive18] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
rdrive0 drive0 ctl_a_top_vcm {drive}
rdrive1 drive1 ctl_a_top_sum {drive}
rdrive2 drive2 ctl_a_input {drive}
rdrive3 drive3 ctl_a_cs_out {drive}
rdrive4 drive4 ctl_a_cf_out {drive}
rdrive5 drive5 ctl_a_dac_pos {drive}
rdrive6 drive6 ctl_a_dac_neg {drive}
rdrive7 drive7 ctl_b_top_vcm {drive}
rdrive8 drive8 ctl_b_top_sum {drive}
rdrive9 drive9 ctl_b_input {drive}
rdrive10 drive10 ctl_b_cs_out {drive}
rdrive11 drive11 ctl_b_cf_out {drive}
rdrive12 drive12 ctl_b_dac_pos {drive}
rdrive13 drive13 ctl_b_dac_neg {drive}
rdrive14 drive14 ctl_ota_reset {drive}
rdrive15 drive15 ctl_select_vin {drive}
rdrive16 drive16 ctl_select_vcm {drive}
rdrive17 drive17 pd_request {drive}
rdrive18 drive18 cmfb_request {drive}

* Code readout
* An instrument, not a circuit: bit k of code reads as 2^k volts on node code.
abridge_read [out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30]
+ [read0 read1 read2 read3 read4 read5 read6 read7 read8 read9 read10 read11] readout
.model readout dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
bcode code vss v=1*v(read9)+2*v(read8)+4*v(read7)+8*v(read6)+16*v(read5)+32*v(read4)+64*v(read3)+128*v(read2)+256*v(read1)+512*v(read0)
rcode code vss 1meg
bvalid valid vss v=v(read10)
bcalibrated calibrated vss v=v(read11)
.ends logic_interface
