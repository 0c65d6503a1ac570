"""Settling time of each measured cycle"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1 / 6e6
FIRST_EDGE = 20e-9 + 0.5e-9

# Pattern cycle c starts at clk rising edge c + 2, after reset release. Steps
# under 0.1 V are left out: 0.1% of them is near the simulator's tolerance.
MEASURED_CYCLES = [5, 8, 9, 10]
PATTERN_OFFSET = 2

# The comparator strobes at the falling edge; the residue it reads is the
# final value, taken 2 ns before.
STROBE_MARGIN = 2e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = measure.read_table(os.path.join(folder, "settling.txt"), 4)
        times = [row[0] for row in rows]
        residue = [row[1] for row in rows]
        for cycle in MEASURED_CYCLES:
            start = FIRST_EDGE + (cycle + PATTERN_OFFSET) * PERIOD
            end = start + PERIOD / 2 - STROBE_MARGIN
            seconds, step = measure.settling_time(times, residue, start, end, 1e-3)
            final = measure.interpolate(times, residue, end)
            print(f"cycle {cycle}: step {step * 1e3:.1f} mV to {final * 1e3:.1f} mV")
            print(f"settle_ns = {seconds * 1e9:.3f}")
    except measure.MeasureError as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
