"""Settling time of each measured cycle"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1 / 6e6
FIRST_EDGE = 20e-9 + 0.5e-9
GAIN = 27 / 14
REFERENCE = 0.62

# Pattern cycle c starts at clk rising edge c, after reset release.
PATTERN_OFFSET = 0

# Cycles measured, with the ideal residue each one settles to. Cycles 1 to 4
# convert +0.01 V, cycles 5 to 8 convert 0.2988 V (D(1) = D(2) = +1), and
# cycles 9 and 10 sample and hold -0.2988 V. Steps under 0.1 V are left out:
# 0.1% of them is near the simulator's tolerance.
HOLD_INPUT = 0.2988
FIRST_RESIDUE = GAIN * HOLD_INPUT - (GAIN - 1) * REFERENCE
IDEAL = {
    3: GAIN * 0.01 - (GAIN - 1) * REFERENCE,
    6: HOLD_INPUT,
    7: FIRST_RESIDUE,
    8: GAIN * FIRST_RESIDUE - (GAIN - 1) * REFERENCE,
    10: -HOLD_INPUT,
}
HOLD_CYCLE = 6
NEGATIVE_HOLD_CYCLE = 10

# Take the settled value 1 ns before the next rising edge, before the next
# sampling bank's top plate opens, and the strobe error at the falling edge.
SETTLED_MARGIN = 1e-9


def hold_slope(positive, negative, volts):
    """Gain and offset of the hold from the held values of +volts and -volts."""
    if not volts > 0:
        raise measure.MeasureError(f"hold inputs of +-{volts} V give no slope")
    return (positive - negative) / (2 * volts), (positive + negative) / 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = measure.read_table(os.path.join(folder, "settling.txt"), 4)
        times = [row[0] for row in rows]
        residue = [row[1] for row in rows]
        held = {}
        for cycle, ideal in IDEAL.items():
            start = FIRST_EDGE + (cycle + PATTERN_OFFSET) * PERIOD
            strobe = start + PERIOD / 2
            settled_at = start + PERIOD - SETTLED_MARGIN
            seconds, step, error = measure.cycle_settling(times, residue, start, strobe, settled_at, 1e-3)
            final = measure.interpolate(times, residue, settled_at)
            print(f"cycle {cycle}: step {step * 1e3:.1f} mV to {final * 1e3:.2f} mV, ideal {ideal * 1e3:.2f} mV")
            print(f"settle_ns = {seconds * 1e9:.3f}")
            print(f"strobe_error_pct = {error * 100:.4f}")
            print(f"residue_error_mv = {(final - ideal) * 1e3:.3f}")
            held[cycle] = final
        gain, offset = hold_slope(held[HOLD_CYCLE], held[NEGATIVE_HOLD_CYCLE], HOLD_INPUT)
        print(f"hold_gain = {gain:.5f}")
        print(f"hold_offset_mv = {offset * 1e3:.3f}")
    except measure.MeasureError as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
