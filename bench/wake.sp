neeradix wake-up from power-down
* The stage wakes from power-down with its CMFB capacitors started at 0 V, at
* vdda, and charged across the rails, and converts the same input twice after
* the two cycles of CMFB reset. bench/wake.py compares the first conversion's
* residues with the second's.

.include ../circuits/residue_stage.sp
.include ../circuits/ota.sp
.include ../circuits/capacitor_array.sp
.include ../circuits/sampling_switches.sp
.include ../circuits/comparator.sp
.include ../circuits/bias_mirror.sp
.include ../circuits/clock_generator.sp
.include wake_pattern.spice

* CMFB capacitor start: 0 V, vdda, or top plates at vdda and bottoms at 0 V.
* The nodes carry the schematic's hierarchical names, which signoff maps onto
* the drawn stage's flattened extraction.
.param start=0
.param top_start={start > 0 ? vdd : 0}
.param bottom_start={start == 1 ? vdd : 0}
.ic v(xstage.xota.top_p)={top_start} v(xstage.xota.top_n)={top_start}
+ v(xstage.xota.bottom_p)={bottom_start} v(xstage.xota.bottom_n)={bottom_start} v(xstage.xota.cmfb)={bottom_start}

* Supplies and references through 50 ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0
vsrc_vrefp vrefp_source 0 1.21
rsrc_vrefp vrefp_source vrefp 50
vsrc_vrefn vrefn_source 0 0.59
rsrc_vrefn vrefn_source vrefn 50
vsrc_vcm vcm_source 0 0.9
rsrc_vcm vcm_source vcm 50

* Clock through 50 ohm, rising through half of vddd at each pattern edge
vsrc_clk clk_source 0 pulse(0 {vddd} 19.5n 1n 1n {1/12e6-1n} {1/6e6})
rsrc_clk clk_source clk 50

* Bias current from a PMOS mirror on a bench supply
vbench bench_supply 0 {vdd}
ibench bias_reference 0 10u
xbench_diode bias_reference bias_reference bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbench_mirror ibias bias_reference bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Blocks
xbias ibias pd pd_b vbn vbnc vbp vbpc vdda vss bias_mirror
xstage sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss residue_stage
xswitches vinp vinn vcm vrefp vrefn sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b
+ b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b
+ ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b vdda vss sampling_switches
xcomparator outp outn strobe decision decision_b vdda vss comparator
xclock clk ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg
+ ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b
+ b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b
+ ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b
+ strobe cm1 cm1_b cm2 cm2_b pd pd_b cmfb_reset cmfb_reset_b vdda vss clock_generator

* Gate-line wire loads, as in the macro
cw_a_top_vcm a_top_vcm vss 10f
cw_a_top_vcm_b a_top_vcm_b vss 10f
cw_a_top_sum a_top_sum vss 10f
cw_a_top_sum_b a_top_sum_b vss 10f
cw_a_input a_input vss 10f
cw_a_input_b a_input_b vss 10f
cw_a_cs_out a_cs_out vss 10f
cw_a_cs_out_b a_cs_out_b vss 10f
cw_a_cf_out a_cf_out vss 10f
cw_a_cf_out_b a_cf_out_b vss 10f
cw_a_dac_pos a_dac_pos vss 10f
cw_a_dac_pos_b a_dac_pos_b vss 10f
cw_a_dac_neg a_dac_neg vss 10f
cw_a_dac_neg_b a_dac_neg_b vss 10f
cw_b_top_vcm b_top_vcm vss 10f
cw_b_top_vcm_b b_top_vcm_b vss 10f
cw_b_top_sum b_top_sum vss 10f
cw_b_top_sum_b b_top_sum_b vss 10f
cw_b_input b_input vss 10f
cw_b_input_b b_input_b vss 10f
cw_b_cs_out b_cs_out vss 10f
cw_b_cs_out_b b_cs_out_b vss 10f
cw_b_cf_out b_cf_out vss 10f
cw_b_cf_out_b b_cf_out_b vss 10f
cw_b_dac_pos b_dac_pos vss 10f
cw_b_dac_pos_b b_dac_pos_b vss 10f
cw_b_dac_neg b_dac_neg vss 10f
cw_b_dac_neg_b b_dac_neg_b vss 10f
cw_ota_reset ota_reset vss 10f
cw_ota_reset_b ota_reset_b vss 10f
cw_select_vin select_vin vss 10f
cw_select_vin_b select_vin_b vss 10f
cw_select_vcm select_vcm vss 10f
cw_select_vcm_b select_vcm_b vss 10f
cw_sum_short sum_short vss 10f
cw_sum_short_b sum_short_b vss 10f

* KLU solves the extracted stage's matrix faster than the default solver.
.option klu

.control
set num_threads=1
save v(outp) v(outn)
foreach start 0 1 2
  echo "wake-up with CMFB start $start"
  alterparam start=$start
  reset
  run
  let residue = v(outp) - v(outn)
  wrdata wake_{$start}.txt residue
end
.endc
.end
