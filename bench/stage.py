"""Residue stage figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stage_pattern as pattern  # noqa: E402

# Cycles of each conversion: sample, hold, bank A, bank B and bank A amplify.
# The last conversion stops after bank B.
STARTS = [pattern.IDLE_CYCLES + pattern.CONVERSION_CYCLES * index for index in range(len(pattern.CONVERSIONS))]
HOLDS = [start + 1 for start in STARTS]
AMPLIFY_A = [start + 2 for start in STARTS]
AMPLIFY_B = [start + 3 for start in STARTS]
AMPLIFY_LAST = [start + 4 for start in STARTS[:-1]]

# Settling is judged on the steps above 0.1 V: both banks' first amplify
# from zero, and the whole 0.2988 V conversion.
SETTLED_CYCLES = [AMPLIFY_A[0], AMPLIFY_A[1], HOLDS[2], AMPLIFY_A[2], AMPLIFY_B[2]]

# Take the settled value 1 ns before the next edge, the strobe error at the
# falling edge.
SETTLED_MARGIN = 1e-9


def settled_at(cycle):
    return pattern.edge(cycle + 1) - SETTLED_MARGIN


def stage_figures(settled, hold_input=pattern.HOLD_INPUT):
    """Hold gain, radix, DAC step and offsets of the stage, in volts.

    `settled` maps each hold and amplify cycle to its settled residue. The
    hold gives h = g x + e, where e is the converter's input-referred offset.
    Bank A amplifies G (x + e) - D dac from the sampled input x, and then
    each bank amplifies the residue u that the other left, which it sampled,
    r = G u - D dac + a (or b). The offsets a and b, which each bank adds on
    its own, shift the next decision against the residue; e shifts every
    decision together.
    """
    try:
        hold = [settled[cycle] for cycle in HOLDS]
        first = [settled[cycle] for cycle in AMPLIFY_A]
        second = [settled[cycle] for cycle in AMPLIFY_B]
        third = [settled[cycle] for cycle in AMPLIFY_LAST]
    except KeyError as missing:
        raise measure.MeasureError(f"no settled residue for cycle {missing}")
    if [conversion[1:] for conversion in pattern.CONVERSIONS] != [(+1, -1, -1), (-1, +1, +1), (+1, +1, -1)]:
        raise measure.MeasureError("the stimulus's decisions are not the ones these fits assume")

    # Hold
    input_offset = (hold[0] + hold[1]) / 2
    figures = {"hold_gain": (hold[2] - input_offset) / hold_input, "input_offset": input_offset}

    # Bank A from zero input with both decisions, then the large input
    radix_a = (first[2] - first[0]) / hold_input
    figures["radix_a"] = radix_a
    figures["dac_a"] = (first[1] - first[0]) / 2

    # Bank A again, from bank B's residues of opposite sign, so that an error
    # of its radix cancels in the offset
    low = third[0] - radix_a * second[0]
    high = third[1] - radix_a * second[1]
    figures["threshold_a"] = (low + high) / 2

    # Bank B from the two residues amplified with D = +1, then D = -1
    if first[1] == first[2]:
        raise measure.MeasureError("bank B saw the same residue twice, so its radix is undefined")
    radix_b = (second[1] - second[2]) / (first[1] - first[2])
    low = second[0] - radix_b * first[0]
    high = second[1] - radix_b * first[1]
    figures["radix_b"] = radix_b
    figures["dac_b"] = (low - high) / 2
    figures["threshold_b"] = (low + high) / 2
    return figures


def measurements(path):
    """Settling of each large step and the stage figures from a residue file.

    Returns ([(cycle, seconds, step, strobe error)], figures).
    """
    rows = measure.read_table(path, 2)
    times = [row[0] for row in rows]
    residue = [row[1] for row in rows]

    # Settling of each large step
    settling = []
    for cycle in SETTLED_CYCLES:
        start = pattern.edge(cycle)
        strobe = start + pattern.PERIOD / 2
        seconds, step, error = measure.cycle_settling(times, residue, start, strobe, settled_at(cycle), 1e-3)
        settling.append((cycle, seconds, step, error))

    # Stage figures
    settled = {cycle: measure.interpolate(times, residue, settled_at(cycle)) for cycle in HOLDS + AMPLIFY_A + AMPLIFY_B + AMPLIFY_LAST}
    return settling, stage_figures(settled)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settling, figures = measurements(os.path.join(folder, "stage.txt"))
        for cycle, seconds, step, error in settling:
            print(f"cycle {cycle}: step {step * 1e3:.1f} mV")
            print(f"settle_ns = {seconds * 1e9:.3f}")
            print(f"strobe_error_pct = {error * 100:.4f}")
        print(f"hold_gain = {figures['hold_gain']:.5f}")
        print(f"radix_a = {figures['radix_a']:.5f}")
        print(f"radix_b = {figures['radix_b']:.5f}")
        print(f"dac_a_mv = {figures['dac_a'] * 1e3:.3f}")
        print(f"dac_b_mv = {figures['dac_b'] * 1e3:.3f}")
        print(f"input_offset_mv = {figures['input_offset'] * 1e3:.4f}")
        print(f"threshold_a_mv = {figures['threshold_a'] * 1e3:.4f}")
        print(f"threshold_b_mv = {figures['threshold_b'] * 1e3:.4f}")
    except measure.MeasureError as error:
        print(f"stage: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
