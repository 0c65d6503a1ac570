* Switchable bias mirror
.subckt bias_mirror ibias pd pd_b vbn vbnc vbp vbpc vdda vss

* Input switch
* Opens the ibias path in power-down, so the bench current stops. The lvt pair
* passes the 0.8 V diode level at the slow corner.
xin_n ibias pd_b vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p ibias pd vbn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input diode
* 10 uA at the tail and sink density of 4 uA/um
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PMOS source bias
* 30 uA slews the 2 pF of source gates within the 200 ns wake-up budget
xp_sink vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=2 ad=2.17 as=2.17 pd=15.58 ps=15.58
xp_diode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=42.86 l=1 nf=5 ad=12.4 as=12.4 pd=86.3 ps=86.3

* NMOS cascode bias
* 10 uA from its own small PMOS mirror, so that vbnc starts with vbn rather than after vbp
xnc_sink nc_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnc_diode nc_gate nc_gate vdda vdda sky130_fd_pr__pfet_01v8 w=14.29 l=1 ad=4.14 as=4.14 pd=29.16 ps=29.16
xnc_source vbnc nc_gate vdda vdda sky130_fd_pr__pfet_01v8 w=14.29 l=1 ad=4.14 as=4.14 pd=29.16 ps=29.16
* top device at the cascode density, bottom device in triode sets the sink vds near 0.3 V
xnc_top vbnc vbnc nc_mid vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.81 as=1.81 pd=13.08 ps=13.08
xnc_bottom nc_mid vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1.2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* PMOS cascode bias
* 10 uA, top device at the cascode density, bottom device in triode sets the source vsd near 0.2 V
xpc_sink vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpc_top vbpc vbpc pc_mid vdda sky130_fd_pr__pfet_01v8 w=18.18 l=0.5 ad=5.27 as=5.27 pd=36.94 ps=36.94
xpc_bottom pc_mid vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1.8 l=0.8 ad=0.522 as=0.522 pd=4.18 ps=4.18

* Power-down clamps
* every line to its rail, small because they carry no current
xoff_n vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_nc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pc vbpc pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cw_vbn vbn vss 20f
cw_vbnc vbnc vss 20f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
.ends bias_mirror
