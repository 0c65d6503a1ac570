* Summing-node short in its pulse
* The clock generator runs with a_top_sum on and every other control low, so
* that the summing nodes are charged 0.1 V apart through bank A's top_sum
* switches before each gap, float once those open, and are shorted from
* delay2 to delay3. The share left is read when the short's NMOS line has
* fallen to half the supply, after both devices have turned off. They float on the OTA's 0.43 pF of input gate and 0.02 pF
* of wiring, besides the switches' own junctions. The clock is fast, so that
* the second gap comes soon, but its half period is longer than the longest
* gap.
.param cycle=30n
vvdda vdda 0 {vdd}
vlevel level 0 0.9
vtop_p top_p 0 0.95
vtop_n top_n 0 0.85
vclk clk 0 pulse(0 {vddd} 5n 1n 1n {cycle/2-1n} {cycle})
vcontrol control 0 {vddd}
xclock clk 0 control 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ off_a_top_vcm off_a_top_vcm_b line_top_sum line_top_sum_b off_a_input off_a_input_b off_a_cs_out off_a_cs_out_b off_a_cf_out off_a_cf_out_b off_a_dac_pos off_a_dac_pos_b off_a_dac_neg off_a_dac_neg_b
+ off_b_top_vcm off_b_top_vcm_b off_b_top_sum off_b_top_sum_b off_b_input off_b_input_b off_b_cs_out off_b_cs_out_b off_b_cf_out off_b_cf_out_b off_b_dac_pos off_b_dac_pos_b off_b_dac_neg off_b_dac_neg_b
+ off_ota_reset off_ota_reset_b off_select_vin off_select_vin_b off_select_vcm off_select_vcm_b sum_short sum_short_b
+ strobe cm1 cm1_b cm2 cm2_b pd pd_b cmfb_reset cmfb_reset_b vdda 0 clock_generator
cw_top_sum line_top_sum 0 10f
cw_top_sum_b line_top_sum_b 0 10f
cw_short sum_short 0 10f
cw_short_b sum_short_b 0 10f
xswitches level level level level level sump sumn level level top_p top_n level level level level level level level level level level
+ 0 vdda line_top_sum line_top_sum_b 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda sum_short sum_short_b vdda 0 sampling_switches
cgate_p sump 0 0.43p
cgate_n sumn 0 0.43p
cwire_p sump 0 20f
cwire_n sumn 0 20f
.tran 0.1n 50n
