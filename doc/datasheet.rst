neeradix datasheet
==================

neeradix is a 10-bit, 500 kS/s cyclic analog-to-digital converter for
SKY130, built as a hard macro for the I/Q baseband of a low-power radio
receiver. One switched-capacitor residue stage with a gain of 1.93 is used
eleven times per conversion and one StrongARM comparator takes one decision
per clock cycle. Because the gain is below 2, a wrong decision near the
threshold stays inside the next residue's range. The macro measures its own
stage weights at start-up (accuracy-bootstrapped digital self-calibration)
and reconstructs each code from them, so capacitor mismatch and finite OTA
gain do not limit its linearity. The weights are kept on the always-on supply,
so you can gate the analog blocks off between packets and wake the converter
without calibrating again.

Block diagram
-------------

::

                    vrefp vrefn vcm        ibias
                         |                   |
    vinp ---+    +-------v--------+    +-----v------+
            +--->|   sampling     |    |    bias    |
    vinn ---+    |   switches     |    |   mirror   |
                 +---+--------^---+    +-----+------+
                     |        |              |
                 +---v--------+---+          |
                 | residue stage  |<---------+
                 | OTA, CMFB and  |
                 | capacitor array|
                 +-------+--------+
                         | outp, outn
                 +-------v--------+       +-------------------+
                 |   comparator   +------>| calibration and   |---> code[9:0]
                 +-------^--------+ D(k)  | reconstruction    |---> valid
                         | strobe         | logic (vddd)      |<--- clk, pd,
                 +-------+--------+       |                   |     rst_n,
    clk -------->| clock generator|<------+ controls,         |     cal_avg
                 | and drivers    |       | pd_analog         |
                 +----------------+       +-------------------+

The clock generator latches the logic's seventeen switch controls inside the
non-overlap gap of each clock edge and drives every switch of the stage.
Blocks and their ports gives each block's ports, the switch configurations and the
cycle table.

Ports
-----

=============  ======  ========================================================
Port           Dir     Description
=============  ======  ========================================================
vdda, vss      supply  analog supply 1.71 to 1.89 V and the macro's ground
vddd           supply  always-on supply of the logic and the weight register
vinp, vinn     in      differential input, 1.2 Vpp full scale at 0.9 V common mode
vrefp, vrefn   in      references, 1.21 V and 0.59 V
vcm            in      common mode, 0.9 V
ibias          in      10 µA bias current into the macro
clk            in      6 MHz clock
pd             in      power-down, high active, asynchronous to clk
rst_n          in      low resets the logic and loads the nominal weights
cal_avg[1:0]   in      calibration average count 4^cal_avg
code[9:0]      out     offset binary, 512 at zero input
valid          out     high for one cycle when code is new
=============  ======  ========================================================

The real-number model ``neeradix_adc`` (Real-number model) has only clk, pd,
vinp, vinn, code and valid. It resets itself at power-on and takes
cal_avg = 2.

Operation
---------

Conversion
~~~~~~~~~~

A conversion takes twelve clock cycles: one to sample and eleven decisions,
so the macro converts at 500 kS/s from a 6 MHz clock. The input is sampled at
the rising clk edge that ends cycle 0 and ``valid`` rises eleven cycles later,
with the code. Conversions follow one another without a gap. The code is

    code = 512 + Σ D(k) W(k) − offset,

rounded and clipped to 0 to 1023, with the weights W(1) to W(11) and the offset
from calibration.

Calibration
~~~~~~~~~~~

Calibration starts whenever pd is low and the weights are not yet calibrated,
which is after rst_n and, in the model, after power-on. For each of the
weights W(8) down to W(1) the stage samples vcm, is forced to each decision
and converts the residue with the weights already measured. A conversion of
vcm gives the offset, and the weights are then normalised to full scale once.
Each measurement is averaged 4^cal_avg times. Weights 9 to 14 stay nominal.
The first valid comes after the number of clock edges below, counted from the
release of reset with pd low, from the model in Icarus with ``CAL_AVG`` swept
by hand on commit 03d63a7 (no committed bench makes this table).

=======  =========  =======================
cal_avg  Edges      Time at 6 MHz
=======  =========  =======================
0        249        41.5 µs
1        844        141 µs
2        3232       539 µs
3        12784      2.13 ms
=======  =========  =======================

The transistor runs of the sign-off calibrate with cal_avg = 0, and the
spectrum on the model with cal_avg = 2.

Reset
~~~~~

rst_n clears every register at once and loads the nominal weights, which
are already normalised, so codes are sane before calibration. It may be
released at any phase of clk. Its release passes through the same two-stage
chain that synchronises pd, and standby then holds the sequencer idle for
three more edges, in which every other register keeps its reset value or
loads a constant. A register that leaves reset one edge later than another
therefore ends in the same state. This follows from the logic's source; no
simulation releases rst_n inside a flip-flop's recovery window, because the
RTL has no timing. The model has no rst_n and resets itself at power-on.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

pd stops the analog blocks at once: the bias mirror opens the ibias path, the
bias lines go to their rails and the clock generator holds every switch open.
A conversion in progress is dropped without valid. The logic synchronises the
release in two cycles, holds the CMFB capacitors across their reset levels for
two more, and then converts. The first valid after release comes 16 clock
edges later and is already within 1 LSB of steady state. The weights and the
progress of an interrupted calibration are kept, so a calibration that pd
interrupts resumes at the weight it was measuring.

Operating conditions
--------------------

==========================  =============================  =================
Quantity                    Range                          Note
==========================  =============================  =================
vdda, vddd                  1.71 to 1.89 V
Temperature                 −40 to 85 °C
Input                       ±0.6 V differential            common mode 0.9 V
vrefp − vrefn               0.62 V                         from 50 Ω sources
ibias                       10 µA                          from a current mirror
clk                         6 MHz, 1 ns edges              50 % duty cycle
==========================  =============================  =================

The sign-off corners are tt (27 °C, 1.8 V), slow (ss, −40 °C, 1.71 V, resistors
and capacitors high) and fast (ff, 85 °C, 1.89 V, resistors and capacitors
low).

Electrical characteristics
--------------------------

Every figure below comes from one whole sign-off run, ``signoff run
signoff/neeradix.toml`` by ``.ci/run`` on a clean clone of commit 83e3fc4, except
where the source names ``make spectrum``. The minimum and maximum are taken
over the tt, slow and fast corners, and the typical value is at tt. "Drawn
stage" means that the residue stage was simulated as the extraction of its
drawn layout and the other blocks as their schematics with estimated wire
loads. "Model" means the real-number model with its parameters from block
simulations of the drawn stage at the same corner. The noise is an estimate
from ``.noise``, because ngspice has no periodic noise analysis and its devices
are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     - 10
     -
     - bit
     -
   * - Conversion rate (12 cycles at 6 MHz)
     -
     - 500
     -
     - kS/s
     -
   * - Calibrated error over six DC inputs, cal_avg = 0
     -
     - 0.67
     - 1.33
     - LSB
     - drawn stage, converter bench
   * - Calibrated error, ff, 85 °C, 1.71 V
     -
     -
     - 0.67
     - LSB
     - drawn stage, converter bench
   * - Calibrated error with mismatch, 3 samples at tt
     -
     -
     - 0.67
     - LSB
     - drawn stage, converter bench
   * - Model against transistors, each DC input
     -
     - 0
     - 1
     - LSB
     - model and drawn stage, converter bench
   * - SNDR, −0.5 dBFS (1.133 Vpp) near Nyquist, cal_avg = 2
     - 57.88
     - 58.36
     - 58.90
     - dB
     - model, spectrum bench, 4096 conversions
   * - SFDR, same record
     - 80.33
     - 80.33
     - 82.09
     - dB
     - model, spectrum bench
   * - ENOB, same record
     - 9.32
     - 9.40
     - 9.49
     - bit
     - model, spectrum bench
   * - DNL, code density
     -
     - 0.58
     - 0.71
     - LSB
     - model, ``make spectrum`` on commit 6b243e8, 131072 conversions
   * - INL, code density
     -
     - 0.71
     - 0.71
     - LSB
     - model, ``make spectrum`` on commit 6b243e8
   * - Input-referred noise
     - 187
     - 253
     - 309
     - µV rms
     - estimate from ``.noise``, drawn stage
   * - Active power of the analog blocks, 500 kS/s
     - 0.69
     - 0.74
     - 0.80
     - mW
     - drawn stage, converter bench
   * - Power-down current, five pins
     - 0.009
     - 0.014
     - 0.12
     - µA
     - drawn stage, powerdown bench
   * - Wake-up to a conversion within 1 LSB
     -
     - 2.67
     - 2.67
     - µs
     - drawn stage, converter bench
   * - Residue settling to 0.1% of the step
     -
     - 49.0
     - 52.4
     - ns
     - drawn stage, settling bench
   * - Comparator offset, σ of 30 samples at tt
     -
     - 2.55
     -
     - mV
     - schematic Monte Carlo, comparator bench
   * - Input-referred offset, 3σ of 30 samples at tt
     -
     - 10.1
     -
     - mV
     - drawn stage, stage bench
   * - OTA DC gain, outputs at 0.9 V and 0.9 ± 0.33 V
     - 69.5
     - 69.9
     - 71.5
     - dB
     - drawn stage, loop bench
   * - OTA and CMFB phase margin, hold and amplify
     - 81.1
     - 81.5
     -
     - deg
     - drawn stage, loop bench
   * - Calibration time to the first valid, cal_avg = 2
     -
     - 539
     -
     - µs
     - model, Icarus, by hand on commit 03d63a7
   * - Setup slack of the routed logic, 5% derate
     - 0.437
     -
     -
     - ns
     - flow bench, ss and ff Liberty corners
   * - Hold slack of the routed logic, 5% derate
     - 0.218
     -
     -
     - ns
     - flow bench, ss and ff Liberty corners

The specification's limits are 3 LSB of calibrated error at every corner,
56 dB of SNDR at the worst corner, 2 LSB between the model and the transistors,
3 mW of active power at tt, 2 µA of power-down current at fast and 85 °C,
3 µs of wake-up, 70 ns of settling at slow on the extracted stage and 5 mV of
comparator offset σ. SFDR of 68 dB is the stretch goal.

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots.py``) from the
``make spectrum`` run on commit 6b243e8 and from the whole sign-off run of
commit 996ac5c.

.. figure:: dc_error.png

   Calibrated DC error of the whole converter on transistors at tt, slow and
   fast (drawn stage), and the model's code less the transistors' code on the
   same inputs.

.. figure:: spectrum_tt.png

   Spectrum of a −0.5 dBFS (1.133 Vpp) input near Nyquist on the model at tt, 16384
   conversions after calibration with cal_avg = 2 (``make spectrum``).

.. figure:: linearity_tt.png

   DNL and INL by code density on the model at tt, 131072 conversions of a
   slow sine (``make spectrum``).

.. figure:: settling.png

   Residue settling of the whole macro at the slow corner, with the drawn
   stage: the input sample, the hold and two amplify steps, and each step's
   error against its settled value with the 0.1% band. The step after 83 ns
   is the comparator's kick at the strobe.

.. figure:: residue_stage_layout.png

   Layout of the residue stage (``make layout``).
