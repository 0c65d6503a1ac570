* Clock generator
.subckt clock_generator clk ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b
+ strobe cm1 cm1_b cm2 cm2_b pd pd_b cmfb_reset cmfb_reset_b vdda vss

* Every PMOS that can be off in power-down is hvt or at least 0.5 um long,
* because pfet_01v8 at 0.15 um leaks about 40 nA per um at fast and 85 C.
* Gates are near minimum size except where a size comment says otherwise.

* Power-down and CMFB reset buffers
* 1 um NMOS for the OTA and bias mirror inputs that these lines reach
xpd_b_n pd_b pd_request vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_b_p pd_b pd_request vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd_n pd pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p pd pd_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_reset_b_n cmfb_reset_b cmfb_request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_reset_b_p cmfb_reset_b cmfb_request vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_reset_n cmfb_reset cmfb_reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_reset_p cmfb_reset cmfb_reset_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clock gate
* pd stops the clock here, so that nothing behind this gate toggles in power-down
xgate_n1 clock_b clk gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_n2 gate_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p1 clock_b clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p2 clock_b pd_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclock_p clock clock_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Delay chain
* Four stages, each a slow ramp on the rising edge and two gate delays on the
* falling one, so a clock edge costs the simulator a few events rather than a
* ripple through a long line. delay1 opens the middle phase, delay2 the main
* phase, delay3 opens the latch window and delay4 ends the gap.
* The ramps are fastest at ff, -40 C and 1.89 V, where a 3 um delay3 closed
* the latches 3.33 ns after the clk pin, inside the logic's 3.9 ns budget.
* delay3 is 8 um long, so that the latches close at least 4.7 ns after the clk
* pin at every point of the ranges, and the summing-node short, which delay3
* ends, lasts over 4 ns at slow, where it is about 3.8 kohm.
xdelay1 clock delay1 vdda vss clock_generator_delay length=1.8 drive=2
xdelay2 delay1 delay2 vdda vss clock_generator_delay length=0.8 drive=3
xdelay3 delay2 delay3 vdda vss clock_generator_delay length=8 drive=2
xdelay4 delay3 delay4 vdda vss clock_generator_delay length=4 drive=2
xclose_n close_b delay4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclose_p close_b delay4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Sequence guard
* running is cleared by pd and set at the end of the first gap after release,
* so a release while clk is high cannot close stale latched controls.
xarm_set_n1 arm_set_b clock arm_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_set_n2 arm_mid delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_set_p1 arm_set_b clock vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_set_p2 arm_set_b delay4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_n1 running arm_set_b running_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_n2 running_mid running_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p1 running arm_set_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p2 running running_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_b_n1 running_b pd_b running_b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_b_n2 running_b_mid running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_b_p1 running_b pd_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunning_b_p2 running_b running vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Early phase
* early is low from the clock edge to the end of the gap, and while running is
* low. One AND-OR-invert gate drives the two top_vcm slices.
xearly_na early clock early_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly_nb early_mid close_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly_nc early running_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly_pa early_top clock vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xearly_pb early_top close_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xearly_pc early running_b early_top vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Middle phase
* middle is low from delay1 to the end of the gap. The top_sum lines take it, so
* the amplifying bank leaves the summing node after the sampling bank's top
* plate has opened and before any bottom-plate switch moves: a bottom-plate
* switch opening onto a connected summing node left up to 18 mV of charge on
* the OTA input at fast.
xmiddle_na middle delay1 middle_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiddle_nb middle_mid close_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiddle_nc middle running_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiddle_pa middle_top delay1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmiddle_pb middle_top close_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmiddle_pc middle running_b middle_top vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Main phase
* main is low from delay2 to the end of the gap, and while running is low. The
* 16 um pull-up stack closes thirteen slices at once at the end of the gap.
xmain_na main delay2 main_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_nb main_mid close_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_nc main running_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_pa main_top delay2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmain_pb main_top close_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmain_pc main running_b main_top vdda sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Latch enable
* latch is high from delay3 rising to close_b falling, inside the gap. It
* closes through two gates while the lines close through three, a quarter of a
* nanosecond later. Both lines get 2 um drivers, because a slow latch_b closed
* the loop while the pass gate still drove the held node.
xlatch_b_n1 latch_b delay3 latch_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_b_n2 latch_mid close_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_b_p1 latch_b delay3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_b_p2 latch_b close_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n latch latch_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_p latch latch_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Strobe
* strobe rises after the falling edge of clk and falls with the main phase,
* after the sampling bank has opened, so that the comparator's reset kick is
* not sampled. One NOR gate drives the comparator's tail and reset gates.
xstrobe_n1 strobe delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_n2 strobe running_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_p1 strobe_top delay2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstrobe_p2 strobe running_b strobe_top vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CMFB phases
* cm1 is high from delay3 rising to the falling edge of clk, cm2 from cm1 and
* delay2 both low to delay2 rising, so both change only after the sampling
* bank has opened. The 1 um stack of cm2 rises slowly, which keeps about half a
* nanosecond between cm1 opening and cm2 closing. Both wait for running, so
* power-down entry in the middle of a gap cuts no pulse.
xcm1_b_n1 cm1_b clock cm1_mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcm1_b_n2 cm1_mid1 delay3 cm1_mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcm1_b_n3 cm1_mid2 running vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcm1_b_p1 cm1_b clock vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm1_b_p2 cm1_b delay3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm1_b_p3 cm1_b running vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm1_n cm1 cm1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm1_p cm1 cm1_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcm2_n1 cm2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2_n2 cm2 cm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2_n3 cm2 running_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2_p1 cm2_top1 delay2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2_p2 cm2_top2 cm1 cm2_top1 vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2_p3 cm2 running_b cm2_top2 vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2_b_n cm2_b cm2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm2_b_p cm2_b cm2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Summing-node short
* sum_short is high from delay2 to delay3, inside the gap, while no bank is on
* the summing nodes, and ends a latch window before the lines close. It stays
* low after a hold, because the holding bank amplifies next on the same summing
* nodes and takes back the charge that its own top_sum gates left there. The
* held controls still hold the last cycle until the latch window opens. The
* held nodes float in power-down, so running cuts this gate's pull-down and
* holds its output high, or a mid-rail held node draws 2 uA through it.
xhold_none_na1 hold_none held_a_top_sum hold_mid_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_none_na2 hold_mid_a held_a_cs_out hold_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_none_nb1 hold_none held_b_top_sum hold_mid_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_none_nb2 hold_mid_b held_b_cs_out hold_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_none_nf hold_foot running vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_none_pr hold_none running vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_none_pa1 hold_top held_a_top_sum vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_none_pa2 hold_top held_a_cs_out vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_none_pb1 hold_none held_b_top_sum hold_top vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_none_pb2 hold_none held_b_cs_out hold_top vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay3_b_n delay3_b delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_b_p delay3_b delay3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshort_b_n1 sum_short_b delay2 short_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_n2 short_mid1 delay3_b short_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_n3 short_mid2 hold_none short_mid3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_n4 short_mid3 running vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_p1 sum_short_b delay2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_p2 sum_short_b delay3_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_p3 sum_short_b hold_none vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_b_p4 sum_short_b running vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_n sum_short sum_short_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshort_p sum_short sum_short_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Control slices
* Lines on 20 um switches, or on four 8 um ones, take the strong slice.
xa_top_vcm ctl_a_top_vcm early latch latch_b a_top_vcm a_top_vcm_b held_a_top_vcm vdda vss clock_generator_strong_slice
xa_top_sum ctl_a_top_sum middle latch latch_b a_top_sum a_top_sum_b held_a_top_sum vdda vss clock_generator_strong_slice
xa_input ctl_a_input main latch latch_b a_input a_input_b held_a_input vdda vss clock_generator_strong_slice
xa_cs_out ctl_a_cs_out main latch latch_b a_cs_out a_cs_out_b held_a_cs_out vdda vss clock_generator_slice
xa_cf_out ctl_a_cf_out main latch latch_b a_cf_out a_cf_out_b held_a_cf_out vdda vss clock_generator_slice
xa_dac_pos ctl_a_dac_pos main latch latch_b a_dac_pos a_dac_pos_b held_a_dac_pos vdda vss clock_generator_slice
xa_dac_neg ctl_a_dac_neg main latch latch_b a_dac_neg a_dac_neg_b held_a_dac_neg vdda vss clock_generator_slice
xb_top_vcm ctl_b_top_vcm early latch latch_b b_top_vcm b_top_vcm_b held_b_top_vcm vdda vss clock_generator_strong_slice
xb_top_sum ctl_b_top_sum middle latch latch_b b_top_sum b_top_sum_b held_b_top_sum vdda vss clock_generator_strong_slice
xb_input ctl_b_input main latch latch_b b_input b_input_b held_b_input vdda vss clock_generator_strong_slice
xb_cs_out ctl_b_cs_out main latch latch_b b_cs_out b_cs_out_b held_b_cs_out vdda vss clock_generator_slice
xb_cf_out ctl_b_cf_out main latch latch_b b_cf_out b_cf_out_b held_b_cf_out vdda vss clock_generator_slice
xb_dac_pos ctl_b_dac_pos main latch latch_b b_dac_pos b_dac_pos_b held_b_dac_pos vdda vss clock_generator_slice
xb_dac_neg ctl_b_dac_neg main latch latch_b b_dac_neg b_dac_neg_b held_b_dac_neg vdda vss clock_generator_slice
xota_reset ctl_ota_reset main latch latch_b ota_reset ota_reset_b held_ota_reset vdda vss clock_generator_slice
xselect_vin ctl_select_vin main latch latch_b select_vin select_vin_b held_select_vin vdda vss clock_generator_strong_slice
xselect_vcm ctl_select_vcm main latch latch_b select_vcm select_vcm_b held_select_vcm vdda vss clock_generator_slice

* Wire loads
cw_clock clock vss 5f
cw_early early vss 20f
cw_main main vss 60f
cw_middle middle vss 20f
cw_latch latch vss 30f
cw_latch_b latch_b vss 30f
cw_strobe strobe vss 10f
.ends clock_generator

* Delay stage
.subckt clock_generator_delay in out vdda vss length=4 drive=1

* Slow fall, fast rise
* The long device, its gate on vdda, limits the pull-down current, so ramp
* falls at a steady rate. It sits above the input device, because below it
* its channel charge on the middle node took the first volt at once.
xlimit ramp vdda ramp_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull ramp_mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset ramp in vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Ramp load
* The gate capacitor keeps the reset device's kick, when the input rises,
* below 0.2 V above vdda.
xload vss ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output
xout_n out ramp vss vss sky130_fd_pr__nfet_01v8 w={0.42*drive} l=0.15 ad={0.1218*drive} as={0.1218*drive} pd={0.84*drive+0.58} ps={0.84*drive+0.58}
xout_p out ramp vdda vdda sky130_fd_pr__pfet_01v8_hvt w={0.84*drive} l=0.15 ad={0.2436*drive} as={0.2436*drive} pd={1.68*drive+0.58} ps={1.68*drive+0.58}
.ends clock_generator_delay

* Control slice
.subckt clock_generator_slice control phase latch latch_b line line_b held vdda vss

* Latch
* A pass gate onto the NAND input, transparent while latch is high. The held
* node keeps its charge for one cycle without a keeper, because the logic holds
* the control at the held value from the latch window until the next clock
* edge, so the pass gate's leakage pulls the node towards its own level.
xpass_n held latch control vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_p held latch_b control vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate with the phase
* Sized for about 60 fF of PMOS switch gates and wire on line_b. The phase
* input sits next to the output, so the data input has already set the middle
* node when the phase closes the switch.
xnand_na line_b phase nand_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_nb nand_mid held vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_pa line_b phase vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand_pb line_b held vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Driver
* sized for about 60 fF of switch gates and wire on each line
xdrive_n line line_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_p line line_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends clock_generator_slice

* Strong control slice
.subckt clock_generator_strong_slice control phase latch latch_b line line_b held vdda vss

* Latch
* as in the plain slice
xpass_n held latch control vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_p held latch_b control vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate with the phase
* sized for about 150 fF of PMOS switch gates on line_b
xnand_na line_b phase nand_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnand_nb nand_mid held vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnand_pa line_b phase vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnand_pb line_b held vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Driver
* sized for about 70 fF of NMOS switch gates on line
xdrive_n line line_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_p line line_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clock_generator_strong_slice
