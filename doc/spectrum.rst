Model parameters and spectrum
=============================

The real-number model (``model/neeradix_adc.sv``) takes its stage parameters
from block decks that the bench which needs them runs at its own corner and
sample. ``bench/model_parameters.sh`` writes and runs those decks on the run's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the residue stage they describe
is the extraction of its drawn layout. It writes ``model.plusargs`` (one line of
``+NAME=VALUE``) and ``model_parameters.txt`` into ``$SIGNOFF_DIR``. The
spectrum bench and the converter bench both call it, and neither shares its
results with the other.

Parameter decks
---------------

Each deck is a bench's own circuit with its ``.include`` lines of cells taken
out. The CPU times are those of the spectrum bench at tt and slow
(``signoff sim signoff/neeradix.toml spectrum --corner tt`` and ``--corner slow``).

============  ===============================================  =======================================  ==========
Deck          Circuit                                          Gives                                    CPU (min)
============  ===============================================  =======================================  ==========
stage         ``bench/stage.sp`` with its stimulus             hold gain, radix, DAC step, offsets,     0.8
                                                               settling error
levels        the same circuit sampling and holding five       third-order term of the sampled input    0.4
              levels from −0.6 to +0.6 V
gain          ``bench/loop.sp``, amplify configuration         OTA DC gain                              0.1 to 0.2
comparator    ``bench/comparator.sp``, its two offset ramps    comparator offset                        0.1 to 0.3
noise         the stage frozen in each phase, ``.noise``       input-referred noise estimate            0.1
============  ===============================================  =======================================  ==========

The stage figures come from ``stage_figures`` in ``bench/stage.py``, which the
stage bench prints too. The settling error is the strobe error of largest
magnitude among the stage bench's settled cycles, with its sign turned so that
it is the share of the step still to come.

The model's equations apply the OTA gain A once in the hold and once in each
amplify, and the decks measure the closed-loop figures. The parameter run
therefore solves each figure for its open-loop value:

==========================  ===========================================
Parameter                   From
==========================  ===========================================
``ota_gain``                A, the lowest gain of the amplify deck
``sampling_gain``           hold gain × (1 + 1/A)
``radix_a``, ``radix_b``    G / (1 − G/A), G the closed-loop radix; bank
                            A's fitted slope runs from the sampled input,
                            so its G is that slope over the hold gain
``dac_a``, ``dac_b``        closed-loop DAC step × (1 + radix/A)
``switch_a3``               a3 / a1 of held = c0 + a1 v + a2 v² + a3 v³
``noise_rms``               the .noise estimate below
``settling_error``          the stage bench's worst strobe error
``comparator_offset``       the comparator ramp's threshold
offsets and thresholds      the stage figures as measured
``seed``                    the run's mismatch seed, 1 without one
==========================  ===========================================

Note that the converted figures reproduce the measured closed-loop ones for
any A, because every use of A in the model is paired with a figure solved
through the same A. The choice of operating point only decides how the
closed-loop error is split between the capacitor ratio and the finite gain.
The deck takes the lowest of the gains at the centre of the swing and at
0.9 ± 0.33 V per side in the amplify configuration, the same readings that the
OTA gain row holds.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate from ``.noise``. The noise deck freezes
the stage in each phase as a static configuration and integrates the output
noise from 1 kHz to 100 GHz, without KLU, which breaks ``.noise``:

- Tracking (cycle 0): the differential voltage across bank A's 27 units, which
  the top plate freezes when it opens. This is the sampled kT/C of the whole
  tracking network and refers to the input with a gain of one.
- Amplify (cycle 2): the same across bank B, which samples the residue. It
  holds the OTA's noise and bank B's own kT/C. Each of the ten residues
  refers to the input divided by G once more, so its power counts
  Σ G^−2k = 0.37 times.
- Hold (cycle 1): the differential output. The hold leaves no charge behind,
  because bank A's charge is conserved and bank B samples again in the next
  cycle, so this noise reaches only the comparator, whose errors the
  redundancy absorbs. It is printed and not counted.

``noise_rms`` is the root of the sum of the tracking and the weighted amplify
powers.

Spectrum testbench
------------------

The spectrum bench runs the parameter decks, builds the model with the
project's logic (``iverilog -g2012``) and drives it from
``bench/spectrum_record.sv`` with CAL_AVG = 2, pd low from time zero and the
noise on with seed 1. After calibration it skips four conversions and records
4096 codes of a 1.133 Vpp differential sine of 2039 cycles in the record
(248.9 kHz at 500 kS/s). The sine is 0.5 dB below full scale (−0.5 dBFS),
because at full scale the converter's offset and gain error clipped about
1.4% of the samples at code 1023. The sine is set half a clock period ahead, so the
value present before each rising edge is the sine at that edge's nominal time.
The phase comes from the edge count, because the 1 ps rounding of the half
period would break the record's coherence.

``bench/spectral.py`` measures the record with numpy's FFT and a rectangular
window. The record is coherent and the cycle count is prime to its length, so
the signal lies in exactly one bin and no leakage band is kept around it. DC
(bin 0) is left out, every other bin up to Nyquist counts as noise and
distortion, and the worst spur is the largest of them. A record whose largest
bin is not the signal's fails.

===============  ==================================================
Figure           Definition
===============  ==================================================
``signal_dbfs``  sine amplitude in codes against 512 codes, in dB
``sndr_db``      signal power over all other bins but DC
``sfdr_db``      signal power over the largest other bin
``enob``         (SNDR − 1.76) / 6.02
``spur_dbc``     largest other bin against the signal
===============  ==================================================

``sndr_db`` is held to the specification's 56 dB at every corner, and
``sfdr_db`` is the stretch row.

Long records
------------

``make spectrum`` runs the same bench with ``NEERADIX_RECORD=long`` at tt, slow
and fast, two corners at a time. Each corner simulates its own parameters and
records 16384 conversions of 8179 sine cycles (249.6 kHz) for the spectrum and
131072 conversions of a slow sine (484 Hz, 1.212 Vpp, 1% past full scale) for
the code density. The code density takes the transition into code k at
−cos(π H(k)/M), with H(k) the count of codes below k in M conversions, so the
sine's amplitude and offset drop out. Codes 0 and 1023 collect the overdrive
and are left out. The LSB is the mean width of the inner codes and the INL is
measured against the line through the first and last transitions. With 131072
conversions the DNL is resolved to ±0.22 LSB at 95% confidence
(π 2^9 z² / M with z = 1.96). The results go to ``doc/spectrum_results.txt``,
whose header names the command, and ``make plots`` draws
``doc/spectrum_tt.png`` and ``doc/linearity_tt.png`` from the tt run. The
plots need matplotlib and numpy under ``/usr/bin/python3`` (Debian's
python3-matplotlib and python3-numpy).

One run of ``make spectrum`` on commit 6b243e8 gave these figures on the model.
It took about 9 minutes on two cores and 14 minutes of CPU time, of which the
code density records were 3.2 minutes a corner.

=========  =======  =======  =====  ===============  =======  =======
Corner     SNDR     SFDR     ENOB   Worst spur       DNL      INL
           (dB)     (dB)            (dBc)            (LSB)    (LSB)
=========  =======  =======  =====  ===============  =======  =======
tt         58.86    80.19    9.49   −80.19, 5th      −0.58    +0.71
slow       59.50    81.74    9.59   −81.74, 5th      +0.71    +0.69
fast       58.42    79.91    9.41   −79.91, 5th      +0.58    +0.63
=========  =======  =======  =====  ===============  =======  =======

The worst spur's harmonic is given where it falls on an aliased harmonic
(2nd to 9th). No inner code is missing at any corner, and the DNL of largest
magnitude is given with its sign. Each DNL carries the record's ±0.22 LSB
resolution.

Planted fault
-------------

``tests/faults/select_vin_pmos_missing.patch`` leaves out the PMOS halves of
the input select switches. The lvt NMOS alone does not pass the top of the
input range at the slow corner, so the sampled levels are compressed and
``switch_a3`` moves from −1.3e−4 to −0.67 per V². SNDR on the model falls to
22.6 dB at slow, against the 56 dB limit. At tt the NMOS still settles within
the sampling cycle and the fault reads 58.83 dB, the same as the design, and
at fast it reads 58.35 dB. These are the fault run's figures in the whole
sign-off run of commit 996ac5c.

Results
-------

These figures come from the spectrum bench at each corner in the whole
sign-off run of commit 996ac5c, with the drawn residue stage and the other blocks
as schematics. The model rows are met at every corner.

==============================  ========  ========  ========
Figure                          tt        slow      fast
==============================  ========  ========  ========
SNDR (dB)                       58.83     59.34     58.33
SFDR (dB)                       80.45     82.24     80.92
ENOB                            9.480     9.564     9.397
Noise estimate (µV rms)         254.6     187.9     310.8
OTA gain (dB)                   69.73     69.44     69.16
switch_a3 (1/V²)                −1.7e−4   −1.3e−4   −1.7e−4
==============================  ========  ========  ========

Note that the noise estimate at fast, 311 µV rms, is above the architecture's
250 µV budget at fast and 85 °C. Most of it is the OTA's noise on the residue
that the next bank samples (469 µV there, 0.37 of its power at the input),
while the sampled kT/C is 125 µV. SNDR still meets its row by 2.2 dB.
