"""Switch timing figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1 / 6e6
FIRST_EDGE = 20e-9 + 0.5e-9

# Edges checked
# Edges 30 and 31 would repeat the moves of edges 21 and 22, where bank A
# samples and holds for the next calibration conversion, so the run ends
# after edge 29.
FIRST_CHECKED = 4
LAST_CHECKED = 29
WINDOW = 20e-9

# Latest arrival of a control at the gap latch input, from the clk pin, that
# the routed logic is held to, as given in Blocks and their ports, Switch controls
BUDGET = 3.9e-9

# Co-simulated output drive per process, ohms, with the Liberty corner whose
# buf_4 it must not beat: each is weaker than buf_4 there (4.24, 1.94 and
# 1.71 ns/pF), and each Liberty corner is weaker than the analog corners of
# its process.
DRIVES = {"ss": (6800.0, "ss_n40C_1v60"), "tt": (3000.0, "tt_025C_1v80"), "ff": (2700.0, "ff_n40C_1v76")}


def drive(process):
    """Output drive resistance of the co-simulated logic at a process."""
    if process not in DRIVES:
        raise measure.MeasureError(f"no output drive for process {process}")
    return DRIVES[process][0]


CONTROLS = [f"{bank}_{name}" for bank in "ab"
            for name in ["top_vcm", "top_sum", "input", "cs_out", "cf_out", "dac_pos", "dac_neg"]]
CONTROLS += ["ota_reset", "select_vin", "select_vcm"]
TOP_PLATE = ["a_top_vcm", "b_top_vcm"]
SUMMING = ["a_top_sum", "b_top_sum"]

# Saved vectors: the clk pin, the latch enable, the controls at the latch
# inputs, the gate lines and the summing-node short
PROBES = ["clk", "latch"] + [f"control_{name}" for name in CONTROLS] + CONTROLS + ["sum_short"]


def vectors():
    names = ["v(clk)", "v(xcore.xclock.latch)"]
    names += [f"v(ctl_{name})" for name in CONTROLS]
    names += [f"v(xcore.{name})" for name in CONTROLS]
    names += ["v(xcore.sum_short)"]
    return " ".join(names)


def load(path):
    rows = measure.read_table(path, 2 * len(PROBES))
    times = [row[0] for row in rows]
    waves = {name: (times, [row[2 * index + 1] for row in rows]) for index, name in enumerate(PROBES)}
    level = max(waves["clk"][1]) / 2
    return waves, level


def checked_edges():
    return [FIRST_EDGE + cycle * PERIOD for cycle in range(FIRST_CHECKED, LAST_CHECKED + 1)]


def clock_edges(waves, level):
    """Rising clk pin crossings near each checked edge."""
    times, values = waves["clk"]
    found = []
    for edge in checked_edges():
        near = [t for t in measure.crossings(times, values, level, rising=True) if abs(t - edge) < 2e-9]
        if not near:
            raise measure.MeasureError(f"no clk edge near {edge:.4g} s")
        found.append(near[0])
    return found


def trimmed(lines, start, stop):
    """Lines cut to the checked stretch, so that start-up moves are not counted."""
    result = {}
    for name, (times, values) in lines.items():
        kept = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
        result[name] = ([t for t, _ in kept], [v for _, v in kept])
    return result


def latest_arrival(edges, controls, level, window):
    """Longest time from a clk edge to the last control crossing `level`
    within `window` after it. Edges where no control moves are skipped, but
    some control must move."""
    latest = None
    for edge in edges:
        moves = [t for times, values in controls
                 for rising in (True, False)
                 for t in measure.crossings(times, values, level, rising) if edge <= t <= edge + window]
        if moves:
            delay = max(moves) - edge
            latest = delay if latest is None else max(latest, delay)
    if latest is None:
        raise measure.MeasureError("no control moves after any clk edge")
    return latest


def latch_close(edges, latch, level, window):
    """Shortest time from a clk edge to the latch enable falling through
    `level` within `window` after it."""
    times, values = latch
    delays = []
    for edge in edges:
        falls = [t for t in measure.crossings(times, values, level, rising=False) if edge <= t <= edge + window]
        if not falls:
            raise measure.MeasureError(f"the latch does not close after the edge at {edge:.4g} s")
        delays.append(falls[0] - edge)
    return min(delays)


def stale_lines(edges, lines, controls, level, settle):
    """Count lines whose state `settle` after a clk edge differs from their
    control's, so a control that missed its latch window is caught."""
    count = 0
    for edge in edges:
        for name, (times, values) in lines.items():
            control_times, control_values = controls[name]
            on = measure.interpolate(times, values, edge + settle) > level
            wanted = measure.interpolate(control_times, control_values, edge + settle) > level
            count += on != wanted
    return count


def delay_for_budget(path):
    """Logic delay that makes the latest control reach its latch input the
    budget after the clk pin, from a run with no logic delay."""
    waves, level = load(path)
    controls = [waves[f"control_{name}"] for name in CONTROLS]
    offset = latest_arrival(clock_edges(waves, level), controls, level, WINDOW)
    if offset >= BUDGET:
        raise measure.MeasureError(f"controls arrive {offset * 1e9:.3f} ns after clk with no logic delay")
    return BUDGET - offset


def gate_lines(waves):
    return {name: waves[name] for name in CONTROLS}


def report(paths):
    edges = checked_edges()
    for path in paths:
        waves, level = load(path)
        clocks = clock_edges(waves, level)
        lines = trimmed(gate_lines(waves), edges[0] - 1e-9, edges[-1] + PERIOD - 1e-9)
        top = [lines[name] for name in TOP_PLATE]
        others = [line for name, line in lines.items() if name not in TOP_PLATE]
        count, _ = measure.early_moves(edges, top, list(lines.values()), level, WINDOW)
        _, lead = measure.early_moves(edges, top, others, level, WINDOW)
        smallest = measure.smallest_gap(edges, list(lines.values()), level, WINDOW)
        arrival = latest_arrival(clocks, [waves[f"control_{name}"] for name in CONTROLS], level, WINDOW)
        closing = latch_close(clocks, waves["latch"], level, WINDOW)
        controls = {name: waves[f"control_{name}"] for name in CONTROLS}
        stale = stale_lines(clocks, gate_lines(waves), controls, level, WINDOW)
        short = trimmed({"sum_short": waves["sum_short"]}, edges[0] - 1e-9, edges[-1] + PERIOD - 1e-9)["sum_short"]
        overlaps, clearance, pulses = measure.short_clearance(edges, short, [lines[name] for name in SUMMING],
                                                              level, WINDOW)
        print(f"{os.path.basename(path)}: {len(edges)} edges checked")
        print(f"early_moves = {count}")
        print(f"stale_lines = {stale}")
        print(f"top_plate_lead_ns = {lead * 1e9:.3f}")
        print(f"gap_ns = {smallest * 1e9:.3f}")
        print(f"control_arrival_ns = {arrival * 1e9:.3f}")
        print(f"latch_close_ns = {closing * 1e9:.3f}")
        print(f"short_pulses = {pulses}")
        print(f"short_overlaps = {overlaps}")
        print(f"short_clearance_ns = {clearance * 1e9:.3f}")


def main():
    try:
        if sys.argv[1] == "lines":
            print(vectors())
        elif sys.argv[1] == "drive":
            print(f"{drive(sys.argv[2]):.6g}")
        elif sys.argv[1] == "drives":
            for process, (ohms, liberty) in DRIVES.items():
                print(f"{process} {ohms:.6g} {liberty}")
        elif sys.argv[1] == "delay":
            print(f"{delay_for_budget(sys.argv[2]):.4g}")
        elif sys.argv[1] == "report":
            report(sys.argv[2:])
        else:
            raise measure.MeasureError(f"unknown step {sys.argv[1]}")
    except (measure.MeasureError, IndexError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
