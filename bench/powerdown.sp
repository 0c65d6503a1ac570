neeradix power-down current
* Two power-downs: one with clk running, and one where clk stops in the cycle
* in which pd rises, as a receiver gating its clock would do. Each is averaged
* over 1 us, starting 2 us after pd rises.

.include ../circuits/residue_stage.sp
.include ../circuits/adc_core.sp
.include logic_interface.sp
.model neeradix_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/neeradix_cosim.vvp"]

.include fixture.sp
.param logic_delay=1p logic_drive=6.8k

* Full-scale input
vsrc_vinp vinp_source 0 1.2
vsrc_vinn vinn_source 0 0.6

* Clock
* The last pulse starts at 4.353 us, so clk stops low in the cycle in which pd rises again.
vsrc_clk clk_source 0 pulse(0 {vddd} 20n 1n 1n 82.33n 166.67n 27)

* Reset, power-down, release, power-down
vsrc_rst_n rst_n 0 pwl(0 0 270n 0 271n {vddd})
* The macro runs for six cycles between the two power-downs.
vsrc_pd pd 0 pwl(0 0 300n 0 301n {vddd} 3.4u {vddd} 3.401u 0 4.45u 0 4.451u {vddd})

* KLU solves the macro's matrix faster than the default solver.
.option klu

* Step at most 20 ns
* The supply currents are flat between the clock edges, where the step control
* takes far shorter steps anyway.
.tran 5n 7.5u 0 20n
.control
* Keep trtol at 7
* ngspice lowers it to 1 in a deck with XSPICE devices, which adds time steps
* at every edge. The average with clk running moves by about 1 nA with trtol
* or with the solver, against a limit of 2 uA.
set xtrtol=7
save i(vvdda) i(vam_vrefp) i(vam_vrefn) i(vam_vcm) i(vam_ibias) v(pd_request)
run

* Average each pin
let into_vdda = -i(vvdda)
meas tran running_vdda avg into_vdda from=2.3u to=3.3u
meas tran running_vrefp avg i(vam_vrefp) from=2.3u to=3.3u
meas tran running_vrefn avg i(vam_vrefn) from=2.3u to=3.3u
meas tran running_vcm avg i(vam_vcm) from=2.3u to=3.3u
meas tran running_ibias avg i(vam_ibias) from=2.3u to=3.3u
meas tran stopped_vdda avg into_vdda from=6.45u to=7.45u
meas tran stopped_vrefp avg i(vam_vrefp) from=6.45u to=7.45u
meas tran stopped_vrefn avg i(vam_vrefn) from=6.45u to=7.45u
meas tran stopped_vcm avg i(vam_vcm) from=6.45u to=7.45u
meas tran stopped_ibias avg i(vam_ibias) from=6.45u to=7.45u
meas tran request_after_stop find v(pd_request) at=4.8u

* Report in microamperes
let running = 1e6*(abs(running_vdda) + abs(running_vrefp) + abs(running_vrefn) + abs(running_vcm) + abs(running_ibias))
let stopped = 1e6*(abs(stopped_vdda) + abs(stopped_vrefp) + abs(stopped_vrefn) + abs(stopped_vcm) + abs(stopped_ibias))
let pin_vdda = 1e6*running_vdda
let pin_vrefp = 1e6*running_vrefp
let pin_vrefn = 1e6*running_vrefn
let pin_vcm = 1e6*running_vcm
let pin_ibias = 1e6*running_ibias
echo "ipd_vdda_ua = $&pin_vdda"
echo "ipd_vrefp_ua = $&pin_vrefp"
echo "ipd_vrefn_ua = $&pin_vrefn"
echo "ipd_vcm_ua = $&pin_vcm"
echo "ipd_ibias_ua = $&pin_ibias"
echo "ipd_ua = $&running"
echo "ipd_ua = $&stopped"
echo "pd_request_clock_stopped_v = $&request_after_stop"
.endc
.end
