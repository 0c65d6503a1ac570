"""Wake-up error of the first conversion"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stage_pattern as pattern  # noqa: E402

GAIN = 27 / 14
STARTS = {0: "CMFB capacitors at 0 V", 1: "CMFB capacitors at vdda", 2: "CMFB capacitors across the rails"}

# Hold and the three amplify cycles of the first conversion after release,
# with the gain that refers each residue to the input
FIRST = pattern.POWER_DOWN_CYCLES + 2
REFERRED = {FIRST + step: GAIN ** (step - 1) for step in range(1, pattern.CONVERSION_CYCLES)}


def settled(times, residue, cycle):
    return measure.interpolate(times, residue, pattern.edge(cycle + 1) - 1e-9)


def first_error(times, residue):
    """Largest input-referred difference, in LSB, between the first
    conversion's residues and the same conversion's in the next."""
    worst = 0.0
    for cycle, gain in REFERRED.items():
        difference = settled(times, residue, cycle) - settled(times, residue, cycle + pattern.CONVERSION_CYCLES)
        worst = max(worst, abs(difference) / gain / measure.LSB)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for start, words in STARTS.items():
            rows = measure.read_table(os.path.join(folder, f"wake_{start}.txt"), 2)
            error = first_error([row[0] for row in rows], [row[1] for row in rows])
            print(f"{words}: first conversion within {error:.3f} LSB of the second")
            print(f"first_error_lsb = {error:.4f}")
    except measure.MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
