"""Model parameters from block decks"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stage  # noqa: E402
import stage_pattern as pattern  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench")

# Differential input levels of the sampling deck, volts
LEVELS = [-0.6, -0.3, 0.0, 0.3, 0.6]

# Nominal stage gain, used to refer the residue noise to the input
GAIN = 27 / 14

# Residues after the hold whose sampled noise reaches the code
RESIDUES = 10

# Order of the plusargs, as the model reads them
NAMES = ["ota_gain", "sampling_gain", "switch_a3", "noise_rms", "input_offset",
         "radix_a", "radix_b", "dac_a", "dac_b", "threshold_a", "threshold_b",
         "settling_error", "comparator_offset", "seed"]

DECKS = ["stage", "levels", "gain", "comparator", "noise"]


class ParameterError(Exception):
    pass


# Deck assembly

def read(path):
    with open(path) as handle:
        return handle.read().splitlines()


def replace_once(lines, old, new):
    """Replace the one line equal to `old`, which must be there."""
    found = [index for index, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise ParameterError(f"expected one line '{old}', found {len(found)}")
    lines[found[0]] = new
    return lines


def circuit_body(path):
    """A bench deck without its title and its .include lines of cells.

    The cells come from the run's netlist instead, so that the drawn stage is
    the one simulated.
    """
    lines = read(path)[1:]
    return [line for line in lines if not re.match(r"\s*\.include\s+(\.\./)?circuits/", line)]


def until(lines, marker):
    """Lines up to the first one that starts with `marker`, exclusive."""
    for index, line in enumerate(lines):
        if line.strip().startswith(marker):
            return lines[:index]
    raise ParameterError(f"no line starting with '{marker}'")


def cmfb_node():
    """The OTA's CMFB node as the run's netlist names it.

    The extraction flattens the OTA into the stage, so its inner nets lose a
    level of hierarchy (xota_cmfb in place of xota.cmfb).
    """
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        flat = re.search(r"\bxota_cmfb\b", handle.read())
    return "xstage.xota_cmfb" if flat else "xstage.xota.cmfb"


def header(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def stage_deck(folder):
    lines = circuit_body(os.path.join(BENCH, "stage.sp"))
    replace_once(lines, ".include stage_pattern.spice", f".include {os.path.join(BENCH, 'stage_pattern.spice')}")
    return header("neeradix model parameters: residue stage") + lines


def level_cycles():
    """Idle, then sample and hold each level."""
    sequence = [pattern.Cycle(pattern.IDLE, LEVELS[0], reset=True)]
    for volts in LEVELS:
        sequence += [pattern.Cycle(pattern.SAMPLE, volts), pattern.Cycle(pattern.HOLD, volts)]
    return sequence + [pattern.Cycle(pattern.IDLE, LEVELS[-1])]


def level_hold_cycles():
    return [2 + 2 * index for index in range(len(LEVELS))]


def levels_deck(folder):
    stimulus = os.path.join(folder, "levels_pattern.spice")
    pattern.write(stimulus, level_cycles(), 2e-9)
    lines = circuit_body(os.path.join(BENCH, "stage.sp"))
    replace_once(lines, ".include stage_pattern.spice", f".include {stimulus}")
    replace_once(lines, "wrdata stage.txt residue", "wrdata levels.txt residue")
    return header("neeradix model parameters: sampled levels") + lines


def gain_deck(folder):
    lines = until(circuit_body(os.path.join(BENCH, "loop.sp")), ".control")
    lines = [line.replace("xstage.xota.cmfb", cmfb_node()) for line in lines]
    return header("neeradix model parameters: OTA gain") + lines + read(os.path.join(BENCH, "parameters", "gain.spice"))


def comparator_deck(folder):
    lines = circuit_body(os.path.join(BENCH, "comparator.sp"))
    marker = [index for index, line in enumerate(lines) if line.strip().startswith('echo "offset_mv')]
    if len(marker) != 1:
        raise ParameterError("the comparator bench has no single offset_mv line")
    lines = lines[:marker[0] + 1] + [".endc", ".end"]

    # Drive the power-down request from buf_1, which the converter's cell list
    # also holds. The request stays low through both ramps, so its driver's
    # size does not reach the offset.
    lines = [line.replace("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1") for line in lines]
    return header("neeradix model parameters: comparator offset") + lines


def noise_deck(folder):
    lines = [line.replace("CMFB_NODE", cmfb_node()) for line in read(os.path.join(BENCH, "parameters", "noise.spice"))]
    return header("neeradix model parameters: noise") + lines


WRITERS = {"stage": stage_deck, "levels": levels_deck, "gain": gain_deck,
           "comparator": comparator_deck, "noise": noise_deck}


def write_decks(folder):
    for name in DECKS:
        path = os.path.join(folder, f"parameters_{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(WRITERS[name](folder)) + "\n")
        print(f"wrote {os.path.basename(path)}")


# Measurements

def log_values(path, name):
    """Every value printed as 'name = number' in an ngspice log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}")
    values = []
    for match in re.finditer(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", text, re.MULTILINE):
        try:
            value = float(match.group(1))
        except ValueError:
            raise ParameterError(f"{path}: {name} is not a number: {match.group(1)}")
        if not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is not finite")
        values.append(value)
    if not values:
        raise ParameterError(f"{path}: no '{name} = number' line")
    return values


def worst_settling(errors):
    """Settling error for the model from the strobe errors of the settled cycles.

    A strobe error is positive when the residue has overshot its settled
    value, while the model's settling error is the share of the step still
    to come, so the sign is turned. The error of largest magnitude is taken.
    """
    if not errors:
        raise ParameterError("no settled cycles")
    return -max(errors, key=abs)


def cubic_fit(levels, held):
    """Fit held = c0 + a1 v + a2 v^2 + a3 v^3 by least squares; return (a1, a3)."""
    if len(levels) != len(held) or len(levels) < 5:
        raise ParameterError("the cubic fit needs at least five levels")
    rows = [[1.0, v, v * v, v ** 3] for v in levels]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * value for row, value in zip(rows, held)) for i in range(4)]
    coefficients = solve(normal, right)
    return coefficients[1], coefficients[3]


def solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    size = len(right)
    rows = [list(matrix[i]) + [right[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            raise ParameterError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    solution = [0.0] * size
    for row in reversed(range(size)):
        solution[row] = (rows[row][size] - sum(rows[row][k] * solution[k] for k in range(row + 1, size))) / rows[row][row]
    return solution


def residue_noise_share(gain=GAIN, residues=RESIDUES):
    """Power of one residue's sampled noise at the input, summed over the residues."""
    return sum(gain ** (-2 * k) for k in range(1, residues + 1))


def input_noise(sampled, amplify, gain=GAIN, residues=RESIDUES):
    """Input-referred rms noise from the sampled input noise and each residue's."""
    if sampled < 0 or amplify < 0:
        raise ParameterError("negative noise")
    return math.sqrt(sampled ** 2 + amplify ** 2 * residue_noise_share(gain, residues))


def open_loop(figures, ota_gain):
    """Model parameters from the closed-loop stage figures and the OTA gain.

    A closed-loop gain G is radix / (1 + radix / A), so radix = G / (1 - G / A).
    The stage fit takes bank A's slope over the sampled input, which carries
    the hold gain. The model's first amplify starts from the held value, so
    that slope is divided by the hold gain to avoid counting it twice.
    """
    if not ota_gain > 10:
        raise ParameterError(f"OTA gain {ota_gain} is not a working amplifier's")
    parameters = {"ota_gain": ota_gain,
                  "sampling_gain": figures["hold_gain"] * (1 + 1 / ota_gain),
                  "input_offset": figures["input_offset"]}
    for bank in "ab":
        closed = figures[f"radix_{bank}"]
        if bank == "a":
            closed /= figures["hold_gain"]
        radix = closed / (1 - closed / ota_gain)
        parameters[f"radix_{bank}"] = radix
        parameters[f"dac_{bank}"] = figures[f"dac_{bank}"] * (1 + radix / ota_gain)
        parameters[f"threshold_{bank}"] = figures[f"threshold_{bank}"]
    return parameters


def stage_measurements(folder):
    """Settling errors and stage figures from the stage deck's residue."""
    try:
        return stage.measurements(os.path.join(folder, "stage.txt"))
    except measure.MeasureError as error:
        raise ParameterError(f"stage deck: {error}")


def held_levels(folder):
    try:
        rows = measure.read_table(os.path.join(folder, "levels.txt"), 2)
        times = [row[0] for row in rows]
        residue = [row[1] for row in rows]
        return [measure.interpolate(times, residue, stage.settled_at(cycle)) for cycle in level_hold_cycles()]
    except measure.MeasureError as error:
        raise ParameterError(f"levels deck: {error}")


def analyse(folder, corner, seed):
    # Stage figures and settling
    settling, figures = stage_measurements(folder)
    settling_error = worst_settling([error for _, _, _, error in settling])

    # OTA gain, lowest of the centre and the swing ends in amplify
    gain_db = min(log_values(os.path.join(folder, "parameters_gain.log"), "amplify_gain_db"))
    parameters = open_loop(figures, 10 ** (gain_db / 20))

    # Sampling switch third-order term
    held = held_levels(folder)
    a1, a3 = cubic_fit(LEVELS, held)
    parameters["switch_a3"] = a3 / a1

    # Noise
    noise_log = os.path.join(folder, "parameters_noise.log")
    sampled = log_values(noise_log, "sampled_noise_uv")[-1] * 1e-6
    amplify = log_values(noise_log, "amplify_noise_uv")[-1] * 1e-6
    hold = log_values(noise_log, "hold_noise_uv")[-1] * 1e-6
    parameters["noise_rms"] = input_noise(sampled, amplify)

    # Comparator
    parameters["comparator_offset"] = log_values(os.path.join(folder, "parameters_comparator.log"), "offset_mv")[-1] * 1e-3
    parameters["settling_error"] = settling_error
    parameters["seed"] = seed

    # Write both forms
    plusargs = " ".join(f"+{name}={format_value(name, parameters[name])}" for name in NAMES)
    with open(os.path.join(folder, "model.plusargs"), "w") as handle:
        handle.write(plusargs + "\n")
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write(f"# neeradix model parameters at corner {corner}, seed {seed}\n")
        handle.write("# From block decks on this run's netlist: the stage pattern (bench/stage.sp), sampled levels,\n")
        handle.write("# the loop bench's amplify configuration, the comparator ramp and .noise (an estimate).\n")
        for name in NAMES:
            handle.write(f"{name} {format_value(name, parameters[name])}\n")

    # Report
    print(f"hold_gain = {figures['hold_gain']:.5f}")
    print(f"ota_gain_db = {gain_db:.2f}")
    print(f"radix_a = {parameters['radix_a']:.5f}")
    print(f"radix_b = {parameters['radix_b']:.5f}")
    print(f"switch_a3 = {parameters['switch_a3']:.5g}")
    print(f"sampled_noise_uv = {sampled * 1e6:.1f}")
    print(f"amplify_noise_uv = {amplify * 1e6:.1f}")
    print(f"hold_noise_uv = {hold * 1e6:.1f}")
    print(f"noise_uv = {parameters['noise_rms'] * 1e6:.1f}")
    print(f"comparator_offset_mv = {parameters['comparator_offset'] * 1e3:.3f}")
    print(f"settling_error_ppm = {settling_error * 1e6:.2f}")
    return parameters


def format_value(name, value):
    return str(int(value)) if name == "seed" else f"{value:.9g}"


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("decks", "analyse"):
        print("usage: model_parameters.py decks|analyse FOLDER", file=sys.stderr)
        sys.exit(2)
    folder = sys.argv[2]
    try:
        if sys.argv[1] == "decks":
            write_decks(folder)
        else:
            seed = os.environ.get("SIGNOFF_SEED") or "1"
            if not seed.isdigit():
                raise ParameterError(f"seed {seed} is not an integer")
            analyse(folder, os.environ.get("SIGNOFF_CORNER", "unknown"), int(seed))
    except (ParameterError, KeyError, OSError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
