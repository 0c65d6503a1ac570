neeradix logic through d_cosim, vector mapping check

* Run from the project root after the .vvp is built into build/logic/

vclk clk_a 0 pulse(0 1.8 100n 1n 1n 82.333n 166.667n)
vrst rst_a 0 pwl(0 0 650n 0 651n 1.8)
vpd pd_a 0 0
vavg1 avg1_a 0 0
vavg0 avg0_a 0 0
vdec dec_a 0 0

abridge [clk_a rst_a pd_a avg1_a avg0_a dec_a] [clk rst_n pd cal_avg1 cal_avg0 decision] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

alogic [clk rst_n pd cal_avg1 cal_avg0 decision]
+ [a_top_vcm a_top_sum a_input a_cs_out a_cf_out a_dac_pos a_dac_neg
+  b_top_vcm b_top_sum b_input b_cs_out b_cf_out b_dac_pos b_dac_neg
+  ota_reset select_vin select_vcm pd_analog cmfb_reset
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  valid calibrated] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/logic/neeradix_cosim.vvp"]

aout [a_top_vcm a_input a_cs_out b_top_vcm b_input b_cs_out ota_reset select_vin select_vcm
+ pd_analog cmfb_reset code9 code0 valid calibrated]
+ [q_a_top_vcm q_a_input q_a_cs_out q_b_top_vcm q_b_input q_b_cs_out q_ota_reset q_select_vin q_select_vcm
+ q_pd_analog q_cmfb_reset q_code9 q_code0 q_valid q_calibrated] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.control
tran 2n 44u

* reset, idle configuration
meas tran r_a_top_vcm  find v(q_a_top_vcm)  at=400n
meas tran r_a_cs_out   find v(q_a_cs_out)   at=400n
meas tran r_a_input    find v(q_a_input)    at=400n
meas tran r_ota_reset  find v(q_ota_reset)  at=400n
meas tran r_pd_analog  find v(q_pd_analog)  at=400n
meas tran r_cmfb_reset find v(q_cmfb_reset) at=400n
meas tran r_code9      find v(q_code9)      at=400n
meas tran r_code0      find v(q_code0)      at=400n
meas tran r_valid      find v(q_valid)      at=400n

* edge 4 after release, cycle 0 of W(8) on bank B
meas tran w_b_input    find v(q_b_input)    at=1350n
meas tran w_b_top_vcm  find v(q_b_top_vcm)  at=1350n
meas tran w_a_cs_out   find v(q_a_cs_out)   at=1350n
meas tran w_a_input    find v(q_a_input)    at=1350n
meas tran w_select_vcm find v(q_select_vcm) at=1350n
meas tran w_select_vin find v(q_select_vin) at=1350n
meas tran w_pd_analog  find v(q_pd_analog)  at=1350n
meas tran w_cmfb_reset find v(q_cmfb_reset) at=1350n
meas tran p_cmfb_reset find v(q_cmfb_reset) at=1200n

* first normal cycle 0 and its valid, twelve edges apart
meas tran t_normal     when v(q_select_vin)=0.5 rise=1
meas tran t_valid      when v(q_valid)=0.5 rise=1
meas tran t_calibrated when v(q_calibrated)=0.5 rise=1
let normal_edge = (t_normal - 100n) / 166.667n - 3
let valid_edges = (t_valid - t_normal) / 166.667n
echo "cosim smoke: first normal cycle 0 at edge $&normal_edge after release, valid $&valid_edges edges later"

let idle_ok = r_a_top_vcm * r_a_cs_out * r_ota_reset * r_pd_analog * r_cmfb_reset * r_code9
let start_ok = w_b_input * w_b_top_vcm * w_a_cs_out * w_select_vcm * p_cmfb_reset
let normal_ok = (abs(valid_edges - 12) lt 0.01) * (t_calibrated lt t_normal) * (normal_edge gt 100) * (normal_edge lt 246)
let stray = r_a_input + r_code0 + r_valid + w_a_input + w_select_vin + w_pd_analog + w_cmfb_reset
echo "cosim smoke: idle $&idle_ok, first cycle 0 $&start_ok, normal $&normal_ok, stray $&stray"
if idle_ok * start_ok * normal_ok > 0.5 & stray < 0.5
  echo "cosim smoke: PASS"
else
  echo "cosim smoke: FAIL"
end
.endc
.end
