* Sampling switches
.subckt sampling_switches vinp vinn vcm vrefp vrefn sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n
+ a_top_vcm a_top_vcm_b a_top_sum a_top_sum_b a_input a_input_b a_cs_out a_cs_out_b a_cf_out a_cf_out_b a_dac_pos a_dac_pos_b a_dac_neg a_dac_neg_b b_top_vcm b_top_vcm_b b_top_sum b_top_sum_b b_input b_input_b b_cs_out b_cs_out_b b_cf_out b_cf_out_b b_dac_pos b_dac_pos_b b_dac_neg b_dac_neg_b ota_reset ota_reset_b select_vin select_vin_b select_vcm select_vcm_b sum_short sum_short_b
+ vdda vss

* Every gate that passes 0.6 to 1.2 V is a transmission gate of lvt devices: at ss, -40 C
* and 1.71 V the body effect leaves a standard nfet at 0.9 V almost off. pfet_01v8_lvt has
* a 0.35 um minimum length. At the slow corner a 4/4 um gate has up to 3.8 kohm near vcm,
* and 8/8 and 20/20 um gates up to 1.8 and 0.7 kohm from 0.55 to 1.25 V (bench switches).
* Gate loads per line, both sides: 20 um lines about 50 fF (NAME) and 130 fF (NAME_b),
* 8 um lines about 20 fF and 50 fF, 4 um lines about 10 fF and 25 fF.

* Bank A side p
* top plate to vcm, small because its charge decides the sampled value
xn_a_top_vcm_p top_a_p a_top_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a_top_vcm_p top_a_p a_top_vcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in the feedback path, 20 um keeps its pole above 300 MHz
xn_a_top_sum_p top_a_p a_top_sum sump vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp_a_top_sum_p top_a_p a_top_sum_b sump vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
* bottom plates, each half of the bank
xn_a_input_cs_p cs_a_p a_input bus_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_input_cs_p cs_a_p a_input_b bus_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_input_cf_p cf_a_p a_input bus_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_input_cf_p cf_a_p a_input_b bus_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_cs_out_p cs_a_p a_cs_out outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_cs_out_p cs_a_p a_cs_out_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_cf_out_p cf_a_p a_cf_out outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_cf_out_p cf_a_p a_cf_out_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
* references: vrefp through a standard pfet, whose body at vdda leaves 1.1 to 2.3 kohm
* (tt to ss, -40 C, 1.89 V), and vrefn through an lvt nfet, 0.25 to 0.36 kohm
xp_a_dac_pos_p cs_a_p a_dac_pos_b vrefp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_dac_neg_p cs_a_p a_dac_neg vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bank A side n
* top plate to vcm, small because its charge decides the sampled value
xn_a_top_vcm_n top_a_n a_top_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a_top_vcm_n top_a_n a_top_vcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in the feedback path, 20 um keeps its pole above 300 MHz
xn_a_top_sum_n top_a_n a_top_sum sumn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp_a_top_sum_n top_a_n a_top_sum_b sumn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
* bottom plates, each half of the bank
xn_a_input_cs_n cs_a_n a_input bus_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_input_cs_n cs_a_n a_input_b bus_n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_input_cf_n cf_a_n a_input bus_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_input_cf_n cf_a_n a_input_b bus_n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_cs_out_n cs_a_n a_cs_out outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_cs_out_n cs_a_n a_cs_out_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_a_cf_out_n cf_a_n a_cf_out outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_a_cf_out_n cf_a_n a_cf_out_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
* references: vrefp through a standard pfet, whose body at vdda leaves 1.1 to 2.3 kohm
* (tt to ss, -40 C, 1.89 V), and vrefn through an lvt nfet, 0.25 to 0.36 kohm
xn_a_dac_pos_n cs_a_n a_dac_pos vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_a_dac_neg_n cs_a_n a_dac_neg_b vrefp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Bank B side p
* top plate to vcm, small because its charge decides the sampled value
xn_b_top_vcm_p top_b_p b_top_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b_top_vcm_p top_b_p b_top_vcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in the feedback path, 20 um keeps its pole above 300 MHz
xn_b_top_sum_p top_b_p b_top_sum sump vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp_b_top_sum_p top_b_p b_top_sum_b sump vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
* bottom plates, each half of the bank
xn_b_input_cs_p cs_b_p b_input bus_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_input_cs_p cs_b_p b_input_b bus_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_input_cf_p cf_b_p b_input bus_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_input_cf_p cf_b_p b_input_b bus_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_cs_out_p cs_b_p b_cs_out outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_cs_out_p cs_b_p b_cs_out_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_cf_out_p cf_b_p b_cf_out outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_cf_out_p cf_b_p b_cf_out_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
* references: vrefp through a standard pfet, whose body at vdda leaves 1.1 to 2.3 kohm
* (tt to ss, -40 C, 1.89 V), and vrefn through an lvt nfet, 0.25 to 0.36 kohm
xp_b_dac_pos_p cs_b_p b_dac_pos_b vrefp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_dac_neg_p cs_b_p b_dac_neg vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bank B side n
* top plate to vcm, small because its charge decides the sampled value
xn_b_top_vcm_n top_b_n b_top_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b_top_vcm_n top_b_n b_top_vcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in the feedback path, 20 um keeps its pole above 300 MHz
xn_b_top_sum_n top_b_n b_top_sum sumn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp_b_top_sum_n top_b_n b_top_sum_b sumn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
* bottom plates, each half of the bank
xn_b_input_cs_n cs_b_n b_input bus_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_input_cs_n cs_b_n b_input_b bus_n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_input_cf_n cf_b_n b_input bus_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_input_cf_n cf_b_n b_input_b bus_n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_cs_out_n cs_b_n b_cs_out outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_cs_out_n cs_b_n b_cs_out_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_b_cf_out_n cf_b_n b_cf_out outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_b_cf_out_n cf_b_n b_cf_out_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
* references: vrefp through a standard pfet, whose body at vdda leaves 1.1 to 2.3 kohm
* (tt to ss, -40 C, 1.89 V), and vrefn through an lvt nfet, 0.25 to 0.36 kohm
xn_b_dac_pos_n cs_b_n b_dac_pos vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b_dac_neg_n cs_b_n b_dac_neg_b vrefp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Input bus
* select_vin carries the whole sampling bank, in series with the bottom and top switches
xn_select_vin_p bus_p select_vin vinp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp_select_vin_p bus_p select_vin_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn_select_vin_n bus_n select_vin vinn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp_select_vin_n bus_n select_vin_b vinn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
* select_vcm only samples vcm for calibration, a DC level
xn_select_vcm_p bus_p select_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_select_vcm_p bus_p select_vcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn_select_vcm_n bus_n select_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_select_vcm_n bus_n select_vcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6

* OTA reset
* summing nodes to vcm and outputs shorted, settled within cycle 0
xn_ota_reset_p sump ota_reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ota_reset_p sump ota_reset_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ota_reset_n sumn ota_reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ota_reset_n sumn ota_reset_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ota_reset_out outp ota_reset outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ota_reset_out outp ota_reset_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Summing-node short
* In the gap the summing nodes float on the OTA's 0.43 pF of input gate, which
* kept the leaving bank's top_sum charge and passed it to the next residue: 0.5%
* of the residue at ff, 85 C and 1.71 V. The short equalises them before the
* next bank arrives. It also clears the OTA offset's charge on that gate, so
* each amplify adds about 1.5 times the OTA offset to its residue, which
* calibration removes and the redundancy covers.
xn_sum_short sump sum_short sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_sum_short sump sum_short_b sumn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire loads
* the input bus crosses both banks; the outputs run to both banks and the comparator
cw_bus_p bus_p vss 15f
cw_sum_p sump vss 10f
cw_out_p outp vss 20f
cw_bus_n bus_n vss 15f
cw_sum_n sumn vss 10f
cw_out_n outn vss 20f
.ends sampling_switches
