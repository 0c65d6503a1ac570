* Input-referred noise of the residue stage, estimated from .noise
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so each clock phase is frozen as a static configuration and its
* .noise is integrated from 1 kHz to 100 GHz. The figures are estimates.
* Configurations: s = 1 tracks the input on bank A (cycle 0), h = 1 holds
* bank A (cycle 1), and neither amplifies bank A with D = +1 (cycle 2). Bank B
* samples the output in all three.

.param s=1 h=0

* Supplies and references through 50 ohm
vsupply vdda 0 {vdd}
vground vss 0 0
vrefp_source vrefp_s 0 1.21
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 0.59
rrefn vrefn_s vrefn 50
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 50
vsrc_vinp vinp_s 0 0.9 ac 1
rinp vinp_s vinp 50
vsrc_vinn vinn_s 0 0.9
rinn vinn_s vinn 50

* Bias current from a PMOS mirror on a bench supply
vbench vbench 0 {vdd}
iref bench_diode 0 10u
xbench_diode bench_diode bench_diode vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbench_mirror ibias bench_diode vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Static gate levels through the drivers' 100 ohm
vhigh high 0 {vdd}
vlow low 0 0
vsample sample_on 0 {s*vdd}
vsample_b sample_off 0 {(1-s)*vdd}
vhold hold_on 0 {h*vdd}
vhold_b hold_off 0 {(1-h)*vdd}
vloop loop_on 0 {(1-s)*vdd}
vloop_b loop_off 0 {s*vdd}
vamplify amplify_on 0 {(1-s-h)*vdd}
vamplify_b amplify_off 0 {(s+h)*vdd}
rg_a_top_vcm sample_on a_top_vcm 100
rg_a_top_vcm_b sample_off a_top_vcm_b 100
rg_a_top_sum loop_on a_top_sum 100
rg_a_top_sum_b loop_off a_top_sum_b 100
rg_a_input sample_on a_input 100
rg_a_input_b sample_off a_input_b 100
rg_a_cs_out hold_on a_cs_out 100
rg_a_cs_out_b hold_off a_cs_out_b 100
rg_a_cf_out loop_on a_cf_out 100
rg_a_cf_out_b loop_off a_cf_out_b 100
rg_a_dac_pos amplify_on a_dac_pos 100
rg_a_dac_pos_b amplify_off a_dac_pos_b 100
rg_a_dac_neg low a_dac_neg 100
rg_a_dac_neg_b high a_dac_neg_b 100
rg_b_top_vcm high b_top_vcm 100
rg_b_top_vcm_b low b_top_vcm_b 100
rg_b_top_sum low b_top_sum 100
rg_b_top_sum_b high b_top_sum_b 100
rg_b_input low b_input 100
rg_b_input_b high b_input_b 100
rg_b_cs_out high b_cs_out 100
rg_b_cs_out_b low b_cs_out_b 100
rg_b_cf_out high b_cf_out 100
rg_b_cf_out_b low b_cf_out_b 100
rg_b_dac_pos low b_dac_pos 100
rg_b_dac_pos_b high b_dac_pos_b 100
rg_b_dac_neg low b_dac_neg 100
rg_b_dac_neg_b high b_dac_neg_b 100
rg_ota_reset sample_on ota_reset 100
rg_ota_reset_b sample_off ota_reset_b 100
rg_select_vin sample_on select_vin 100
rg_select_vin_b sample_off select_vin_b 100
rg_select_vcm low select_vcm 100
rg_select_vcm_b high select_vcm_b 100
rg_sum_short low sum_short 100
rg_sum_short_b high sum_short_b 100
rg_cm1 high cm1 100
rg_cm1_b low cm1_b 100
rg_cm2 low cm2 100
rg_cm2_b high cm2_b 100
rg_cmfb_reset low cmfb_reset 100
rg_cmfb_reset_b high cmfb_reset_b 100
rg_pd low pd 100
rg_pd_b high pd_b 100
rg_strobe low strobe 100

* Blocks
xbias ibias pd pd_b vbn vbnc vbp vbpc vdda vss bias_mirror
xstage sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss residue_stage
xswitches vinp vinn vcm vrefp vrefn sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b
+ b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b
+ ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b vdda vss sampling_switches
xcomparator outp outn strobe q q_b vdda vss comparator

* Sampled noise of each bank
* The charge frozen on a bank's top plates, over its 27 units, per side and
* differential. The behavioural sources only read voltages and add no noise.
bsampled_a sampled_a 0 v = (13*(v(cs_a_p) - v(top_a_p)) + 14*(v(cf_a_p) - v(top_a_p)) - 13*(v(cs_a_n) - v(top_a_n)) - 14*(v(cf_a_n) - v(top_a_n)))/27
bsampled_b sampled_b 0 v = (13*(v(cs_b_p) - v(top_b_p)) + 14*(v(cf_b_p) - v(top_b_p)) - 13*(v(cs_b_n) - v(top_b_n)) - 14*(v(cf_b_n) - v(top_b_n)))/27

* DC operating point
* As in the loop bench: inductors too large to matter above 100 Hz close the
* summing nodes' DC loops, and a servo sets the output common mode to vcm as
* the clocked CMFB would.
lfeedback_p outp sump 1g
lfeedback_n outn sumn 1g
eservo servo 0 vol='0.75 + 0.35*tanh(50*((v(outp) + v(outn))/2 - v(vcm)))'
lservo servo CMFB_NODE 1g
.nodeset v(sump)=0.9 v(sumn)=0.9 v(outp)=0.9 v(outn)=0.9
+ v(CMFB_NODE)=0.75 v(vbn)=0.75 v(vbp)=0.55 v(vbnc)=1.15 v(vbpc)=0.2

* KLU is left off, because it breaks .noise.
.control
set num_threads=1

* Tracking, bank A samples the input
alterparam s=1
alterparam h=0
reset
op
let output_cm = (v(outp) + v(outn))/2
if abs(output_cm - 0.9) > 0.02
  echo "noise deck stopped, output common mode in tracking is $&output_cm V"
  quit 1
end
noise v(sampled_a) vsrc_vinp dec 20 1k 100g
setplot noise2
let sampled_uv = 1e6*onoise_total
echo "sampled_noise_uv = $&sampled_uv"

* Hold, the output that the comparator sees
alterparam s=0
alterparam h=1
reset
op
let output_cm = (v(outp) + v(outn))/2
let output_diff = v(outp) - v(outn)
if abs(output_cm - 0.9) > 0.02 or abs(output_diff) > 0.01
  echo "noise deck stopped, hold outputs at $&output_cm V, $&output_diff V apart"
  quit 1
end
noise v(outp, outn) vsrc_vinp dec 20 1k 100g
setplot noise4
let hold_uv = 1e6*onoise_total
echo "hold_noise_uv = $&hold_uv"

* Amplify, the residue that bank B samples
alterparam s=0
alterparam h=0
reset
op
let output_cm = (v(outp) + v(outn))/2
if abs(output_cm - 0.9) > 0.02
  echo "noise deck stopped, amplify output common mode is $&output_cm V"
  quit 1
end
noise v(sampled_b) vsrc_vinp dec 20 1k 100g
setplot noise6
let amplify_uv = 1e6*onoise_total
echo "amplify_noise_uv = $&amplify_uv"
.endc
.end
