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
``doc/blocks.rst`` gives each block's ports, the switch configurations and the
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

The real-number model ``neeradix_adc`` (``doc/model.rst``) has only clk, pd,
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
release of reset with pd low (model, ``CAL_AVG`` swept in Icarus).

=======  =========  =======================
cal_avg  Edges      Time at 6 MHz
=======  =========  =======================
0        234        39 µs
1        829        138 µs
2        3217       536 µs
3        12769      2.13 ms
=======  =========  =======================

The transistor runs of the sign-off calibrate with cal_avg = 0, and the
spectrum on the model with cal_avg = 2.

Reset
~~~~~

rst_n clears every register at once and loads the nominal weights, which
are already normalised, so codes are sane before calibration. You can release
it at any phase of clk. Its release passes through the same two-stage chain
that synchronises pd, and standby holds the sequencer idle for three more
edges, so a register that leaves reset one edge later than another changes
nothing. The model has no rst_n and resets itself at power-on.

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

RESULTS_TABLE

Plots
-----

PLOTS
