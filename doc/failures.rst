Design failures
===============

Each failure met while the first circuits were designed, with its cause and
its fix. Where a failure was found in a simulation of a single block, the block
is named.

OTA and bias mirror
-------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The common-mode loop, broken at the outputs, showed −36 dB and no
       crossing.
     - The CMFB sense capacitors sit inside the OTA, so a break at the outputs
       leaves the loop closed.
     - The loop bench drives the CMFB node and combines the two driving-point
       currents by Blackman's formula.
   * - The loop bench's operating point latched.
     - The DC servo had the wrong sign.
     - Sign corrected.
   * - A false operating point at slow, with vbn at −0.97 V.
     - The servo drove the CMFB node negative, which turned on the reset
       switch.
     - The servo is clamped to 0.4 to 1.1 V.
   * - The differential loop looked overdamped.
     - The 1 F test capacitor AC-grounded the CMFB node in the differential
       runs too.
     - It is switched in only for the common-mode runs.
   * - Hold and amplify gave identical loop figures.
     - ``alterparam`` sets only the first parameter on a line.
     - One parameter per line.
   * - The CMFB reset held the outputs 36 mV below vcm.
     - The 2 µm reset gates could not carry the OTA's common-mode error
       current.
     - Reset gates widened to 20 µm.
   * - The output common mode jumped 50 mV at reset release.
     - L = 2 µm current sinks loaded the CMFB node with 0.9 pF.
     - L = 1 µm sinks and a 3% trim of the source width.
   * - The bias took about 250 ns to settle after release.
     - The lines settled one after another and the long gates charged slowly.
     - L = 1 µm mirrors, a separate branch for vbnc and more branch current:
       about 110 ns.
   * - Gain fell to 57.5 dB at ff, 85 °C and 1.71 V, and to 66.5 to 68 dB at
       the 1.23 V end of the swing.
     - The PMOS cascode went into triode.
     - Wider sources and cascodes and a retuned cascode bias: 66.5 dB at that
       crossing.
   * - A fully steered input pair left about 2 µA in one PMOS cascode, and
       with the mirrors' mismatch many parts cut it off.
     - PMOS sources of 122 µA against a 120 µA tail, and mirrors of fingers
       with unequal widths in different model bins.
     - Sources of 150 µA, and every mirror built of identical unit fingers
       (4/1 µm NMOS at 10 µA, 30/1 µm PMOS at 15 µA). The starved cascode
       keeps 24 to 29 µA at the corners and at least 20 µA over 30 samples
       at slow.
   * - A cascode bias device of the new mirrors ran in triode.
     - It ran at a different current density from the cascodes it biases.
     - Each cascode bias device is a cascode finger at the cascodes' own
       finger current.
   * - With the new mirrors the bias took 195 ns to restart at slow.
     - The vbp and vbnc branches charged the wider gates with too little
       current.
     - More current in those two branches: 161 ns.
   * - The OTA gain fell to 64.6 dB at one crossing corner.
     - With fewer source fingers at a higher current density, the PMOS
       cascode ran out of headroom at the 1.23 V end of the swing.
     - Ten source fingers at 15 µA each, which leave room for the cascode
       at 1.23 V when fast and hot on 1.71 V. Row ``ota_gain`` holds 66 dB
       at both ends of the swing in hold and amplify.
   * - Dummies at the ends of the drawn cascode rows raised the amplify time
       constant at fast from 5.5 to 6.5 ns.
     - Dummies tied to the end strips put an off device on each output and
       folding node.
     - Poly-only dummies, which keep the pitch and load nothing: 6.0 ns with
       the drawn wiring.
   * - The CMFB share switch kicked 0.5 mV differentially.
     - Oversized share switches.
     - Minimum lvt gates, and cm2 switches only after the sampling bank has
       opened.
   * - Residue errors of up to 18 mV per step at fast.
     - The top_sum switches opened together with the bottom-plate switches,
       which injected charge onto the summing nodes. The OTA's 0.43 pF of input
       gate kept it into the next cycle.
     - A middle phase in the clock generator opens top_sum after the sampling
       top plates and before any bottom-plate switch.
   * - The OTA gain at the swing ends fell to 65.6 dB at ss, 85 °C, 1.71 V
       with the drawn stage, against the 66 dB of row ``ota_gain``.
     - At the 1.23 V end the PMOS cascode had 0.22 V across it on 0.12 V of
       Vdsat, and its own gain fell from 128 to 42. Lowering the sink Vds to
       0.26 V and the source Vsd to 0.22 V, to give both cascodes more room,
       lowered the gain on the schematic to 64.2 dB, because the sinks and
       sources lost more output resistance than the cascodes gained. The
       bias alone peaked at 65.9 dB on the schematic.
     - PMOS cascode fingers of 24 µm instead of 16 µm, with the cascode bias
       device widened to match, and the triode devices of the bias set to
       the gain's peak (sink Vds 0.31 V, source Vsd 0.27 V at ss, 85 °C):
       66.5 dB there and 67.1 dB at ff, 85 °C, 1.71 V with the drawn stage.

Sampling switches and residue stage
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The six calibrated codes lay on a line 0.4% steeper than ideal at tt,
       and the whole converter missed 3 LSB at tt 85 °C and at ff 85 °C with
       1.71 V and 1.8 V (4.13 LSB worst). The held output was 1.0% above the
       input at tt and 1.66% at ff, 85 °C, 1.71 V.
     - The 20 µm top-plate switches to vcm opened on fast gate edges, the
       PMOS gate leading, and kicked vcm by 21 mV through its 50 Ω. Their
       channel charge split between vcm and the floating top plate in a ratio
       set by the bottom plates' transmission gates, whose resistance follows
       the input level, so 3.2 mV of differential charge was left on the top
       plates at a 0.2988 V input. Calibration normalises the weights to full
       scale and can't see the sampled input's gain.
     - Top-plate switches of 4/4 µm. The settling bench holds the gain to
       0.9992 to 0.9998 at the three corners in the whole sign-off run and
       0.9998 at ff, 85 °C, 1.71 V (row ``hold_gain``), and the converter at
       that crossing is a row of its own.
   * - With the top-plate switches cut, the six codes still lay on a line
       0.55% shallower than ideal at tt (2.87 LSB) and 0.76% at ff, 85 °C,
       1.71 V (3.87 LSB). Calibration measured a radix of 1.918, where the
       stage bench gave 1.925.
     - In the gap the summing nodes float on the OTA's 0.43 pF of input
       gate. The leaving bank's top_sum gates left part of their charge there,
       in a split that follows the output level, and the next bank took it
       into its residue: 0.5% of the residue at ff, 85 °C, 1.71 V, from the
       charge on each bank's top plates after sampling and after amplifying in
       the converter deck. Calibration sees the smaller radix, and normalising
       the weights' sum to full scale then shrinks every code by 1.075 times
       the radix error. Top_sum gates of half the width only cut it to 0.22%.
     - A short across the summing nodes in the gap, from delay2 to delay3 of
       the clock generator (``sum_short``): 0.73 LSB at tt and 0.53 LSB at
       ff, 85 °C, 1.71 V, with a radix of 1.927.
   * - With the short in every gap, the codes lay 0.4% steeper than ideal,
       3.0 LSB at ff, 85 °C, 1.71 V.
     - After a hold the same bank amplifies, and used to take back the share
       of its own top_sum charge left on the summing nodes. The short removed
       that share, which follows the held input. Calibration holds vcm and
       can't see it.
     - The short stays off in the gap after a hold, which the clock generator
       reads from its held top_sum and cs_out controls.
   * - A whole sign-off run read 2.06 µA of power-down current at tt with
       clk running, and the planted bias fault could no longer be told apart.
     - The clock generator's new hold detection gate takes the held
       controls, which float in power-down, and a mid-rail input drew current
       through it.
     - running cuts the gate's pull-down and holds its output high.
   * - With the summing-node short, the offsets that each bank adds to the
       residue reached 15.2 and 15.4 mV at 3σ over 30 samples against the
       15.5 mV rows, where they were 9 mV without it. A 2 µm short gave 15.1
       and 15.3 mV.
     - The short also clears the OTA offset's charge on its input gate, so
       each amplify adds about 1.5 times the OTA offset to its residue.
     - Not fixed. The rows are met, calibration removes these offsets, and
       with the comparator's 7.7 mV at 3σ, added in quadrature, they stay inside the 21 mV
       redundancy. The 4 µm short is kept for its faster equalising at slow.
   * - The stage bench with straight-ramp gate lines showed a hold gain of
       0.99984 where the whole converter had 1.0100.
     - Its 0.4 ns ramps were simultaneous and slower than the clock
       generator's edges, where the PMOS gate leads.
     - The hold gain is judged on the settling bench, which runs the clock
       generator. The stage bench judges settling, radix, DAC step and
       offsets.
   * - The settling measure read 68.7 ns for an exponential that settles to
       0.1% in 72.5 ns, and folded a slow tail into the final value.
     - It took the final value 2 ns before the strobe.
     - The settled value is taken 1 ns before the next rising edge, and the
       band is judged up to the strobe. A test holds that exponential and a
       slow tail to their known answers.
   * - With the settled value at the end of the cycle, every step read 86 to
       108 ns.
     - The comparator's kick at the strobe, 7 mV on a 0.3 V step, counted as
       unsettled.
     - Only the waveform up to the strobe counts. The residue's error against
       its ideal value at the next edge is printed beside it.
   * - Bank A's residue offset read 1.93 times the hold offset, up to 17.5 mV
       at 3σ.
     - The offset taken at sampling is an input-referred offset, which moves
       every decision threshold together.
     - The stage bench prints it as the input offset, held to the 20 mV
       between Vr and full scale. Each bank's own offset is taken where it
       amplifies a residue that it sampled, which needed a fifth cycle for
       bank A.
   * - The stage bench's mismatch rows drove the switches from ideal gate
       lines with 0.4 ns ramps and a 2.3 ns summing-node short, where the
       clock generator's short lasts 1.43 ns at slow and 0.82 ns at ff,
       −40 °C.
     - The stimulus generator wrote the gate lines itself.
     - The stage and wake-up benches instantiate the clock generator and
       drive its controls from plain sources with 0.5 ns edges through
       6.8 kΩ, 1 ns after each clk edge.
   * - With the clock generator in it, a stage bench sample took 173 CPU
       seconds at tt against 51 s with ideal lines, where 30 s was the aim.
     - The clock generator's 414 transistors are 63% of the deck's. The
       Newton iterations stayed near 29,000 a run, and each cost three times
       as much.
     - Not fixed. A 1 ns output step instead of 0.5 ns gives 128 s (117 s a
       sample in the 30-sample run at tt) and moves each settling time by
       less than 0.1 ns. A 2 ns step gave 106 s but read settling 0.3 ns
       short, so it was not taken.
   * - With the clock generator's gate lines, the offsets that banks A and
       B add to the residue read 19.1 and 19.0 mV at 3σ over 30 samples at
       tt (the mean included), against the 15.5 mV rows, which had read
       15.2 and 15.4 mV on other draws.
     - Each millivolt of OTA input offset moves both bank offsets by
       4.1 mV, the whole summing node's capacitance (Cs, Cf and about
       0.6 pF of OTA gate and wiring) over Cf, because the short clears the
       offset's charge in every gap. A 1 mV shift at one sink's gate moves
       them by 4.0 mV and at one source's gate by 6.9 mV. With the kit's
       threshold mismatch the input pair, the sinks and the sources each
       give about 3.2 mV of σ, 16.9 mV at 3σ together, so the rows were met
       before only on a lucky draw.
     - Not fixed. A smaller or larger input pair gives no less, because
       its gate capacitance enters the 4.1. Halving the sinks' and sources'
       share needs twice their length at four times the area (1,200 µm² a
       source), which the OTA's floor plan does not hold, and 8/2 µm sinks
       carry 40% more than the 4/1 µm unit at vbn, which moves the output
       common mode. A short that joined each summing node to its own OTA
       output, and so left the offset on the input gate, would by the same
       charge count take the 4.1 to about 1.9. A trial deck that moved the
       present short onto the outputs broke bank B's radix (1.26), most
       likely because the short starts with the main phase, while the
       sampling bank's bottom plates are still leaving the outputs, so such
       a short needs a later start.

   * - The settling bench's hold gain divided one held level by its input
       (0.2988 V), so 0.3 mV of hold offset read as 0.1% of gain, the whole
       width of row ``hold_gain``.
     - A single input cannot tell offset from gain.
     - The pattern samples and holds −0.2988 V too, and the hold gain is the
       slope between the two held levels (``hold_gain``), with their mean
       printed as ``hold_offset_mv``: 0.9999 and −0.075 mV at tt
       (``signoff sim`` of bench ``settling``).

Comparator and clock generator
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - 9 mV of comparator hysteresis.
     - A NAND SR latch straight on the StrongARM nodes loaded them by the held
       state.
     - One inverter per latch node into a NOR latch.
   * - 117 nA of comparator leakage in reset at fast and 85 °C.
     - Minimum-length pfet_01v8 leaks about 44 nA/µm there.
     - hvt logic PMOS and a 0.3 µm tail: about 1 nA.
   * - latch_b sat at 1.27 V and drew 100 µA, and lines closed and reopened.
     - The latch pass devices had gate and source swapped.
     - Terminal order corrected.
   * - A gap of only 1.3 ns at tt.
     - Eleven delay stages of 0.5 µm were too fast.
     - Twelve stages of 0.8 µm.
   * - Late controls were lost at slow.
     - A slow latch_b closed the keeper loop while the pass gate still drove
       the held node.
     - 2 µm drivers on both latch-enable lines.
   * - A release from power-down while clk was high closed stale controls, and
       strobe and cm2 pulsed.
     - Nothing held the phases until a complete gap had passed.
     - A guard latch, cleared by pd and set at the end of the first gap.
   * - pd rising in a gap cut a 1.5 ns cm1 pulse.
     - cm1 was not gated by the guard.
     - cm1 gated by the guard.
   * - NAME_b edges of 0.54 ns at slow.
     - Undersized NAND and driver.
     - Larger NAND and driver devices.
   * - Comparator offset σ of 3.0 mV against the 3 mV target.
     - 16 µm input pair.
     - 20 µm input pair: 2.72 mV.

   * - A converter run still took 14 to 16 minutes of CPU time.
     - The twelve-stage delay line rippled at both clock edges one stage
       after another, and its phase buffers added three more events per
       phase: 267 time points a cycle.
     - A four-stage ramp chain, with a slow ramp on the rising edge, a fast
       falling edge and one gate per phase: 166 points a cycle and 232
       instead of 252 MOSFETs.
   * - At ff, −40 °C and 1.89 V the latches closed 3.33 ns after the clk
       pin, so controls at the 3.9 ns budget left 175 stale lines, and the
       whole converter with its logic at the budget calibrated to an error of
       468 LSB.
     - Each ramp of the delay chain is limited by a long NMOS with its gate on
       vdda, which is fastest cold and at the top of the supply, and no
       signed-off corner pairs ff with −40 °C.
     - delay3 lengthened from 3 to 8 µm: the latches close 4.82 ns after
       the clk pin there. Rows of the timing bench hold that point.
   * - The summing-node short left 11 to 20% of the summing nodes' difference
       at the end of its pulse at slow and at ff, −40 °C, 1.89 V.
     - Its pulse, from delay2 to delay3, lasted 1.43 ns at slow, about two of
       the 4 µm short's time constants on the summing nodes there, and
       0.82 ns at ff, −40 °C.
     - The 8 µm delay3 lengthens the pulse to 4.2 ns at slow, which
       leaves 0.20% (row ``short_equalised``). A 7 µm delay3 left 1.08% in a
       first form of that deck.
   * - The timing bench read only the NAME line of each pair, and at vddd/2,
       so a late PMOS line, or a device that conducts well before mid-rail,
       could move out of order unseen.
     - The bench took the gate lines for logic signals.
     - Both lines of every pair are read where the device they drive starts
       to conduct, at thresholds that a DC deck finds at the bench's corner.
   * - A copy of the clock generator in the switches testbench, to pulse the
       summing-node short, took that deck from 8 to 79 s of CPU time, with
       the copy's supply at 0 V as well.
     - Every point of the deck's eight DC sweeps solved the clock generator's
       254 MOSFETs too.
     - The short's pulse runs in a small deck of the timing bench, which
       already needs the clock generator: 6 s.
   * - The timing deck took 3.3 to 3.8 minutes of CPU time at each corner.
       With reltol 3e-4 and steps of up to 20 ns, as in the converter run, it
       took 2.3 minutes, but the latches read 0.22 ns earlier at tt (0.05 ns
       with reltol 3e-4 and 5 ns steps).
     - More than half of its 300 time points a cycle fall within 6 ns of the
       rising edge, where the ramps and the phases follow one another, and
       the looser step control strides across the ramps' thresholds.
     - The deck keeps reltol 1e-4 and 5 ns steps and checks edges 4 to 23
       instead of 4 to 29: 2.2 to 3.0 minutes at the corners on a shared
       machine. The 1 minute aimed at is not reached.

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The offset conversion ran twice, and the scaling overlapped the second.
     - Starting from idle, the sequencer read the calibration state while the
       previous conversion's result was still waiting to be applied.
     - While a result is pending, the sequencer uses the predicted next state.
   * - A fault that accumulated conversions spoiled by pd passed the test at
       cal_avg = 3.
     - One wrong D(14) averages below one register step.
     - A cal_avg = 0 case with pd just before the last strobe.

Real-number model
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A model testbench run with an unknown case name went on into the first
       case and exited with status 0.
     - Icarus 13 compiles a ``case`` statement on a string into a comparison
       that fails at run time with ``VVP ERROR: %cmp/u operand width
       mismatch``, which does not stop the run.
     - The case is chosen with an if chain, and the bench's summary treats any
       ``VVP ERROR`` line as a crash.
   * - vvp crashed at start-up (status 139) before any case ran.
     - The sweep task filled a queue of reals and walked it with ``foreach``,
       ``continue`` and ``size()``.
     - A fixed-size array and a counted loop.

Converter testbench
-------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A 1 µs stretch of the whole converter took 57 s of CPU time, which put
       the converter run near an hour.
     - ngspice lowers the truncation tolerance trtol from 7 to 1 when XSPICE
       parts are present.
     - ``set xtrtol=7`` restores the standard tolerance: 19 s for the same
       stretch.
   * - With the finished blocks the converter run still needed about 45
       minutes of CPU time.
     - About 640 MOSFETs, half of them in the clock generator, and about 400
       time points per cycle around the clock edges.
     - Dynamic gap latches (8 instead of 14 MOSFETs a control), the logic's
       outputs as 2 kΩ drives in place of 19 buffer cells, KLU, a 5 ns output
       step and reltol 3e-4: 16.8 minutes at slow.
   * - The logic skipped a configuration now and then, and the whole sequence
       ran one cycle ahead.
     - The adc_bridge at the logic's clock input had thresholds of 0.45 and
       0.55 vddd. A time point between them reads as X, and 0 to X followed by
       X to 1 are two rising edges for the logic.
     - Equal thresholds at vddd/2 on every input bridge.
   * - With reltol relaxed to 1e-3 to save CPU time, the third amplify of a
       calibration conversion moved by 12 mV.
     - Newton and truncation tolerances of 1 mV on 0.9 V nodes.
     - The converter run keeps reltol at 3e-4 (0.8 mV at the third amplify
       against 1e-4) and uses KLU. Whole converter runs at tt with 3e-4 and
       1e-4 gave the same ten codes, in 21.5 and 30.8 minutes of CPU time.
   * - A converter run took 14 to 16 minutes of CPU time against the third
       of the first landing's 24 that was aimed at, and a whole sign-off run
       about 190 minutes against 120.
     - About 166 accepted time points a cycle, 145 of them in the 11 ns
       around the two clock edges, where the clock generator's chain of
       events, the switches and the comparator follow one another, at about
       1,000 Newton iterations a cycle. Three quarters of each iteration is
       transistor evaluation. The logic and its bridges take under 0.3%, and
       the 349 parasitic capacitors of the drawn stage nothing measurable.
     - Three attempts, side by side on one machine. The ramp-chain clock
       generator, a 20 ns maximum step and xtrtol 10 gave 0.58 to 0.66 of
       the landed run. Options (bypass, xtrtol 14 and 20, chgtol, reltol
       5e-4 and 1e-3 with a tighter xtrtol, xmu, itl4, oldlimit) changed the
       iterations by 2.5% at most or moved the third amplify by up to 5 mV.
       The drawn stage's fingers merged into one device each, which the
       extraction writes as 127 transistors for 36, gave 24 to 26% less with
       identical codes and weights, but needs the project's own extracted
       netlist and a mismatch check, and still lands near 10.5 minutes. The
       run stays open in the pending list.
   * - The converter run simulated the drawn stage's 36 fingered devices as
       127 transistors.
     - Magic's extraction writes every finger as a device of its own.
     - ``make extraction`` merges each device's fingers into one device with
       their whole width, their count as nf and their junctions added per
       net, and fails on a finger that matches no schematic device or more
       than one, so each device keeps one mismatch draw as in the schematic.
       Named as the stage's ``extracted`` netlist and run side by side at tt,
       each run in its own folder, the converter deck took 18.3 CPU minutes
       against 23.2 for commit 4716431 (0.79, with calibration 15 cycles
       longer), with the same weights and the same six codes (0.733 LSB).
       The 0.6 aimed at is not reached, and the next case keeps it out of
       the configuration.
   * - With the merged extraction, the stage bench's offsets over 30 samples
       at tt rose to 21.2 mV (bank A) and 21.7 mV (bank B) at 3σ against the
       15.5 mV rows, and the input offset to 10.9 mV. Magic's netlist, run
       beside it, gave 15.2, 15.4 and 7.8 mV. Another draw of samples
       (``--seed 2``) on the merged netlist gave 20.0, 19.3 and 10.4 mV.
     - Not found. The merged devices draw the same mismatch σ as their
       fingers together, and the settling ranged alike (25.8 to 50.2 ns
       against 26.0 to 50.2 ns). ngspice picks a model bin by a device's whole width
       unless ``wnflag`` is set (one nfet_01v8 of twelve 4 µm fingers
       carries 4% more current at tt than the same fingers as separate
       devices), but the same 30 samples with ``wnflag=1`` in the options
       gave the same offsets to every digit.
     - None yet. The configuration names no extracted netlist, so the
       benches simulate Magic's. CI still builds and checks the merged one.
   * - The comparator bench's strobe came from the fourth delay stage through
       a NAND gate and two buffers.
     - The bench copies the clock generator's strobe path, and the copy was
       not updated when the ramp chain replaced the delay line.
     - The bench takes the clock gate, the first two ramp stages and the
       strobe NOR gate at the clock generator's sizes.
   * - The settling and power-down benches ran at trtol 1 without saying so.
     - ngspice lowers trtol when XSPICE parts are present, as in the
       converter run.
     - Both set ``xtrtol=7``, which also cut their CPU time, with the same
       figures.
   * - The converter stimulus held pd for 1.95 µs instead of 2 µs.
     - ``int(2e-6 / period)`` truncated 11.9999 to 11 cycles.
     - The release is the first rising edge at least 2 µs after pd rises; a
       test of the schedule checks the length.

Residue stage layout
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Each top plate carried 40.6 fF to its surroundings in the extraction.
     - 1 µm top-plate buses at 0.3 µm from their grounded shields.
     - 0.6 µm buses at 0.6 µm from the shields: 36.6 fF.
   * - Magic's latch-up check flagged the tall OTA rows.
     - Diffusion in the middle of the rows lay more than 15 µm from a tap.
     - A tap strip beside each tall row.
   * - The bottom-plate tabs broke the kit's MIM rules at the first pitch.
     - A tab between two units came within 1.34 µm of the neighbour's capm,
       and its via2 within 0.14 µm of its own.
     - The array's pitch is set by those two rules alone.

Model parameter runs and spectrum testbench
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The comparator deck stopped on an unknown subcircuit.
     - The comparator bench drives its power-down request from
       sky130_fd_sc_hd__buf_2, and the spectrum bench listed no standard
       cell.
     - The spectrum bench lists buf_1, and the parameter deck drives the
       request from buf_1, which the converter bench lists too. The request
       stays low through both ramps.
   * - Every ``.noise`` run aborted with no integrated noise.
     - The input source had no AC value, which ngspice requires of the
       noise input source.
     - ``ac 1`` on the input source.
   * - The OTA gain and noise decks could not find the CMFB node on the
       drawn stage.
     - The extraction flattens the OTA into the stage, so ``xstage.xota.cmfb``
       becomes ``xstage.xota_cmfb``.
     - The decks take the node name from the run's netlist.
   * - The model's first amplify counted the hold gain twice, so bank A's
       residue slope was about 0.08% low against the transistors'.
     - The stage fit takes bank A's radix as the first residue's slope over
       the sampled input, which already carries the hold gain, and the model
       amplifies the held value.
     - The parameter runs divide bank A's fitted slope by the hold gain before
       solving for the open-loop radix. The round-trip test of ``open_loop``
       uses a hold gain other than one, so it fails on the old form.
   * - The noise estimate at fast is 311 µV rms, above the architecture's
       250 µV budget at fast and 85 °C.
     - Most of it is the OTA's noise on the residue that the next bank samples
       (469 µV there, 0.37 of its power at the input). The sampled kT/C is
       125 µV.
     - None. SNDR on the model still meets its row at fast by 2.3 dB (58.33 dB
       in the whole run), and no row of the specification reads the noise.

   * - The spectrum record ran at exactly full scale, so about 1.4% of its
       samples clipped at code 1023.
     - The converter's offset and gain error move the sine's peaks past the
       end codes.
     - The records run at −0.5 dBFS (1.133 Vpp), and the bench prints the
       recorded level as ``signal_dbfs``: −0.51 dBFS and 58.31 dB of SNDR at
       tt (``signoff sim`` of bench ``spectrum``).

Routed logic
------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - After clock tree synthesis the controls missed the 3.9 ns budget by
       1.40 ns at ss_n40C_1v60.
     - The SDC gave every input, clk too, a buf_1 driving cell. Its 1.41 ns
       into the clock root counted against a budget that starts at the clk
       pin.
     - clk has only its 1 ns edge (set_input_transition) and no driving cell.
       The same tree then left 0.41 ns of slack before any repair.
   * - The output drive check found no hd buffer as strong as the
       co-simulated control drive at the slow Liberty corner.
     - The co-simulation's 2 kΩ with 0.5 ns edges has a delay slope of about
       1.4 ns/pF. sky130_fd_sc_hd__buf_1 has 18.4 ns/pF at ss_n40C_1v60 and
       buf_16 1.56 ns/pF.
     - The co-simulation drives each control through a resistor that the
       flow's buf_4 port buffers beat, and the flow bench fails unless every
       output port's driver beats it (see the next case for its value per
       process).
   * - The whole converter at fast calibrated W(5) to W(8) up to 16% wrong and
       missed the 3 LSB row by 2.1 LSB (5.13 LSB, model 6 LSB apart), once its
       logic ran at the 3.9 ns budget with every control driven through
       6.8 kΩ.
     - 6.8 kΩ matched buf_4 at the slow Liberty corner, and at ff it is about
       three times weaker than the routed buffers. The slow edges at the latch
       inputs, with the latest control 0.3 ns from the latch closing, left
       some controls unlatched in calibration conversions, which the timing
       bench's pattern does not contain. The same run with 2 kΩ, or with the
       delay 0.4 ns shorter, calibrated normally (0.73 LSB).
     - The output drive is set per process to a resistor that buf_4 beats at
       that process's weakest Liberty corner: 6.8 kΩ at ss, 3 kΩ at tt and
       2.7 kΩ at ff. The flow bench checks all three.
   * - The first whole flow bench run routed the logic and then failed
       without figures.
     - check_antennas writes only violations to its report file, so a clean
       route leaves it empty, and the reader looked for the summary there.
     - The reader takes the last summary from the route log and fails when
       the report file disagrees with it.
   * - A flow run took 39 to 49 CPU minutes. Detailed routing began with
       1,865 violations (962 of them met1 shorts) and each of its first
       passes took 5 to 7 CPU minutes, and pin access took about 6 CPU
       minutes in each of global and detailed routing.
     - The global router put about half of the wire on met1 (59 of 122 mm in
       a trial with padded cells), where the cells' pins and power rails
       crowd it.
     - The global router keeps 20% of met1's capacity (``flow/fastroute.tcl``)
       and every cell is padded by one site each side: the first pass left
       941 violations (129 met1 shorts), met1 carried 28% of the wire and
       pin access took about 3 CPU minutes each time.
   * - With those changes, routing stopped at 4 met3 spacing violations from
       the fifth pass on.
     - Two code pins on the right edge sat beside a VDD via stack, which no
       routing pass can move.
     - Pins go on the top and bottom edges only (``PLACE_PINS_ARGS``).
   * - With every change above and the smaller scaling logic, a flow run
       still took 25.3 CPU minutes, against the 12 aimed at.
     - Pin access runs in both global and detailed routing, about 4 CPU
       minutes each time, and each of the first three routing passes takes
       2 to 4 CPU minutes on this design.
     - Not fixed yet.
