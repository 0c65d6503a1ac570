* Folded-cascode OTA
.subckt ota inp inn outp outn vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss

* Tail and input pair
* 120 uA, twelve NMOS unit fingers, for 40 V/us of slew on each output
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* weak inversion for gm, and the area keeps the pair's offset sigma near 0.8 mV
xinp fold_n inp tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=96 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
xinn fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=96 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7

* PMOS current sources
* 150 uA each, ten PMOS unit fingers at 15 uA. A fully steered pair leaves
* 30 uA, a quarter of the tail, in the starved cascode, so that mismatch and
* corners never cut it off. The low density leaves room for the cascode at
* 1.23 V out when fast and hot on 1.71 V.
xsrc_p fold_p vbp vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5
xsrc_n fold_n vbp vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* PMOS cascodes
* Short L keeps the folding-node pole high, 10 uA a finger as in the bias
* device. The 24 um fingers keep Vdsat near 0.11 V, so that at 1.23 V out on
* 1.71 V the cascode still has gain at ss and 85 C.
xpcas_p outp vbpc fold_p vdda sky130_fd_pr__pfet_01v8 l=0.5 w=216 nf=9 ad=34.8 as=34.8 pd=242.9 ps=242.9
xpcas_n outn vbpc fold_n vdda sky130_fd_pr__pfet_01v8 l=0.5 w=216 nf=9 ad=34.8 as=34.8 pd=242.9 ps=242.9

* NMOS cascodes
* wide for the 0.57 V output, 10 uA a finger as in the bias device
xncas_p outp vbnc sink_p vss sky130_fd_pr__nfet_01v8 l=1 w=90 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
xncas_n outn vbnc sink_n vss sky130_fd_pr__nfet_01v8 l=1 w=90 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9

* Current sinks under common-mode control
* 90 uA each, nine NMOS unit fingers, which balance the sources less half the
* tail with the CMFB node at vbn, so the output common mode sits at vcm.
xsink_p sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 l=1 w=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
xsink_n sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 l=1 w=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* CMFB sense capacitors
* four units, 84 fF a side, about a third of the CMFB node capacitance
xsense_p1 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_p2 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_p3 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_p4 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_n1 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_n2 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_n3 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsense_n4 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* CMFB refresh capacitors
* two units, half the sense capacitance
xrefresh_p1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xrefresh_p2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xrefresh_n1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xrefresh_n2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Refresh to vcm and vbn on cm1
* lvt gates pass 0.9 V at the slow corner, minimum size for the least charge
* injection, which depends on the output level
xr1n_p top_p cm1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p_p top_p cm1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2n_p bottom_p cm1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p_p bottom_p cm1_b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1n_n top_n cm1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p_n top_n cm1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2n_n bottom_n cm1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p_n bottom_n cm1_b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Share across the sense capacitors on cm2
* same minimum lvt gates
xs1n_p top_p cm2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1p_p top_p cm2_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2n_p bottom_p cm2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2p_p bottom_p cm2_b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1n_n top_n cm2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1p_n top_n cm2_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2n_n bottom_n cm2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2p_n bottom_n cm2_b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CMFB reset
* Outputs go to vcm and the CMFB node to vbn, so every CMFB capacitor is set
* directly, whatever the cm1 and cm2 levels in power-down. The output gates are
* wide because the OTA's own common-mode error current flows through them, and
* the CMFB node gate only charges capacitance.
xzn_p outp cmfb_reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzp_p outp cmfb_reset_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzn_n outn cmfb_reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzp_n outn cmfb_reset_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzn_c cmfb cmfb_reset vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzp_c cmfb cmfb_reset_b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down clamps
* small, they carry no current
xoff_c cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_fp fold_p pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_fn fold_n pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
