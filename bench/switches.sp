neeradix switch on-resistance
* Each switch of bank A side p (and the DAC pair, the input bus, the OTA
* reset and the summing-node short) is turned on alone and swept from 0.55 to
* 1.25 V with 1 mV across it. Each switch is judged over the levels it
* passes and printed as the time constant on the capacitance it drives at cap
* high: the switches in the residue's loop and input path against 2 ns, the
* ones at vcm against 5 ns.

.include ../circuits/sampling_switches.sp

* Keep delta at 1 mV: the control section divides 1e-3 by each current
.param delta=1m
.param on_short=0 on_top_vcm=0 on_top_sum=0 on_input=0 on_outputs=0 on_dac=0 on_select_vin=0 on_select_vcm=0 on_reset=0
.param drive_top=0 drive_bottom=0 drive_sum=0 drive_out=0

vvdda vdda 0 {vdd}
vvss vss 0 0
vlevel level 0 0.9

* Ports at the swept level, the driven ones 1 mV above it
vport_vinp vinp level 0
vport_vinn vinn level 0
vport_vcm vcm level 0
vport_vrefp vrefp level 0
vport_vrefn vrefn level 0
vport_sump sump level {delta*drive_sum}
vport_sumn sumn level 0
vport_outp outp level {delta*drive_out}
vport_outn outn level 0
vport_top_a_p top_a_p level {delta*drive_top}
vport_top_a_n top_a_n level 0
vport_top_b_p top_b_p level 0
vport_top_b_n top_b_n level 0
vport_cs_a_p cs_a_p level {delta*drive_bottom}
vport_cs_a_n cs_a_n level {delta*drive_bottom}
vport_cf_a_p cf_a_p level {delta*drive_bottom}
vport_cf_a_n cf_a_n level 0
vport_cs_b_p cs_b_p level 0
vport_cs_b_n cs_b_n level 0
vport_cf_b_p cf_b_p level 0
vport_cf_b_n cf_b_n level 0

* Gate lines
vg_a_top_vcm a_top_vcm 0 {vdd*on_top_vcm}
vg_a_top_vcm_b a_top_vcm_b 0 {vdd*(1-on_top_vcm)}
vg_a_top_sum a_top_sum 0 {vdd*on_top_sum}
vg_a_top_sum_b a_top_sum_b 0 {vdd*(1-on_top_sum)}
vg_a_input a_input 0 {vdd*on_input}
vg_a_input_b a_input_b 0 {vdd*(1-on_input)}
vg_a_cs_out a_cs_out 0 {vdd*on_outputs}
vg_a_cs_out_b a_cs_out_b 0 {vdd*(1-on_outputs)}
vg_a_cf_out a_cf_out 0 {vdd*on_outputs}
vg_a_cf_out_b a_cf_out_b 0 {vdd*(1-on_outputs)}
vg_a_dac_pos a_dac_pos 0 {vdd*on_dac}
vg_a_dac_pos_b a_dac_pos_b 0 {vdd*(1-on_dac)}
vg_a_dac_neg a_dac_neg 0 0
vg_a_dac_neg_b a_dac_neg_b 0 {vdd}
vg_b_top_vcm b_top_vcm 0 0
vg_b_top_vcm_b b_top_vcm_b 0 {vdd}
vg_b_top_sum b_top_sum 0 0
vg_b_top_sum_b b_top_sum_b 0 {vdd}
vg_b_input b_input 0 0
vg_b_input_b b_input_b 0 {vdd}
vg_b_cs_out b_cs_out 0 0
vg_b_cs_out_b b_cs_out_b 0 {vdd}
vg_b_cf_out b_cf_out 0 0
vg_b_cf_out_b b_cf_out_b 0 {vdd}
vg_b_dac_pos b_dac_pos 0 0
vg_b_dac_pos_b b_dac_pos_b 0 {vdd}
vg_b_dac_neg b_dac_neg 0 0
vg_b_dac_neg_b b_dac_neg_b 0 {vdd}
vg_ota_reset ota_reset 0 {vdd*on_reset}
vg_ota_reset_b ota_reset_b 0 {vdd*(1-on_reset)}
vg_select_vin select_vin 0 {vdd*on_select_vin}
vg_select_vin_b select_vin_b 0 {vdd*(1-on_select_vin)}
vg_select_vcm select_vcm 0 {vdd*on_select_vcm}
vg_select_vcm_b select_vcm_b 0 {vdd*(1-on_select_vcm)}
vg_sum_short sum_short 0 {vdd*on_short}
vg_sum_short_b sum_short_b 0 {vdd*(1-on_short)}

xswitches vinp vinn vcm vrefp vrefn sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b
+ b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b
+ ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b vdda vss sampling_switches

.control
set num_threads=1

* Capacitance driven at cap high (24 fF a unit): top plate 0.71 pF, Cs
* 0.33 pF, Cf 0.36 pF, one bank side 0.69 pF, summing node 0.5 pF. Each
* figure is printed in the plot of its own sweep, where its measure lives.

* Top plate to vcm, at vcm
alterparam on_top_vcm=1
alterparam drive_top=1
reset
dc vlevel 0.55 1.25 0.01
let r = 1e-3/i(vport_vcm)
meas dc swept_ohm max r
meas dc judged_ohm max r from=0.85 to=0.95
let tau = judged_ohm*0.71e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "top_vcm_kohm = $&kohm"
echo "top_vcm_range_kohm = $&range_kohm"
echo "vcm_tau_ns = $&tau"
alterparam on_top_vcm=0

* Top plate to the summing node, at vcm
alterparam on_top_sum=1
reset
dc vlevel 0.55 1.25 0.01
let r = 1e-3/i(vport_sump)
meas dc swept_ohm max r
meas dc judged_ohm max r from=0.85 to=0.95
let tau = judged_ohm*0.71e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "top_sum_kohm = $&kohm"
echo "top_sum_range_kohm = $&range_kohm"
echo "loop_tau_ns = $&tau"
alterparam on_top_sum=0
alterparam drive_top=0

* Bottom plates to the output, over the output swing
alterparam on_outputs=1
alterparam drive_bottom=1
reset
dc vlevel 0.55 1.25 0.01
let r = -1e-3/i(vport_cs_a_p)
meas dc judged_ohm max r
let tau = judged_ohm*0.33e-12*1e9
let kohm = judged_ohm/1000
echo "cs_out_kohm = $&kohm"
echo "loop_tau_ns = $&tau"
let r = -1e-3/i(vport_cf_a_p)
meas dc judged_ohm max r
let tau = judged_ohm*0.36e-12*1e9
let kohm = judged_ohm/1000
echo "cf_out_kohm = $&kohm"
echo "loop_tau_ns = $&tau"
alterparam on_outputs=0

* Bottom plates to the input bus and the bus to vinp, over the input range
alterparam on_input=1
alterparam on_select_vin=1
reset
dc vlevel 0.55 1.25 0.01
let r = -(v(cs_a_p) - v(xswitches.bus_p))/i(vport_cs_a_p)
meas dc judged_ohm max r
let tau = judged_ohm*0.36e-12*1e9
let kohm = judged_ohm/1000
echo "input_kohm = $&kohm"
echo "loop_tau_ns = $&tau"
let r = (v(xswitches.bus_p) - v(vinp))/i(vport_vinp)
meas dc judged_ohm max r
let tau = judged_ohm*0.69e-12*1e9
let kohm = judged_ohm/1000
echo "select_vin_kohm = $&kohm"
echo "loop_tau_ns = $&tau"
alterparam on_select_vin=0

* Bus to vcm, at vcm
alterparam on_select_vcm=1
reset
dc vlevel 0.55 1.25 0.01
let r = (v(xswitches.bus_p) - v(vcm))/i(vport_vcm)
meas dc swept_ohm max r
meas dc judged_ohm max r from=0.85 to=0.95
let tau = judged_ohm*0.69e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "select_vcm_kohm = $&kohm"
echo "select_vcm_range_kohm = $&range_kohm"
echo "vcm_tau_ns = $&tau"
alterparam on_select_vcm=0
alterparam on_input=0

* DAC switches at their references: side p to vrefp, side n to vrefn
alterparam on_dac=1
reset
dc vlevel 0.55 1.25 0.01
let r = -1e-3/i(vport_cs_a_p)
meas dc swept_ohm max r
meas dc judged_ohm find r at=1.21
let tau = judged_ohm*0.33e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "dac_vrefp_kohm = $&kohm"
echo "dac_vrefp_range_kohm = $&range_kohm"
echo "loop_tau_ns = $&tau"
let r = -1e-3/i(vport_cs_a_n)
meas dc swept_ohm max r
meas dc judged_ohm find r at=0.59
let tau = judged_ohm*0.33e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "dac_vrefn_kohm = $&kohm"
echo "dac_vrefn_range_kohm = $&range_kohm"
echo "loop_tau_ns = $&tau"
alterparam on_dac=0
alterparam drive_bottom=0

* Summing node reset, at vcm
alterparam on_reset=1
alterparam drive_sum=1
reset
dc vlevel 0.55 1.25 0.01
let r = 1e-3/i(vport_vcm)
meas dc swept_ohm max r
meas dc judged_ohm max r from=0.85 to=0.95
let tau = judged_ohm*0.5e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "reset_kohm = $&kohm"
echo "reset_range_kohm = $&range_kohm"
echo "vcm_tau_ns = $&tau"
alterparam on_reset=0
alterparam drive_sum=0

* Summing-node short, at vcm, on the two summing nodes in series (0.25 pF)
alterparam on_short=1
alterparam drive_sum=1
reset
dc vlevel 0.55 1.25 0.01
let r = 1e-3/i(vport_sumn)
meas dc swept_ohm max r
meas dc judged_ohm max r from=0.85 to=0.95
let tau = judged_ohm*0.25e-12*1e9
let kohm = judged_ohm/1000
let range_kohm = swept_ohm/1000
echo "short_kohm = $&kohm"
echo "short_range_kohm = $&range_kohm"
echo "short_tau_ns = $&tau"
alterparam on_short=0
alterparam drive_sum=0

.endc
.end
