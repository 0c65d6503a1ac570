* Analog macro
.subckt adc_core vinp vinn vrefp vrefn vcm ibias clk
+ ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request decision decision_b vdda vss

* Residue stage
xstage sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vcm vbn vbnc vbp vbpc
+ cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss residue_stage

* Switches
xswitches vinp vinn vcm vrefp vrefn sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b
+ vdda vss sampling_switches

* Comparator
* D = +1 when outp is above outn
xcomparator outp outn strobe decision decision_b vdda vss comparator

* Clock generator
xclock clk ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b
+ strobe cm1 cm1_b cm2 cm2_b pd pd_b cmfb_reset cmfb_reset_b vdda vss clock_generator

* Bias
xbias ibias pd pd_b vbn vbnc vbp vbpc vdda vss bias_mirror

* Wire loads
* every gate line crosses the stage from the clock generator, about 100 um of metal1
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
.ends adc_core
