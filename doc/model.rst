Real-number model
=================

The model ``neeradix_adc`` in ``model/neeradix_adc.sv`` is the converter for
chip simulations and for the long records that the transistor benches cannot
run. Its analog part is a residue stage written as equations in real numbers,
and its logic is the project's own ``neeradix_logic`` from ``rtl/``,
instantiated unchanged, so the model calibrates and reconstructs its codes
exactly as the chip does. You instantiate it as::

    neeradix_adc u0(.clk, .pd, .vinp, .vinn, .code, .valid);

=========  =====  ==========================================================
Port       Dir    Meaning
=========  =====  ==========================================================
clk        in     6 MHz, 12 cycles per conversion
pd         in     power-down, high active, asynchronous to clk
vinp       in     real, V
vinn       in     real, V
code[9:0]  out    offset binary, 512 at zero input
valid      out    high for one cycle when code is new
=========  =====  ==========================================================

The parameter ``CAL_AVG`` (default 2) sets the calibration average count
4^CAL_AVG, which the chip takes from its cal_avg pins. The model has no
rst_n. It applies its own reset 1 ps after time zero and releases it 1 ns
later, and calibration starts on its own whenever pd is low. At the default
count the first valid comes 3232 clock edges after power-on (237 cycles with
``CAL_AVG = 0``).

Operation
---------

The model samples ``vinp − vinn`` at the rising clk edge that ends the
sampling cycle, so you should change the input away from that edge. The
logic's controls are taken 7.3 ns after each rising edge, where the clock
generator latches them, and the comparator is strobed at the falling edge.
The controls are decoded per bank into the configurations of the cycle table
in Blocks and their ports, section Configurations (sample input, sample output, hold, amplify with either
DAC sign), and ``ota_reset`` shorts the output.

A power-down loses every stored charge. While pd_analog or cmfb_reset is high,
both banks and the residue take arbitrary levels from a fixed scrambler and
the comparator gives arbitrary decisions, so nothing in the logic may depend
on them. The weights stay in the logic, so a conversion after wake-up uses the
calibrated weights and its valid comes 16 clock edges after pd is released.

Equations
---------

Each parameter is read as a plusarg ``+NAME=VALUE`` in SI units. A value that
is not a number stops the simulation. With A the OTA gain, D = +1 for the
DAC's positive step, and u the value that the amplifying bank holds, each
cycle computes:

=====================  ========================================================
Step                   Equation
=====================  ========================================================
Sample input           x = sampling_gain (v + switch_a3 v³) + n, with v = vinp − vinn, or 0 from vcm
Hold                   h = x / (1 + 1/A) + input_offset
Amplify, bank A        r = (radix_a u − D dac_a) / (1 + radix_a/A) + threshold_a
Amplify, bank B        r = (radix_b u − D dac_b) / (1 + radix_b/A) + threshold_b
Sample output          the bank keeps r, settled
Clip                   h and r are limited to ±0.66 V, the OTA's swing
Strobe                 s = r + settling_error (r_previous − r)
Decide                 D = +1 when s > comparator_offset
=====================  ========================================================

The first amplify of a conversion takes the held value h, and every later one
the residue that its bank sampled in the cycle before.

=================  ============  ===========================================
Parameter          Default       Source of the default
=================  ============  ===========================================
ota_gain           2818          69 dB, the OTA gain at the swing ends
radix_a, radix_b   1.9283        calibrated radix of 1.927, solved for
                                 the open-loop ratio at 69 dB
dac_a, dac_b       0.5756 V      (radix − 1) Vr, with Vr = 0.62 V
sampling_gain      0.9995        hold gain of 0.99916 times (1 + 1/A)
switch_a3          0 1/V²        an ideal switch; the parameter runs
                                 give the measured term
noise_rms          250 µV        input-referred noise budget, an estimate
                                 from .noise
input_offset       0 V           no mismatch at the typical corner
threshold_a, _b    0 V           no mismatch at the typical corner
settling_error     2e-5          a tail that reaches 0.1% at 50 ns, strobed
                                 78 ns after its step
comparator_offset  0 V           no mismatch at the typical corner
seed               1             integer
=================  ============  ===========================================

The defaults are typical figures of the transistor stage from the results in
the README. The model's parameter runs replace them with figures of the block
benches at the corner being simulated.

The noise n is one Gaussian draw per sampling of the input, from
``$dist_normal`` seeded with ``seed``, so a run repeats exactly. ngspice's
devices are silent in a transient run, so noise_rms is an estimate from a
``.noise`` analysis, not a simulated figure.

Converter run on DC inputs
--------------------------

``bench/logic/model_converter.sv`` converts DC inputs with ``CAL_AVG = 0``,
as the transistor converter run does. It waits for the first valid after
calibration, then converts each input, dropping the conversion that may have
sampled the previous input. The inputs are the converter bench's six
(−0.55, −0.30, −0.05, 0.07, 0.31 and 0.56 V) unless you give
``+inputs=FILE`` with one voltage a line. It prints one line per input and a
last line::

    model input -0.550 code 43
    model done

The stage parameters are the model's own plusargs, noise_rms included, so you
give ``+noise_rms=0`` for a run without noise.

Testbench
---------

``make model`` runs the bench ``logic`` of ``signoff/neeradix.toml``, which
builds ``bench/logic/model_tb.sv`` and ``bench/logic/reset_tb.sv`` with Icarus
and runs the cases below. Every instance has exactly the six ports. The
bench prints ``failures`` (row ``logic_bench``) and ``unknown_outputs``
(row ``logic_reset``), and exits non-zero when a testbench does not build,
crashes or does not finish.

=================  ==========================================================
Case               What is checked
=================  ==========================================================
typical            power-on with pd low from time zero, no valid before
                   calibration, then 129 DC inputs from −0.595 to 0.595 V
                   within 2.5 LSB of 512 + v/LSB
offset_positive    the same with input_offset = +7.8 mV (3σ of the stage
                   mismatch run), ±0.598 V within 2.5 LSB, and no residue
                   reaching the OTA's swing
offset_negative    the same with −7.8 mV
powerdown          noise off: pd at five points of calibration gives the
                   weights of an uninterrupted calibration, and power-on in
                   power-down too. pd in cycle 5 and in cycle 11 gives no
                   valid, and after release the first valid comes within 16
                   edges with the steady code. The weights are unchanged
                   at the end.
mismatch           radix 1.915 and 1.94, bank offsets ±6 mV, comparator
                   offset 9 mV and input offset 3 mV, DC inputs within
                   2.5 LSB
noise              noise_rms = 2 LSB: the spread of 128 codes of one input
                   within 20% of the noise and rounding
garbled_parameter  the model must stop on ``+radix_a=1.9x``
reset              models powered on with pd low and with pd high, and the
                   bare logic with an rst_n pulse: code, valid, the
                   controls, pd_analog, cmfb_reset and calibrated are
                   checked after every clock edge. The check must see the
                   bare logic's outputs as unknown before its reset.
=================  ==========================================================

The 2.5 LSB tolerance is the sum of the quantization after eleven decisions
and rounding (0.89 LSB), the full-scale error of the sampling gain and of the
finite OTA gain in the hold and in the normalisation (0.8 LSB at 69 dB) and
four sigma of the default noise (0.85 LSB).

In a run of ``signoff sim signoff/neeradix.toml logic --corner tt`` the
bench used 14 s of CPU time and gave:

==============================  =============================================
Figure                          Result
==============================  =============================================
failures                        0
unknown_outputs                 0
DC ramp, typical                worst 1.56 LSB at 0.248 V, mean −0.04 LSB
DC ramp, mismatched stage       worst 1.73 LSB at 0.595 V
Full scale, ±7.8 mV offset      ±1.29 LSB at ±0.598 V, largest residue 0.605 V
Wake-up                         valid at edge 16 after release, steady code
Code spread, 2 LSB of noise     1.95 LSB rms against 2.02 expected
==============================  =============================================

With both DAC steps set for Vr = 0.6 V (0.557 V), the offset case fails with
34 clipped residues and a 16 LSB error, which shows why Vr is 3% above full
scale.

The planted fault ``forced_decision_sign`` (``tests/faults/``) inverts the
forced decision of every weight measurement, and the bench then reports 9
failures.
