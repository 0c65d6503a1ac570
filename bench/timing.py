"""Switch timing figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1 / 6e6
FIRST_EDGE = 20e-9 + 0.5e-9

# Edges checked
# Edges 4 to 23 take the logic from idle through two calibration conversions
# that bank B starts and into one that bank A starts. Every gate line but
# select_vin's, which calibration never uses, turns on and off there, and every
# change of configuration that the longer run to edge 29 met comes up except
# bank A amplifying with D = +1 before bank B does so, whose lines move as
# they do at other edges. The run ends after edge 23.
FIRST_CHECKED = 4
LAST_CHECKED = 23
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
SHORT = "sum_short"

# Every switch is a pair of gate lines: NAME on NMOS gates, NAME_b on PMOS
PAIRS = CONTROLS + [SHORT]
LINES = [line for name in PAIRS for line in (name, f"{name}_b")]

# Signal levels that each switch passes, lowest and highest, volts. An NMOS
# starts to conduct at the lowest level, a PMOS at the highest, so each gate
# line is judged where its device conducts first. The input bus and the OTA
# outputs span 0.9 +- 0.35 V as in the switches testbench, and the DAC
# switches pass vrefn (NMOS) and vrefp (PMOS).
WIDE = (0.55, 1.25)
LEVELS = {"top_vcm": (0.9, 0.9), "top_sum": (0.9, 0.9), "input": WIDE, "cs_out": WIDE, "cf_out": WIDE,
          "dac_pos": (0.59, 1.21), "dac_neg": (0.59, 1.21), "ota_reset": WIDE, "select_vin": WIDE,
          "select_vcm": (0.9, 0.9), "sum_short": (0.9, 0.9)}

# Threshold of a device: the gate voltage at which it carries 100 nA per
# square with 50 mV across it
THRESHOLD_CURRENT = 100e-9
THRESHOLD_DRAIN = 0.05

SWITCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "sampling_switches.sp")

# Saved vectors: the clk pin, the latch enable, the controls at the latch
# inputs and both gate lines of every switch
PROBES = ["clk", "latch"] + [f"control_{name}" for name in CONTROLS] + LINES


def vectors():
    names = ["v(clk)", "v(xcore.xclock.latch)"]
    names += [f"v(ctl_{name})" for name in CONTROLS]
    names += [f"v(xcore.{line})" for line in LINES]
    return " ".join(names)


def switch_devices(path=SWITCHES):
    """MOSFETs of the sampling switches on each gate line, as {line: [(model,
    width, length)]}. A NAME line must drive NMOS only, a NAME_b line PMOS
    only, and every line must drive at least one device."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    devices = {line: [] for line in LINES}
    for number, row in enumerate(text.splitlines(), 1):
        fields = row.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        model = fields[5]
        if "fet" not in model:
            continue
        gate = fields[2]
        if gate not in devices:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise measure.MeasureError(f"{path}:{number}: no width or length")
        pmos = gate.endswith("_b")
        if ("pfet" in model) != pmos:
            raise measure.MeasureError(f"{path}:{number}: {gate} drives {model}")
        devices[gate].append((model, width, length))
    empty = [line for line, found in devices.items() if not found]
    if empty:
        raise measure.MeasureError(f"no switch device on {', '.join(empty)}")
    return devices


def probes(devices):
    """Threshold probes, as {key: (model, width, length, level, pmos)}, and
    the probes of each line, as {line: [key]}."""
    found = {}
    used = {}
    for line, parts in devices.items():
        pmos = line.endswith("_b")
        name = line.removesuffix("_b")
        low, high = LEVELS[name[2:] if name[:2] in ("a_", "b_") else name]
        level = high if pmos else low
        used[line] = []
        for model, width, length in parts:
            spec = (model, width, length, level, pmos)
            key = next((name for name, known in found.items() if known == spec), None)
            if key is None:
                key = f"probe{len(found)}"
                found[key] = spec
            used[line].append(key)
    return found, used


def threshold_deck(header, vdd, devices):
    """ngspice deck that prints the threshold of every probe at the corner."""
    found, _ = probes(devices)
    deck = ["* neeradix switch thresholds", f".include {header}", "vvdda vdda 0 {vdd}", "vgate gate 0 0"]
    for key, (model, width, length, level, pmos) in found.items():
        drain = level - THRESHOLD_DRAIN if pmos else level + THRESHOLD_DRAIN
        body = "vdda" if pmos else "0"
        area, perimeter = 0.29 * width, 2 * width + 0.58
        deck += [f"vsource_{key} source_{key} 0 {level:.4g}", f"vdrain_{key} drain_{key} 0 {drain:.4g}",
                 f"x{key} drain_{key} gate source_{key} {body} {model} w={width:g} l={length:g}"
                 f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"]
    deck += [".control", "set num_threads=1", f"dc vgate 0 {vdd:.4g} 1m"]
    for key, (model, width, length, level, pmos) in found.items():
        deck += [f"let current_{key} = abs(i(vdrain_{key}))",
                 f"meas dc vt_{key} when current_{key}={THRESHOLD_CURRENT * width / length:.4g}",
                 f'echo "threshold {key} $&vt_{key}"']
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def read_thresholds(path, devices):
    """Threshold of each gate line, volts, from the threshold deck's log: the
    lowest of an NMOS line's devices and the highest of a PMOS line's, where
    the first device conducts."""
    found, used = probes(devices)
    values = {}
    try:
        with open(path) as handle:
            for row in handle:
                fields = row.split()
                if len(fields) == 3 and fields[0] == "threshold" and fields[1] in found:
                    try:
                        values[fields[1]] = float(fields[2])
                    except ValueError:
                        raise measure.MeasureError(f"garbled threshold: {row.strip()}")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    missing = [key for key in found if key not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no threshold for {', '.join(missing)}")
    result = {}
    for line, keys in used.items():
        levels = [values[key] for key in keys]
        result[line] = max(levels) if line.endswith("_b") else min(levels)
    return result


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
    """Count gate lines whose device, `settle` after a clk edge, conducts
    where its control is low or is off where its control is high, so that a
    control that missed its latch window is caught. `lines` holds each line's
    conduction waveform (positive while its device conducts) and `controls`
    the control of each line, read against `level`."""
    count = 0
    for edge in edges:
        for name, (times, values) in lines.items():
            control_times, control_values = controls[name]
            on = measure.interpolate(times, values, edge + settle) > 0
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


def conduction_lines(waves, thresholds):
    """Every gate line as its device's overdrive past its threshold."""
    return {line: measure.conduction(waves[line], thresholds[line], pmos=line.endswith("_b")) for line in LINES}


def report(threshold_log, paths):
    edges = checked_edges()
    thresholds = read_thresholds(threshold_log, switch_devices())
    for line in LINES:
        print(f"{line} switches at {thresholds[line]:.3f} V")
    for path in paths:
        waves, level = load(path)
        clocks = clock_edges(waves, level)
        lines = trimmed(conduction_lines(waves, thresholds), edges[0] - 1e-9, edges[-1] + PERIOD - 1e-9)
        pairs = [line for name in TOP_PLATE for line in (name, f"{name}_b")]
        top = [[lines[name], lines[f"{name}_b"]] for name in TOP_PLATE]
        switched = [line for name in CONTROLS for line in (name, f"{name}_b")]
        others = [lines[line] for line in LINES if line not in pairs]
        count, lead = measure.early_moves(edges, top, others, 0.0, WINDOW)
        smallest = measure.smallest_gap(edges, [lines[line] for line in switched], 0.0, WINDOW)
        arrival = latest_arrival(clocks, [waves[f"control_{name}"] for name in CONTROLS], level, WINDOW)
        closing = latch_close(clocks, waves["latch"], level, WINDOW)
        controls = {line: waves[f"control_{line.removesuffix('_b')}"] for line in switched}
        untrimmed = conduction_lines(waves, thresholds)
        stale = stale_lines(clocks, {line: untrimmed[line] for line in switched}, controls, level, WINDOW)
        short = [lines[SHORT], lines[f"{SHORT}_b"]]
        summing = [lines[line] for name in SUMMING for line in (name, f"{name}_b")]
        overlaps, clearance, pulses, width = measure.short_clearance(edges, short, summing, 0.0, WINDOW)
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
        print(f"short_width_ns = {width * 1e9:.3f}")


def equalised(path):
    """Share of the summing nodes' difference left after one pulse of the
    short, and the pulse, as (fraction, seconds), from the line that the
    short's deck echoes: 'short equalised before V after V on S off S'."""
    try:
        with open(path) as handle:
            found = [row.split() for row in handle if row.startswith("short equalised ")]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} equalising results, expected one")
    fields = found[0]
    if len(fields) != 10 or fields[2::2] != ["before", "after", "on", "off"]:
        raise measure.MeasureError(f"garbled equalising result: {' '.join(fields)}")
    try:
        before, after, start, stop = (float(field) for field in fields[3::2])
    except ValueError:
        raise measure.MeasureError(f"garbled equalising result: {' '.join(fields)}")
    if abs(before) < 0.01:
        raise measure.MeasureError(f"the summing nodes start only {before * 1e3:.3g} mV apart")
    if stop <= start:
        raise measure.MeasureError("the short's pulse ends before it starts")
    return abs(after / before), stop - start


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
        elif sys.argv[1] == "thresholds":
            print(threshold_deck(sys.argv[2], float(sys.argv[3]), switch_devices()), end="")
        elif sys.argv[1] == "equalised":
            left, width = equalised(sys.argv[2])
            print(f"short_pulse_ns = {width * 1e9:.3f}")
            print(f"short_left_pct = {left * 100:.4g}")
        elif sys.argv[1] == "report":
            report(sys.argv[2], sys.argv[3:])
        else:
            raise measure.MeasureError(f"unknown step {sys.argv[1]}")
    except (measure.MeasureError, IndexError, ValueError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
