* StrongARM comparator
.subckt comparator inp inn strobe q q_b vdda vss

* Tail switch
* 0.3 um long to cut its leakage in reset at fast and hot
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input pair
* lvt for overdrive at 0.9 V at slow. The 10 um2 area sets the offset (2.7 mV
* sigma), and its gate charge sets the common-mode kick at each strobe.
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cross-coupled pairs
* 0.3 um long, so that their mismatch adds little to the input pair's
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pp latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset switches
* 1 um, since reset has half a cycle
xreset_lp latch_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_ln latch_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp drain_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch node buffers
* Each latch node sees one minimum inverter, whose load does not depend on the
* held decision. A NAND latch straight on these nodes gave 9 mV of hysteresis.
* The logic PMOS here are hvt, because pfet_01v8 at minimum length leaks tens
* of nA per um at fast and hot.
xbuffer_np set latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_pp set latch_p vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_nn reset latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_pn reset latch_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch
* Both buffers rest low in reset, so the NOR pair holds the last decision.
* Minimum NMOS, and 1.26 um PMOS for the stack of two.
xq_n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p1 q_mid reset vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xq_p2 q q_b q_mid vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xq_b_n1 q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_b_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_b_p1 q_b_mid set vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xq_b_p2 q_b q q_b_mid vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Wire loads
cw_drain_p drain_p vss 1f
cw_drain_n drain_n vss 1f
cw_latch_p latch_p vss 2f
cw_latch_n latch_n vss 2f
cw_q q vss 3f
cw_q_b q_b vss 3f
.ends comparator
