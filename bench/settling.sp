neeradix residue settling
* A fixed control pattern drives the macro through two conversions and one more held input, and the
* output is written for bench/settling.py, which prints the settling time of
* each measured cycle. The comparator and the sampling bank load the stage.

.include ../circuits/residue_stage.sp
.include ../circuits/adc_core.sp
.include logic_interface.sp
.model neeradix_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/settling_pattern.vvp"]

.include fixture.sp
.param logic_delay=1p logic_drive=6.8k
.param period={1/6e6}

* Input steps from +0.01 V to 0.2988 V at the falling edge of pattern cycle 4,
* and to -0.2988 V 10 ns into pattern cycle 9, after cycle 8's settled value
* is taken and while bank A tracks
vsrc_vinp vinp_source 0 pwl(0 0.905 {20n+4.5*period} 0.905 {20n+4.5*period+2n} 1.0494
+ {20n+9*period+10n} 1.0494 {20n+9*period+12n} 0.7506)
vsrc_vinn vinn_source 0 pwl(0 0.895 {20n+4.5*period} 0.895 {20n+4.5*period+2n} 0.7506
+ {20n+9*period+10n} 0.7506 {20n+9*period+12n} 1.0494)

* Clock, reset and power
* Reset ends before the first clk edge, which starts pattern cycle 0. Held
* longer, it would only repeat the pattern's cycle of CMFB reset.
vsrc_clk clk_source 0 pulse(0 {vddd} 20n 1n 1n {period/2-1n} {period})
vsrc_rst_n rst_n 0 pwl(0 0 10n 0 11n {vddd})
vsrc_pd pd 0 0

* KLU solves the macro's matrix faster than the default solver.
.option klu
.tran 0.2n 1.86u
.control
* Keep trtol at 7
* ngspice lowers it to 1 in a deck with XSPICE devices, which adds time steps
* at every edge and moves the settling times by less than 0.02 ns.
set xtrtol=7
save v(xcore.outp) v(xcore.outn) v(clk)
run
let residue = v(xcore.outp) - v(xcore.outn)
wrdata settling.txt residue v(clk)
.endc
.end
