Residue stage loop gain, hold and amplify

.include circuits/residue_stage.sp
.include circuits/ota.sp
.include circuits/capacitor_array.sp
.include circuits/sampling_switches.sp
.include circuits/comparator.sp
.include circuits/bias_mirror.sp

.param hold=1 share=0
.param vdm=0 idm=0 cmtest=0 cmhold=0 offset=0

* Supplies and references
vsupply vdda 0 {vdd}
vground vss 0 0
vrefp_source vrefp_s 0 1.21
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 0.59
rrefn vrefn_s vrefn 50
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 50
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 50
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 50

* Bias current from a PMOS mirror on a bench supply
vbench vbench 0 {vdd}
iref bench_diode 0 10u
xbench_diode bench_diode bench_diode vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbench_mirror ibias bench_diode vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Static gate levels
* Bank A holds (hold=1) or amplifies with D = +1 (hold=0) while bank B samples the output.
vhigh high 0 {vdd}
vlow low 0 0
vhold hold_on 0 {hold*vdd}
vhold_b hold_off 0 {(1-hold)*vdd}
vcm1 cm1_s 0 {(1-share)*vdd}
vcm1_b cm1_b_s 0 {share*vdd}
vcm2 cm2_s 0 {share*vdd}
vcm2_b cm2_b_s 0 {(1-share)*vdd}
rg_a_top_vcm low a_top_vcm 100
rg_a_top_vcm_b high a_top_vcm_b 100
rg_a_top_sum high a_top_sum 100
rg_a_top_sum_b low a_top_sum_b 100
rg_a_input low a_input 100
rg_a_input_b high a_input_b 100
rg_a_cs_out hold_on a_cs_out 100
rg_a_cs_out_b hold_off a_cs_out_b 100
rg_a_cf_out high a_cf_out 100
rg_a_cf_out_b low a_cf_out_b 100
rg_a_dac_pos hold_off a_dac_pos 100
rg_a_dac_pos_b hold_on a_dac_pos_b 100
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
rg_ota_reset low ota_reset 100
rg_ota_reset_b high ota_reset_b 100
rg_select_vin low select_vin 100
rg_select_vin_b high select_vin_b 100
rg_select_vcm low select_vcm 100
rg_select_vcm_b high select_vcm_b 100
rg_sum_short low sum_short 100
rg_sum_short_b high sum_short_b 100
rg_cm1 cm1_s cm1 100
rg_cm1_b cm1_b_s cm1_b 100
rg_cm2 cm2_s cm2 100
rg_cm2_b cm2_b_s cm2_b 100
rg_cmfb_reset low cmfb_reset 100
rg_cmfb_reset_b high cmfb_reset_b 100
rg_pd low pd 100
rg_pd_b high pd_b 100
rg_strobe low strobe 100

* Blocks
xbias ibias pd pd_b vbn vbnc vbp vbpc vdda vss bias_mirror
xstage sump sumn outp_ota outn_ota top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss residue_stage
xswitches vinp vinn vcm vrefp vrefn sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b
+ b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b
+ ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b vdda vss sampling_switches
xcomparator outp outn strobe q q_b vdda vss comparator

* Differential loop break at the OTA outputs
* Tian's method: a series voltage source and a shunt current source at the same
* node, each driven in its own AC run, give the loop gain with every load kept.
* The DC value moves the OTA outputs to 0.9 V plus and minus offset.
vinject_p outp_ota outp dc {offset} ac {vdm}
vinject_n outn_ota outn dc {-offset} ac {-vdm}
iinject_p 0 outp_ota dc 0 ac {idm}
iinject_n 0 outn_ota dc 0 ac {-idm}

* Common-mode loop test at the CMFB node
* The common-mode loop closes inside the OTA, so it is opened at the node where
* the sense capacitors meet the sink gates: a source drives that node, once with
* the outputs free and once with them held at AC ground. By Blackman's formula
* the loop gain is the ratio of the two source currents less one. The 1 F
* capacitors are switched in only for those runs and pass no DC.
vcmfb_test cmfb_drive 0 dc 0 ac {cmtest}
ccmfb_test cmfb_drive xstage.xota.cmfb {1e-18 + cmtest}
chold_p outp_ota 0 {1e-18 + cmhold}
chold_n outn_ota 0 {1e-18 + cmhold}

* DC operating point
* The summing nodes and the CMFB node hold charge only. Inductors too large to
* matter above 100 Hz close the DC loops: unity feedback for the summing nodes,
* and a servo that sets the output common mode to vcm as the clocked CMFB would.
* The servo is limited to 0.4 to 1.1 V, because a negative CMFB node turns on
* the reset switch to vbn and gives a false operating point.
lfeedback_p outp sump 1g
lfeedback_n outn sumn 1g
eservo servo 0 vol='0.75 + 0.35*tanh(50*((v(outp_ota) + v(outn_ota))/2 - v(vcm)))'
lservo servo xstage.xota.cmfb 1g
.nodeset v(sump)=0.9 v(sumn)=0.9 v(outp)=0.9 v(outn)=0.9 v(outp_ota)={0.9+offset} v(outn_ota)={0.9-offset}
+ v(xstage.xota.cmfb)=0.75 v(vbn)=0.75 v(vbp)=0.55 v(vbnc)=1.15 v(vbpc)=0.2

.control
set width=200

* Loop gain of each configuration and CMFB phase
foreach hold 1 0
  alterparam hold=$hold
  if $hold = 1
    set config = hold
  else
    set config = amplify
  end
  foreach phase 0 1
    alterparam share=$phase
    echo "loop $config, cmfb share $phase"

    * Check the operating point before any figure rests on it
    reset
    op
    let output_cm = (v(outp_ota) + v(outn_ota))/2
    let output_diff = v(outp_ota) - v(outn_ota)
    let sum_cm = (v(sump) + v(sumn))/2
    if abs(output_cm - 0.9) > 0.005 or abs(output_diff) > 0.005 or abs(sum_cm - 0.9) > 0.1
      echo "loop bench stopped, operating point of $config is off: outputs $&v(outp_ota) $&v(outn_ota), summing nodes $&sum_cm"
      quit 1
    end

    * Inject differential voltage, then current, at the outputs
    alterparam vdm=1
    reset
    ac dec 20 1k 10g
    set dv = $curplot
    alterparam vdm=0
    alterparam idm=1
    reset
    ac dec 20 1k 10g
    set di = $curplot
    alterparam idm=0

    * Drive the CMFB node with the outputs free, then held
    alterparam cmtest=1
    reset
    ac dec 20 1k 10g
    set cf = $curplot
    alterparam cmhold=1
    reset
    ac dec 20 1k 10g
    set ch = $curplot
    alterparam cmtest=0
    alterparam cmhold=0

    * Combine the runs into the loop gains
    let v1 = ({$dv}.v(outp_ota) - {$dv}.v(outn_ota))/2
    let i1 = ({$dv}.i(vinject_p) - {$dv}.i(vinject_n))/2
    let v2 = ({$di}.v(outp_ota) - {$di}.v(outn_ota))/2
    let i2 = ({$di}.i(vinject_p) - {$di}.i(vinject_n))/2
    let tdm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tcm = {$cf}.i(vcmfb_test)/{$ch}.i(vcmfb_test) - 1

    * Open-loop OTA gain from the differential voltage run at 1 kHz
    let gain = ({$dv}.v(outp_ota) - {$dv}.v(outn_ota))/({$dv}.v(sumn) - {$dv}.v(sump))

    * Crossing and phase margin, with the low-frequency phase taken as zero
    let tdm_db = db(tdm)
    let tdm_ph = 180/pi*cph(tdm)
    let tdm_ph = tdm_ph - 360*floor(tdm_ph[0]/360 + 0.5)
    let tcm_db = db(tcm)
    let tcm_ph = 180/pi*cph(tcm)
    let tcm_ph = tcm_ph - 360*floor(tcm_ph[0]/360 + 0.5)
    meas ac crossing_hz when tdm_db=0 fall=1
    meas ac crossing_phase_deg find tdm_ph at=crossing_hz
    meas ac cm_crossing_hz when tcm_db=0 fall=1
    meas ac cm_crossing_phase_deg find tcm_ph at=cm_crossing_hz
    let pm = 180 + crossing_phase_deg
    let cm_pm = 180 + cm_crossing_phase_deg
    let ugf_mhz = crossing_hz/1e6
    let cm_ugf_mhz = cm_crossing_hz/1e6
    let tau_ns = 1e9/(2*pi*crossing_hz)
    let gain_db = db(gain[0])
    echo "phase_margin_deg = $&pm"
    echo "cm_phase_margin_deg = $&cm_pm"
    echo "{$config}_unity_gain_mhz = $&ugf_mhz"
    echo "{$config}_time_constant_ns = $&tau_ns"
    echo "{$config}_cm_unity_gain_mhz = $&cm_ugf_mhz"
    echo "dc_gain_db = $&gain_db"
  end
end

* OTA gain at the ends of the output swing, hold and amplify
alterparam share=0
alterparam vdm=1
foreach hold 1 0
  alterparam hold=$hold
  foreach swing 0.33 -0.33
    echo "gain with hold=$hold and the outputs moved by $swing V from 0.9 V on each side"
    alterparam offset=$swing
    reset
    op
    let output_diff = v(outp_ota) - v(outn_ota)
    if abs(output_diff - 2*$swing) > 0.01
      echo "loop bench stopped, outputs did not reach the swing: $&output_diff V"
      quit 1
    end
    echo "swing_output_v = $&output_diff"
    ac dec 10 1k 10k
    let gain = (v(outp_ota) - v(outn_ota))/(v(sumn) - v(sump))
    let gain_db = db(gain[0])
    echo "dc_gain_db = $&gain_db"
  end
end
.endc
.end
