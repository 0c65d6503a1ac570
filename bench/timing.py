"""Switch timing figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1 / 6e6
FIRST_EDGE = 20e-9 + 0.5e-9
FIRST_CHECKED = 4
LAST_CHECKED = 31
WINDOW = 20e-9

CONTROLS = [f"{bank}_{name}" for bank in "ab"
            for name in ["top_vcm", "top_sum", "input", "cs_out", "cf_out", "dac_pos", "dac_neg"]]
CONTROLS += ["ota_reset", "select_vin", "select_vcm"]
TOP_PLATE = ["a_top_vcm", "b_top_vcm"]


def vectors():
    return " ".join(f"v(xcore.{name})" for name in CONTROLS)


def load(path):
    rows = measure.read_table(path, 2 * len(CONTROLS))
    times = [row[0] for row in rows]
    level = max(max(row[1::2]) for row in rows) / 2
    lines = {name: (times, [row[2 * index + 1] for row in rows]) for index, name in enumerate(CONTROLS)}
    return lines, level


def checked_edges():
    return [FIRST_EDGE + cycle * PERIOD for cycle in range(FIRST_CHECKED, LAST_CHECKED + 1)]


def trimmed(lines, start, stop):
    """Lines cut to the checked stretch, so that start-up moves are not counted."""
    result = {}
    for name, (times, values) in lines.items():
        kept = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
        result[name] = ([t for t, _ in kept], [v for _, v in kept])
    return result


def gap(path):
    lines, level = load(path)
    return measure.smallest_gap(checked_edges(), list(lines.values()), level, WINDOW)


def report(paths):
    edges = checked_edges()
    for path in paths:
        lines, level = load(path)
        lines = trimmed(lines, edges[0] - 1e-9, edges[-1] + PERIOD - 1e-9)
        top = [lines[name] for name in TOP_PLATE]
        others = [line for name, line in lines.items() if name not in TOP_PLATE]
        count, _ = measure.early_moves(edges, top, list(lines.values()), level, WINDOW)
        _, lead = measure.early_moves(edges, top, others, level, WINDOW)
        smallest = measure.smallest_gap(edges, list(lines.values()), level, WINDOW)
        print(f"{os.path.basename(path)}: {len(edges)} edges checked")
        print(f"early_moves = {count}")
        print(f"top_plate_lead_ns = {lead * 1e9:.3f}")
        print(f"gap_ns = {smallest * 1e9:.3f}")


def main():
    try:
        if sys.argv[1] == "lines":
            print(vectors())
        elif sys.argv[1] == "gap":
            print(f"{gap(sys.argv[2]):.6g}")
        elif sys.argv[1] == "report":
            report(sys.argv[2:])
        else:
            raise measure.MeasureError(f"unknown step {sys.argv[1]}")
    except (measure.MeasureError, IndexError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
