* Macro testbench fixture

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* References through 50 ohm
vsrc_vrefp vrefp_source 0 1.21
rsrc_vrefp vrefp_source vrefp_meter 50
vam_vrefp vrefp_meter vrefp 0
vsrc_vrefn vrefn_source 0 0.59
rsrc_vrefn vrefn_source vrefn_meter 50
vam_vrefn vrefn_meter vrefn 0
vsrc_vcm vcm_source 0 0.9
rsrc_vcm vcm_source vcm_meter 50
vam_vcm vcm_meter vcm 0

* Input and clock through 50 ohm
rsrc_vinp vinp_source vinp 50
rsrc_vinn vinn_source vinn 50
rsrc_clk clk_source clk 50

* Bias current from a PMOS mirror
* The mirror runs on its own bench supply, so the pin sees real compliance.
vbench bench_supply 0 {vdd}
ibench bias_reference 0 10u
xbench_diode bias_reference bias_reference bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbench_mirror ibias_meter bias_reference bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vam_ibias ibias_meter ibias 0

* Calibration average count 1
vcal_avg0 cal_avg0 0 0
vcal_avg1 cal_avg1 0 0

* Macro
xcore vinp vinn vrefp vrefn vcm ibias clk
+ ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request decision decision_b vdda 0 adc_core

* Logic
xlogic clk rst_n pd cal_avg0 cal_avg1 decision decision_b
+ ctl_a_top_vcm ctl_a_top_sum ctl_a_input ctl_a_cs_out ctl_a_cf_out ctl_a_dac_pos ctl_a_dac_neg ctl_b_top_vcm ctl_b_top_sum ctl_b_input ctl_b_cs_out ctl_b_cf_out ctl_b_dac_pos ctl_b_dac_neg ctl_ota_reset ctl_select_vin ctl_select_vcm
+ pd_request cmfb_request code valid calibrated vddd 0 logic_interface
+ delay={logic_delay} drive={logic_drive}
