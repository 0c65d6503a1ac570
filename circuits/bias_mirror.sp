* Switchable bias mirror
.subckt bias_mirror ibias pd pd_b vbn vbnc vbp vbpc vdda vss

* Input switch
* Opens the ibias path in power-down, so the bench current stops. The lvt pair
* passes the 0.8 V diode level at the slow corner.
xin_n ibias pd_b vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p ibias pd vbn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input diode
* The NMOS unit finger, 4/1 at 10 uA. Every NMOS mirror here and in the OTA is
* built of it, so that the ratios hold in every model bin and corner.
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS source bias
* 60 uA slews the 3.5 pF of source gates within the 200 ns wake-up budget.
* The diode is four PMOS unit fingers (30/1 at 15 uA), the OTA's sources ten.
xp_sink vbp vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xp_diode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=120 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7

* NMOS cascode bias
* 20 uA from its own PMOS mirror, so that vbnc starts with vbn rather than after vbp
xnc_sink nc_gate vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnc_diode nc_gate nc_gate vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnc_source vbnc nc_gate vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Top device is two cascode fingers at their current. The bottom device in
* triode sets the sink Vds, 0.27 V at tt and 0.31 V at ss and 85 C. A lower
* Vds gives the cascode no gain that the sink's own output resistance does not
* take back.
xnc_top vbnc vbnc nc_mid vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnc_bottom nc_mid vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PMOS cascode bias
* 10 uA. The top device is one cascode finger at its current. The bottom
* device in triode sets the source Vsd, 0.24 V at tt and 0.27 V at ss and
* 85 C, where the OTA's gain at the swing ends peaks: a smaller Vsd costs
* more in the source's output resistance than it gives the cascode.
xpc_sink vbpc vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc_top vbpc vbpc pc_mid vdda sky130_fd_pr__pfet_01v8 l=0.5 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc_bottom pc_mid vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.8 ad=0.638 as=0.638 pd=4.98 ps=4.98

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
