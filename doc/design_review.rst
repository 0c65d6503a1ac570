Design review
=============

The plan of neeradix was reviewed before any circuit was designed, from the
specification and the plan alone, by working concrete cases through it. Every
finding below comes with the case that fails, and the fix is in the design. A
second reading of the plan added the cases N1 to N5. The last column names the
test or run that covers the finding, or says that it is still open and why.
Open items also stand in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R1
     - With pd high the bias mirror's diode still sinks the bench's 10 µA, five
       times the 2 µA power-down limit at fast and 85 °C.
     - A series switch opens the ibias path in power-down, and every bias line
       goes to its rail. The bench feeds ibias from a PMOS mirror with real
       compliance, and the figure sums vdda, vrefp, vrefn, vcm and ibias.
     - Bench powerdown (``ipd_ua`` and each pin's current). The planted fault
       ``bias_switch_removed`` removes the switch and must fail the row.
   * - R2
     - The CMFB capacitors lose their charge during a long power-down, and
       charge-sharing refresh leaves 66 mV of error at the first amplify, so
       the first conversion after wake-up misses 1 LSB.
     - The CMFB capacitors are held across vcm and the CMFB bias in power-down
       and for two cycles after release.
     - Bench converter (``wake_us``). Bench wake wakes the stage with the
       CMFB capacitors started at 0 V, at vdda and across the rails, and
       holds its first conversion to 1 LSB of the next at every corner (row
       ``wake_cmfb_start``): 0.018 LSB at worst in the sign-off run and
       0.026 LSB at the crossings.
   * - R3
     - At ss, −40 °C and 1.71 V a standard nfet passing 0.9 V is almost off,
       so the mid-rail switches and the input pair lose their headroom.
     - nfet_01v8_lvt and pfet_01v8_lvt in every gate that passes 0.6 to
       1.2 V, and an lvt input pair.
     - Bench switches sweeps every switch of the sampling network from 0.55
       to 1.25 V at every corner and holds its time constant on what it
       drives to the settling budget: 2 ns in the residue's path, 5 ns at vcm
       (rows ``switch_loop_tau`` and ``switch_vcm_tau``): 0.65 and 2.68 ns
       at slow, and 0.75 ns at ss, −40 °C, 1.89 V.
   * - R4
     - With no rst_n at the chip instantiation the logic stayed unknown, and
       with pd low from time zero calibration never started. Unnormalised
       reset weights turned 0.07 V into a clipped code.
     - Calibration starts whenever pd is low and the weights are not
       calibrated, and the reset weights are stored normalised. The model's
       own power-on reset comes with the model.
     - Bench logic (rows ``logic_bench`` and ``logic_reset``): the model
       with exactly its six ports powers on with pd low from time zero and
       with pd high, calibrates and converts, and the Icarus reset test counts
       unknown outputs after power-on and after an rst_n pulse of the bare
       logic.
   * - R5
     - Zero-delay logic changes the decision line while bank B's Cs switch is
       still closed, a kick of up to 0.56 V that depends on two decisions.
     - The clock generator latches every control inside the non-overlap gap,
       and each bank has its own decision latch.
     - Bench timing at tt (``early_moves``), with logic delays of zero and of
       half the gap. The slow and fast corners with the routed logic's delay
       wait for the flow.
   * - R6
     - In the hold cycle the feedback factor is 0.87 against 0.45 in amplify,
       and with bank B cleared the load falls, so an amplify loop with 60° has
       about 24° in hold.
     - Bank B samples the output during the hold, and the loop rows take both
       configurations.
     - Bench loop (``phase_margin_deg``, ``cm_phase_margin_deg``), hold and
       amplify, at every corner.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R7
     - The OTA's offset shifts the decision threshold about 2.3 times, so 5 mV
       of comparator offset and 2 mV of OTA offset leave 3.15σ of the
       ±21.6 mV redundancy.
     - Comparator offset σ target 3 mV, OTA offset σ 1.5 mV.
     - Bench comparator (30 samples). Bench stage (30 samples) holds each
       bank's own offset to 15.5 mV at 3σ, which with the comparator's 5 mV
       σ limit keeps the decision inside 21.6 mV (rows ``threshold_shift_a``
       and ``threshold_shift_b``).
   * - R8
     - Quantisation after 11 decisions reaches 0.87 LSB, not 0.5 LSB.
     - Budgets restated: calibrated error about 2 LSB.
     - Analysis only.
   * - R9
     - Finite OTA gain enters twice (hold and normalisation), 0.83 LSB at
       66 dB.
     - OTA gain at least 66 dB at every corner, 60 dB floor.
     - Bench loop, at both ends of the output swing in hold and amplify, at
       every corner (row ``ota_gain``, 66 dB).
   * - R10
     - At fast with cap low the noise reaches 222 to 253 µV against a 200 µV
       budget.
     - Cu about 21 fF (3.1 × 3.1 µm), noise budget 250 µV.
     - The ``.noise`` estimate is not run yet.
   * - R11
     - A weight measured on the wrong bank, or from a stale sample, leaves the
       range and misses the bank mismatch.
     - Each weight is measured from a fresh vcm sample on the bank that applies
       that decision in a normal conversion.
     - The logic test calibrates a stage with unequal banks.
   * - R12
     - The analog blocks stopped two cycles before the logic knew of pd.
     - The analog blocks follow the logic's pd output (see N4).
     - Bench powerdown; the logic test.
   * - R13
     - An interrupted calibration restarted from the top.
     - Calibration resumes where it stopped (see N3).
     - The logic test.
   * - R14
     - The converter run was about 20 minutes, and CI about 50 minutes.
     - Weights 9 to 14 stay nominal, 2 µs of power-down, no fault on the
       converter.
     - The CPU time of the converter run at slow is given in the README.
   * - R15
     - Settling left 6 ns of margin at τ = 8 ns.
     - Loop τ at most 7 ns.
     - Bench settling.
   * - R16
     - Wake-up has one cycle of margin at the worst release phase.
     - The converter bench releases pd just after a rising edge of clk.
     - Bench converter (``wake_us``).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - N1
     - With Vr equal to full scale, a 3σ OTA offset of 4.5 mV shifts the
       convertible range by about 10 mV, so inputs near +0.6 V stop rising and
       a full-scale sine clips.
     - References of 1.21 and 0.59 V give Vr = 0.62 V, and the weights are
       normalised to 529.07 LSB, which keeps the LSB.
     - Bench logic converts ±0.598 V on the model with an OTA offset of
       ±7.8 mV (the stage's 3σ) and no clipped residue. Bench stage holds the
       input-referred offset to 20 mV at 3σ (row ``input_offset``). Bench
       spectrum converts a 1.2 Vpp sine near Nyquist on the model at every
       corner (row ``sndr``).
   * - N2
     - Routed logic whose controls arrive after the gap latch closes makes
       every conversion wrong while the flow's slack against the 167 ns period
       stays large.
     - The latch closes late in the gap, and the logic's controls must arrive
       before it at each corner.
     - The flow's constraints hold every control to 3.9 ns from the clk pin
       with the clock tree propagated, and bench flow reads that slack (row
       ``logic_setup_slack``). Bench timing runs at every corner with the
       controls arriving at the budget, and the converter bench runs its
       logic at the budget at slow and fast.
   * - N3
     - With cal_avg = 3 and 250 µs packets, a weight measurement that restarts
       in every packet never finishes.
     - The accumulators, repetition count and forced sign survive power-down,
       and only the interrupted conversion repeats.
     - The logic test interrupts a calibration with windows shorter than one
       weight's measurement.
   * - N4
     - A receiver that raises pd and stops clk in the same cycle leaves the
       synchronised pd low, so the bias and OTA keep drawing current.
     - The analog power-down is pd or its synchronised copy, so assertion
       needs no clock and release stays synchronised.
     - Bench powerdown, second run with clk stopped; the logic test.
   * - N5
     - The first amplify cycle has an easier load than cycle 3, where the load
       bank's Cs still holds D(1)·Vr and needs 52% more charge.
     - The settling bench runs into cycle 3 with r(1) near zero and
       D(2) = D(1), and reports every measured cycle.
     - Bench settling.

Review of the first landing
---------------------------

The first landing calibrated and converted on transistors at tt, slow and
fast. Its netlists and benches were read and its whole sign-off run was
repeated on a clean clone, which gave the cases L1 to L9.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A whole sign-off run took 46 minutes on 8 cores, and each converter
       run 29 to 31 minutes of CPU time (24 on the machine where the fixes
       were compared), about 180 CPU minutes for the converter alone.
     - Serious
     - The clock generator is a four-stage ramp chain, and the converter run
       takes a 20 ns maximum step with xtrtol 10: 0.58 to 0.66 of the landed
       run's CPU time, side by side. The other benches take 0.55 of theirs
       (a coarse then fine comparator ramp, shorter stage, settling and
       timing runs, KLU, only the probes saved), with the same figures. The
       converter run stays above the third that was aimed at.
     - CI prints each configuration's CPU time and the total. Open item
       ``cpu_budget`` in the pending list.
   * - L2, L8, L9
     - The six codes lay on a line 0.4% steeper than ideal at tt, and the
       converter missed 3 LSB at tt 85 °C and at ff 85 °C with 1.71 V
       (4.13 LSB) and 1.8 V. The held output was 1.0% above the input at tt
       and 1.66% at ff, 85 °C, 1.71 V, and bank B's sampling of the output
       showed the same excess.
     - Serious
     - The top-plate switches to vcm, whose channel charge split between vcm
       and the top plate by a ratio that followed the input level, are cut
       from 20/20 µm to 4/4 µm. That left a line 0.55% shallower than ideal,
       from top_sum charge carried on the floating summing nodes from one
       bank to the next, so the summing nodes are shorted in the gap at
       every change of bank.
     - Row ``hold_gain`` on bench settling (0.999 to 1.001 at every corner,
       with the clock generator's real edges), and row
       ``calibrated_error_fast_low_supply`` (the converter at ff, 85 °C,
       1.71 V).
   * - L3
     - PMOS sources of 122 µA against a 120 µA tail left about 2 µA in one
       cascode when the pair was fully steered, and with mismatch the tail
       exceeded the source in many parts. Mirrors ratioed fingers of unequal
       width.
     - Serious
     - Sources of 150 µA against the 120 µA tail, and every ratioed mirror
       built of identical unit fingers (4/1 µm NMOS at 10 µA, 30/1 µm PMOS at
       15 µA). A fully steered pair leaves 24 to 29 µA in the starved cascode
       at the corners and at least 20 µA over 30 mismatch samples at slow.
     - Row ``settling_mismatch`` on bench stage (30 samples, every sample
       within 70 ns).
   * - L4
     - The OTA's gain was printed but no row read it, so the R9 floor could
       not fail.
     - Minor
     - The loop bench takes the gain at 0.9 ± 0.33 V per side in hold and
       amplify.
     - Row ``ota_gain`` (66 dB) at every corner.
   * - L5
     - The settling measure took its final value 2 ns before the strobe, so
       an exponential with τ = 10.5 ns read 68.7 ns against 72.5 ns, and a
       slow tail was folded into the final value.
     - Serious
     - The settled value is taken 1 ns before the next rising edge, the band
       is judged up to the strobe, and the residue's error against its ideal
       value at the next edge is printed beside it.
     - Tests of ``cycle_settling``: the 10.5 ns exponential, a slow tail, the
       comparator's kick after the strobe, a residue unsettled at the strobe.
   * - L6
     - The switch order was judged at tt only, with the logic's controls
       arriving at once.
     - Serious
     - The timing bench runs at every corner, with the controls at no delay
       and again 3.9 ns after the clk pin, the budget that the routed logic
       is held to (Blocks and their ports, section Switch controls). It
       prints the latch closing time and the latest control arrival.
     - Rows ``switch_order`` and ``budget_latched`` on bench timing at tt,
       slow and fast.
   * - L7
     - The vrefp DAC switch, a standard pfet with its body at vdda, was said
       to have 0.5 V of drive.
     - Minor
     - The comment gives the measured resistance, 1.1 kΩ at tt and 2.3 kΩ at
       ss, −40 °C and 1.89 V, which keeps τ on Cs under 1 ns.
     - Bench switches (``dac_vrefp_kohm``) at every corner and at the
       crossings, under row ``switch_loop_tau``.

Review of the corners, layout and model landings
------------------------------------------------

The whole sign-off run of the landed layout and model work was repeated on a
clean clone, and single benches were run at points inside the specification's
ranges that no signed-off corner covers (ff at −40 °C, ss at 85 °C). That gave
the cases M1 to M12. M9 and M11 belong to the next drawn blocks and are still
open.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ff, −40 °C, 1.89 V the latches closed 3.33 ns after the clk pin,
       inside the logic's 3.9 ns budget: 175 stale lines, and the whole
       converter with its logic at the budget calibrated to 468 LSB of
       error.
     - Serious
     - delay3 of the clock generator is 8 µm long instead of 3 µm, so one
       budget holds at every point of the ranges (Blocks and their ports,
       section Switch controls). The latches now close 4.82 ns after the clk
       pin there, and the converter at that point calibrates to 0.667 LSB.
     - Rows ``switch_order_fast_cold``, ``budget_latched_fast_cold`` and
       ``short_clear_fast_cold`` on bench timing at ff, −40 °C, 1.89 V. The
       crossing corners fast_cold and slow_hot.
   * - M2
     - At ss, 85 °C, 1.71 V the OTA's gain at the swing ends was 65.6 dB with
       the drawn stage, against row ``ota_gain``'s 66 dB.
     - Serious
     - PMOS cascode fingers of 24 µm and the bias's triode devices set to the
       gain's peak (Blocks and their ports, section OTA bias): 66.5 dB there.
     - Bench loop at every crossing corner, including slow_hot.
   * - M3
     - Each bank added 15.2 and 15.4 mV of offset to the residue at 3σ
       against the 15.5 mV rows, where the aim was 12 mV.
     - Serious
     - Not fixed. With the clock generator's gate lines (M7) the stage bench
       reads more, because the short clears the OTA offset's charge in
       every gap (Design failures, Sampling switches and residue stage).
     - Rows ``threshold_shift_a`` and ``threshold_shift_b`` (30 samples),
       listed in ``signoff/pending``.
   * - M4
     - A whole sign-off run took about 240 CPU minutes, which a 2-core CI
       machine can't finish in 120 minutes.
     - Serious
     - A smaller logic that routes in 25 CPU minutes instead of 39, a
       shorter timing deck, and a CPU table per bench in CI. The whole run
       is not yet within 150 CPU minutes.
     - The CPU table that ``.ci/run`` prints, and ``cpu_budget`` in
       ``signoff/pending``.
   * - M5
     - The 4 µm summing-node short left 11 to 20% of the summing nodes'
       difference at the end of its 1.43 ns pulse at slow (0.82 ns at ff,
       −40 °C).
     - Minor
     - The 8 µm delay3 lengthens the pulse to 4.2 ns at slow and 2.4 ns at
       ff, −40 °C, 1.89 V, which leaves 0.20% at most.
     - Rows ``short_equalised`` and ``short_equalised_fast_cold`` on bench
       timing (at most 1% left). Bench switches prints the short's
       resistance.
   * - M6
     - hold_gain divided one held level by its input, so 0.3 mV of offset
       read as 0.1% of gain.
     - Minor
     - The settling bench holds ±0.2988 V and takes the slope.
     - Row ``hold_gain``, and the tests of ``hold_slope`` (a known gain with
       offset, swapped polarities, no input span).
   * - M7
     - The stage bench's mismatch rows drove ideal gate lines with 0.4 ns
       ramps and a 2.3 ns short.
     - Minor
     - The stage and wake-up benches drive the clock generator's control
       inputs, so every gate line, the short, the strobe and the CMFB phases
       have its edges and widths at the bench's corner.
     - Rows ``input_offset``, ``threshold_shift_a``, ``threshold_shift_b``
       and ``settling_mismatch`` on bench stage.
   * - M8
     - The timing bench read only the NAME lines, at vddd/2.
     - Minor
     - Both lines of every pair are read where the device each drives starts
       to conduct, at thresholds found by a DC deck at the bench's corner.
     - Rows ``switch_order``, ``budget_latched`` and ``short_clear`` and
       their fast-cold rows. Tests of the threshold reading in
       ``tests/test_timing.py`` and ``tests/test_measure.py``.
   * - M9
     - The model takes the switch's third-order term from DC levels and the
       OTA gain as one constant, and types the swing.
     - Minor
     - Open. It goes with the next drawn blocks, whose extracted switches
       give the term from a sine.
     - None yet.
   * - M10
     - The wake bench's initial states used the extraction's flattened names,
       so it could not run on the schematic.
     - Minor
     - The initial states use the schematic's names, which signoff maps to
       the extraction's.
     - Row ``wake_cmfb_start`` on the extraction, and the same bench with
       ``--schematic`` (0.0017 LSB at tt).
   * - M11
     - The drawn stage's two sides differ in strap path, riser placement,
       source centroids, cascode order and capacitor second moments.
     - Minor
     - Open. It goes with the next drawn blocks.
     - None yet.
   * - M12
     - The spectrum record ran at full scale, so about 1.4% of its samples
       clipped.
     - Minor
     - The records run at −0.5 dBFS, and the bench prints the recorded level.
     - Row ``sndr`` and stretch row ``sfdr`` on bench spectrum, which prints
       ``signal_dbfs``, and the tests of ``level_dbfs``.
