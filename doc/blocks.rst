Blocks and their ports
======================

The analog macro is the subcircuit ``adc_core`` in ``circuits/adc_core.sp``. It
holds one residue stage (``residue_stage``: the OTA and the capacitor array),
the sampling switches, the comparator, the clock generator and the bias mirror.
The logic (``neeradix_logic`` in ``rtl/``) sits on the always-on supply
``vddd`` and drives the stage through the clock generator, which re-times every
control inside the non-overlap gap.

Every subcircuit lists its signal ports first and its supplies last, as
``vdda vss``.

Signal ranges
-------------

==================  ================================================
Quantity            Value
==================  ================================================
Full scale          ±0.6 V differential, 1 LSB = 1.2 V / 1024 = 1.172 mV
References          vrefp = 1.21 V, vrefn = 0.59 V, vcm = 0.9 V
Vr                  vrefp − vrefn = 0.62 V
Stage               flip-around, Cs:Cf = 13:14 units, G = 27/14 = 1.929
Residue             r(k) = G·r(k−1) − (G−1)·Vr·D(k), D = ±1
Output per side     0.9 ± 0.31 V
==================  ================================================

Vr is 20 mV wider than full scale, so an OTA offset of a few millivolts cannot
push a full-scale input out of the stage's range. The logic normalises the
weights to Vr/LSB = 529.07 LSB, which keeps the LSB at 1.172 mV.

Polarity
--------

The OTA gives ``v(outp) − v(outn) = A·(v(inp) − v(inn))``. Side p of the
capacitor array samples ``vinp`` or ``outp``, and its top plates go to the
summing node ``sump``, which is the OTA's ``inn``. Side n mirrors it through
``sumn`` and ``inp``. The comparator's ``q`` is high when ``outp`` is above
``outn``, which is D = +1.

Switch controls
---------------

The logic drives seventeen controls. Each is latched by the clock generator
inside the gap, gated by a phase and driven onto the switches as a pair of gate
lines, NAME and NAME_b. At each rising edge of clk the ``top_vcm`` lines open
first (early phase), the ``top_sum`` lines 0.8 ns later (middle phase), and
every other line 0.8 ns after that (main phase). The sampling bank's top plate
therefore opens before anything else moves, and the amplifying bank leaves the
summing node before its bottom plates are switched, so that no bottom-plate
charge reaches the OTA input.

The latches close about a quarter of a nanosecond before the lines close at the
end of the gap. Every control must reach the clock generator's latch input
within 3.9 ns of the rising edge at the logic's clk pin, at every corner, clock
tree and output buffers included. This is the budget that the logic's flow
constrains each control output to.

The gap is timed by a chain of four ramps, each limited by a long NMOS with its
gate on vdda, so it is shortest at ff, −40 °C and 1.89 V and longest at ss,
85 °C and 1.71 V. One budget holds for every process, and the gap is made long
enough for it at the fastest point of the ranges: the third ramp (delay3) is
8 µm long, where 3 µm closed the latches 3.33 ns after the clk pin at ff,
−40 °C, 1.89 V and left 175 stale lines at the budget. A budget per process
was not chosen, because the flow would then need a tighter constraint at its
ff corners, while the longer gap costs only settling time, which the settling
bench still shows well inside its limit at slow (52.3 ns against 70 ns). The
whole converter at ff, −40 °C, 1.89 V, with its logic at the budget, calibrates
to 0.667 LSB (``signoff sim`` of bench ``converter`` at the crossing corner
fast_cold), where the 3 µm delay3 gave 468 LSB.

The timing bench gives these figures with the controls at the budget, from
``signoff sim`` of bench ``timing`` at each corner (the crossing corners
fast_cold and slow_hot for the first and last rows, and the slow row's share
left from the slow_hot run's own point at −40 °C, which is the slow corner):

=============================  ==============  ======  ==================  ==============  ==============
Corner                         latch_close_ns  gap_ns  control_arrival_ns  short_width_ns  short_left_pct
=============================  ==============  ======  ==================  ==============  ==============
ff, −40 °C, 1.89 V             4.82            3.37    3.92                2.39            1.2e-6
fast (ff, 85 °C, 1.89 V)       6.34            4.52    3.90                3.26            1.9e-4
tt                             7.29            5.31    3.90                3.70            1.3e-4
slow (ss, −40 °C, 1.71 V)      8.45            6.14    3.90                4.20            0.196
ss, 85 °C, 1.71 V              10.64           7.79    3.90                5.40            2.1e-4
=============================  ==============  ======  ==================  ==============  ==============

With the 3 µm delay3 the latches closed 3.33, 4.3, 4.9 and 5.7 ns after the
clk pin at the first four. Every run counted no early move, no stale line and
no overlap of the short. The longer gap moved the settling bench's worst
settling at slow from 49.6 ns in the whole sign-off run of commit 996ac5c to
52.3 ns (``signoff sim`` of bench ``settling``), and its hold gain is 0.99974,
0.99922 and 0.99995 at tt, slow and fast. At ss, 85 °C, 1.71 V, where the gap
is longest, the settling bench reads 60.1 ns (crossing corner slow_hot), where
the same deck with the 3 µm delay3 read 56.7 ns.

``latch_close_ns`` is read at half the supply, ``control_arrival_ns`` is the
latest control at its latch input, and ``gap_ns`` is the shortest time from the
last switch device turning off to the first turning on. The bench reads both
lines of every pair where the device that each drives starts to conduct: an
NMOS line at the gate voltage where its device, with its source at the lowest
level that the switch passes, carries 100 nA per square with 50 mV across it,
and a PMOS line at the same current with its source at the highest level. A DC
deck at the bench's corner finds these thresholds for the devices in
``circuits/sampling_switches.sp``. At tt they lie between 1.19 and 1.57 V for
the NMOS lines and between 0.30 and 0.76 V for the PMOS lines.

Logic timing and routing
~~~~~~~~~~~~~~~~~~~~~~~~

``make flow`` runs the stock OpenROAD flow on ``rtl/`` with sky130_fd_sc_hd
(``flow/config.mk``, ``flow/neeradix_logic.sdc``), and the command bench
``flow`` builds it afresh in its own folder and then times the routed database
in OpenSTA. The bench loads one Liberty corner at a time, with the flow's
extracted parasitics, propagated clocks and the SDC's derate of 0.95 early and
1.05 late on cells and nets. The logic's supply vddd is 1.71 to 1.89 V, and
these corners bound it:

===============  ======  ======  ========================================
Liberty corner   Supply  Temp    Use
===============  ======  ======  ========================================
ss_n40C_1v60     1.60 V  −40 °C  the flow's slow corner, slower than 100 °C
ss_100C_1v60     1.60 V  100 °C  timed by the bench
ff_100C_1v95     1.95 V  100 °C  the flow's fast corner
ff_n40C_1v95     1.95 V  −40 °C  timed by the bench
===============  ======  ======  ========================================

``setup_slack_ns`` and ``hold_slack_ns`` are the worst over the four, and
``route_violations`` is the detailed router's final count plus the nets that
check_antennas flags after routing.

The SDC holds the ports as follows. Every control output and its clock path
count against the 3.9 ns budget, so these paths are part of setup_slack_ns.

==========================  ===============================================
Port                        Constraint
==========================  ===============================================
clk                         6 MHz (166.667 ns), 1 ns edge, no driving cell,
                            so that the budget starts at the clk pin
control[16:0]               arrive within 3.9 ns of the rising edge at clk
                            (output delay 162.767 ns against an ideal
                            capture edge), hold 0 ns; load 52 fF
decision                    from the falling edge, 0 to 40 ns
cal_avg[1:0]                0 to 20 ns, a static setting
pd, rst_n                   asynchronous: 10 ns to every endpoint
                            (set_max_delay), no hold check
pd_analog, cmfb_reset       no gap latch: output delay 0 ns; load 38 fF
code[9:0], valid,           half a cycle; load 20 fF
calibrated
==========================  ===============================================

A control's load is its gap latch's pass gates and, through them, the held
node's NAND input (6 µm NMOS and 6 µm PMOS at 0.15 µm in a strong slice,
about 22 fF), plus 30 fF for about 300 µm of wire. The flow buffers every port
(``buffer_ports``, buf_4), and the bench fails unless every output port is
driven by a cell whose delay slope at ss_n40C_1v60 (0.01 to 0.06 pF, 0.2 ns
input slew) is no larger than that of the co-simulation's output drive, at
each process's Liberty corner below. That drive is a resistor with 0.5 ns
edges (``bench/logic_interface.sp``), set per process by the converter and
timing benches, so that they never drive a control harder than the routed
logic does. Each Liberty corner is weaker than the analog corners of its
process (lower supply or colder).

=======  ==========  ==============  ==================  =================
Process  Resistor    Delay slope     Liberty corner      buf_4 there
=======  ==========  ==============  ==================  =================
ss       6.8 kΩ      4.71 ns/pF      ss_n40C_1v60        4.24 ns/pF
tt       3.0 kΩ      2.08 ns/pF      tt_025C_1v80        1.94 ns/pF
ff       2.7 kΩ      1.87 ns/pF      ff_n40C_1v76        1.71 ns/pF
=======  ==========  ==============  ==================  =================

A single 6.8 kΩ at every process made the converter at fast mis-measure
W(5) to W(8) with its logic at the budget (Design failures, section Routed
logic).

Three settings keep detailed routing short. The global router keeps only
20% of met1's capacity (``flow/fastroute.tcl``), so that signals run on met2
to met5 and met1 is left to the cells' pins and rails. Every cell is padded by
one site each side in detailed placement. The pins sit on the top and bottom
edges only, because a met3 pin on a side edge can land beside a VDD via stack
where no routing pass repairs the spacing. The logic synthesises to 4,009
cells on 35,812 µm² (Yosys in the flow, before placement).

The figures below come from ``signoff sim signoff/neeradix.toml flow --corner
tt`` on commit e7382b9. The smallest output drive margin is 0.14 ns/pF, at
ff_n40C_1v76.

=================================  ============  ==============================
Figure                             Result        Where
=================================  ============  ==============================
setup_slack_ns                     0.437 ns      control[7] at ss_n40C_1v60
hold_slack_ns                      0.218 ns      power.chain[1] at ff_n40C_1v95
route_violations                   0             router 0, antenna nets 0
Weakest output driver              buf_4         4.24 ns/pF at ss_n40C_1v60
Die                                301 × 301 µm  40% core utilization
CPU time of one flow run           25.3 min      NUM_CORES = 2
=================================  ============  ==============================

Of the 25.3 CPU minutes, detailed routing took 16.7 (pin access 3.7 and the
routing passes 12.5, of which the first, which left 1,005 violations, took
4.0) and global routing with its own pin access 4.2.

On the worst control path the clock reaches the register 1.74 ns after the clk
pin, the set flip-flop (dfstp_1) adds 1.36 ns and the output buffer (buf_6)
0.37 ns, so the control reaches its latch at 3.46 ns. The worst setup slacks at
the other corners were 0.91 ns (ss_100C_1v60), 2.90 ns (ff_100C_1v95) and
2.92 ns (ff_n40C_1v95). The worst hold slack came at ff −40 °C, not at the
flow's fast corner at 100 °C (0.232 ns), which is why the bench times both
temperature ends.

=============  =====================================================
Control        Switch, per side
=============  =====================================================
a_top_vcm      bank A top plates to vcm (early phase)
a_top_sum      bank A top plates to the summing node
a_input        bank A Cs and Cf bottom plates to the input bus
a_cs_out       bank A Cs bottom plate to the OTA output
a_cf_out       bank A Cf bottom plate to the OTA output
a_dac_pos      bank A Cs bottom plate, side p to vrefp, side n to vrefn
a_dac_neg      bank A Cs bottom plate, side p to vrefn, side n to vrefp
b_*            the same seven for bank B
ota_reset      summing nodes to vcm, and outp shorted to outn
select_vin     input bus to vinp and vinn
select_vcm     input bus to vcm
=============  =====================================================

The clock generator also drives one line of its own, ``sum_short``, which
shorts the two summing nodes from delay2 to delay3, inside the gap. At that time
no bank is on the summing nodes, and the short ends before the lines close. It
clears the charge that the leaving bank's top_sum gates leave on the OTA's
input gate, which the arriving bank would otherwise take into its residue. It
stays off in the gap after a hold, because the holding bank amplifies next and
takes its own charge back. The timing bench checks the short against both
top_sum lines at every corner (row ``short_clear``).

The switches bench prints the 4 µm short's resistance between 0.85 and 0.95 V
(``short_kohm``): 0.82 kΩ at tt and up to 3.78 kΩ at slow, a time constant
of 0.94 ns on the two summing nodes in series. Its pulse, which the long
delay3 also sets, lasts 4.2 ns at slow and 2.4 ns at ff, −40 °C, 1.89 V. A
small deck of the timing bench charges the summing nodes 0.1 V apart
through bank A's top_sum switches, on the OTA's 0.43 pF and 0.02 pF of wiring
each, lets the clock generator open them and pulse the short, and prints the
share of the difference left once the short is off (``short_left_pct``, rows
``short_equalised``, at most 1%): 0.20% at slow. Note that a short that
equalises fully also clears the OTA offset's charge on its input gate in every
gap, so each bank adds about 4.1 times the OTA's offset to the residue (rows
``threshold_shift_a`` and ``threshold_shift_b``, Design failures, Sampling
switches and residue stage).

Configurations
--------------

One configuration is held for a whole clock cycle. The rising edge of clk opens
every switch (top plates first), the gap passes, and the next configuration
closes. The sampling bank tracks for the whole cycle.

=============  ====================================================
Configuration  Controls that are on, for bank X
=============  ====================================================
sample input   X_top_vcm, X_input (and select_vin or select_vcm)
sample output  X_top_vcm, X_cs_out, X_cf_out
hold           X_top_sum, X_cs_out, X_cf_out
amplify        X_top_sum, X_cf_out, X_dac_pos if D = +1 else X_dac_neg
=============  ====================================================

While the logic is idle (after reset, in power-down and in the wake-up cycles)
it drives ota_reset with both banks in sample output. In power-down the clock
generator holds every gate line off.

A normal conversion takes cycles 0 to 11, with bank A first.

=======  ====================  ====================  ==========  ===============
Cycle    Bank A                Bank B                ota_reset   Decision taken
=======  ====================  ====================  ==========  ===============
0        sample input          sample output         on          none
1        hold                  sample output         off         D(1)
2        amplify with D(1)     sample output         off         D(2)
3        sample output         amplify with D(2)     off         D(3)
even k   amplify with D(k−1)   sample output         off         D(k)
odd k    sample output         amplify with D(k−1)   off         D(k)
11       sample output         amplify with D(10)    off         D(11)
=======  ====================  ====================  ==========  ===============

In cycle 0 bank B tracks the shorted OTA outputs, which clears it. The
comparator is strobed at the falling edge of clk, and the logic captures D(k)
at the next rising edge.

A calibration conversion of weight W(k) starts on the bank that applies D(k)
in a normal conversion (A for odd k, B for even k). That bank samples vcm
through the input bus in cycle 0 while the other bank clears, holds in cycle 1,
where the comparator is ignored, amplifies with the forced decision in cycle 2
and then alternates banks, taking D(k+1) to D(14) in cycles 2 to 15 − k. The offset conversion is a normal conversion of vcm
with fourteen decisions (cycles 0 to 14).

Subcircuits
-----------

==================  ========================================================
Subcircuit          Ports
==================  ========================================================
capacitor_array     top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p
                    cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vss
sampling_switches   vinp vinn vcm vrefp vrefn sump sumn outp outn, the
                    twelve capacitor_array nodes in the same order, the 34
                    gate lines (each control, then its _b, in the order of
                    the control table), sum_short sum_short_b, vdda vss
ota                 inp inn outp outn vcm vbn vbnc vbp vbpc cm1 cm1_b cm2
                    cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss
bias_mirror         ibias pd pd_b vbn vbnc vbp vbpc vdda vss
comparator          inp inn strobe q q_b vdda vss
clock_generator     clk, the 17 controls (ctl_NAME), pd_request
                    cmfb_request, the 34 gate lines, sum_short sum_short_b,
                    strobe cm1 cm1_b cm2 cm2_b pd pd_b cmfb_reset
                    cmfb_reset_b vdda vss
residue_stage       sump sumn outp outn, the twelve capacitor_array nodes,
                    vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset
                    cmfb_reset_b pd pd_b vdda vss
adc_core            vinp vinn vrefp vrefn vcm ibias clk, the 17 controls
                    (ctl_NAME), pd_request cmfb_request decision decision_b
                    vdda vss
==================  ========================================================

The bias mirror's lines go to the OTA: vbn (tail, current sinks and CMFB
reference), vbnc (NMOS cascodes), vbp (PMOS sources) and vbpc (PMOS
cascodes). In power-down vbn and vbnc sit at vss, vbp and vbpc at vdda.

OTA bias
--------

The folded-cascode OTA runs 120 µA in its tail and 150 µA in each PMOS
source, which leaves 90 µA in each cascode branch. The bias mirror sets the
voltages across the current sinks and sources with a triode device under each
cascode bias device, and these were chosen where the OTA's gain at the ends of
the swing (±0.33 V per side) peaks at ss, 85 °C, 1.71 V. A smaller voltage
gives the cascodes more headroom, but the sinks and sources then lose more
output resistance than the cascodes gain. The PMOS cascodes have 24 µm
fingers, which keep their Vdsat near 0.11 V at the 1.23 V end of the swing.

=======================  ==========  ==================
Operating point          tt          ss, 85 °C, 1.71 V
=======================  ==========  ==================
Sink Vds                 0.27 V      0.31 V
Source Vsd               0.24 V      0.27 V
=======================  ==========  ==================

These are from the loop bench's operating point on the schematic. With the
drawn stage the loop bench (``signoff sim`` of
``crossings/neeradix-crossings.toml``, bench ``loop``, every corner of that
file) gave a gain of at least 66.5 dB at the swing ends (ss, 85 °C, 1.71 V;
67.1 dB at ff, 85 °C, 1.71 V and 69.9 dB at tt), a differential phase margin
of at least 80.5° (ff, −40 °C, 1.89 V) and a common-mode phase margin of at
least 83.6° (ss, −40 °C, 1.89 V).

Logic
-----

``neeradix_logic`` in ``rtl/`` runs on the always-on supply vddd. Its
``control[i]`` drives ``ctl_NAME`` of the control table, in order, and its
``pd_analog`` and ``cmfb_reset`` drive ``pd_request`` and ``cmfb_request``.

=============  =====  ======================================================
Port           Dir    Meaning
=============  =====  ======================================================
clk            in     6 MHz
rst_n          in     asynchronous, low resets and loads the nominal weights
pd             in     power-down, high active, asynchronous to clk
cal_avg[1:0]   in     calibration average count 4^cal_avg
decision       in     comparator q, captured at each rising edge of clk
control[16:0]  out    switch controls, bit 0 = a_top_vcm to 16 = select_vcm
pd_analog      out    pd or its two-flop synchronised copy
cmfb_reset     out    pd_analog and the two cycles after release
code[9:0]      out    offset binary, 512 at zero input
valid          out    high for one cycle when code is new
calibrated     out    high once the weights are calibrated
=============  =====  ======================================================

In transistor runs the logic runs in Icarus through ngspice's d_cosim, behind
the wrapper ``bench/cosim/neeradix_cosim.sv``. The first node of each
bracketed node list is the most significant bit of the wrapper's vector:
``[clk rst_n pd cal_avg1 cal_avg0 decision]`` in, and
``[a_top_vcm … select_vcm pd_analog cmfb_reset code9 … code0 valid calibrated]``
out. ``bench/logic_interface.sp`` holds that instance with its input cells and
output drive.

Crossings
---------

Each block's shortest bench also runs outside CI at the crossing corners,
which ``crossings/neeradix-crossings.toml`` adds to the sign-off corners. The
last two are the temperature ends that no sign-off corner pairs with its
process: the ramp chain of the clock generator is fastest at fast_cold, and the
OTA's cascodes have the least headroom at slow_hot.

==================  =======  =====  =======  ======================
Corner              Process  vdda   Temp     Resistors, capacitors
==================  =======  =====  =======  ======================
slow                ss       1.71   −40 °C   high
slow_1v89           ss       1.89   −40 °C   high
fast_1v71           ff       1.71   85 °C    low
slow_passives_low   ss       1.71   −40 °C   low
fast_passives_high  ff       1.89   85 °C    high
fast_cold           ff       1.89   −40 °C   low
slow_hot            ss       1.71   85 °C    high
==================  =======  =====  =======  ======================

``make crossings`` runs them with ``signoff sim`` (switches, loop, comparator,
stage, wake, powerdown and timing, no mismatch samples). Every row of those
benches without mismatch samples was met at every crossing corner, and the
worst figures were as below. The switches, comparator, stage, wake and
powerdown figures come from ``signoff sim crossings/neeradix-crossings.toml
switches comparator stage wake powerdown`` at the seven corners on commit
81711c4. The loop and timing figures come from ``signoff sim`` of those two
benches at every corner of the file, on the same OTA and clock generator
before they were joined in that commit.

=================================  ==========  ======================  =========
Figure                             Limit       Worst                   Corner
=================================  ==========  ======================  =========
OTA phase margin                   ≥ 60°       80.5°                   fast_cold
CMFB phase margin                  ≥ 45°       83.6°                   slow_1v89
OTA gain, swing ends               ≥ 66 dB     66.5 dB                 slow_hot
Loop switch time constant          ≤ 2 ns      0.75 ns                 slow_1v89
vcm switch time constant           ≤ 5 ns      2.68 ns                 slow
vrefp DAC switch                   (τ < 1 ns)  2.28 kΩ                 slow_1v89
Power-down current, five pins      ≤ 2 µA      0.12 µA                 fast_passives_high
Wake-up error, three CMFB starts   ≤ 1 LSB     0.036 LSB               fast_1v71
Stage settling to 0.1%             ≤ 70 ns     60.2 ns                 slow_hot
Stage hold gain                                0.99924                 slow_passives_low
Early gate-line moves              0           0                       every corner
Stale lines at the 3.9 ns budget   0           0                       every corner
Short's share left                 ≤ 1%        0.20%                   slow, slow_passives_low
Latch closing after clk                        4.82 ns                 fast_cold
Short clearance to top_sum                     0.31 ns                 fast_cold
Comparator offset, no mismatch                 0.41 µV                 slow
=================================  ==========  ======================  =========

The stage and wake-up benches drive the clock generator's control inputs from
plain sources that move 1 ns after each clk edge with 0.5 ns edges through
6.8 kΩ, so that the gate lines, the summing-node short, the strobe and the CMFB
phases have the clock generator's own edges and widths at each corner. The
stage bench reads settling at a 1 ns output step, which moved each settling
time by less than 0.1 ns against a 0.5 ns step at tt.
