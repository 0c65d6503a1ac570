"""Residue stage testbench stimulus

Writes bench/stage_pattern.spice and bench/wake_pattern.spice: the gate
lines, strobe, CMFB phases, CMFB reset, power-down and input of bench/stage.sp
and bench/wake.sp, with the phase order and gap of the clock generator.
"""

import collections
import os

PERIOD = 1 / 6e6
FIRST_EDGE = 20e-9
RAMP = 0.4e-9
CLOSE = 6.5e-9
STROBE = 2.2e-9
HOLD_INPUT = 0.2988

# Opening delay after the clock edge, by phase
EARLY, MIDDLE, MAIN = 0.6e-9, 1.4e-9, 2.2e-9

# Summing-node short, from the main phase to 2 ns before the lines close
SHORT_START, SHORT_END = MAIN, CLOSE - 2e-9
CONTROLS = [
    ("a_top_vcm", EARLY), ("a_top_sum", MIDDLE), ("a_input", MAIN), ("a_cs_out", MAIN),
    ("a_cf_out", MAIN), ("a_dac_pos", MAIN), ("a_dac_neg", MAIN),
    ("b_top_vcm", EARLY), ("b_top_sum", MIDDLE), ("b_input", MAIN), ("b_cs_out", MAIN),
    ("b_cf_out", MAIN), ("b_dac_pos", MAIN), ("b_dac_neg", MAIN),
    ("ota_reset", MAIN), ("select_vin", MAIN), ("select_vcm", MAIN),
]

# Configurations
A_SAMPLE_OUTPUT = {"a_top_vcm", "a_cs_out", "a_cf_out"}
B_SAMPLE_OUTPUT = {"b_top_vcm", "b_cs_out", "b_cf_out"}
IDLE = {"ota_reset"} | A_SAMPLE_OUTPUT | B_SAMPLE_OUTPUT
SAMPLE = {"a_top_vcm", "a_input", "select_vin", "ota_reset"} | B_SAMPLE_OUTPUT
HOLD = {"a_top_sum", "a_cs_out", "a_cf_out"} | B_SAMPLE_OUTPUT


def amplify_a(decision):
    return {"a_top_sum", "a_cf_out", "a_dac_pos" if decision > 0 else "a_dac_neg"} | B_SAMPLE_OUTPUT


def amplify_b(decision):
    return {"b_top_sum", "b_cf_out", "b_dac_pos" if decision > 0 else "b_dac_neg"} | A_SAMPLE_OUTPUT


Cycle = collections.namedtuple("Cycle", "controls volts reset power_down", defaults=(False, False))

# Three conversions of five cycles after one cycle of CMFB reset, each with the
# decisions of bank A, bank B and bank A again: zero input with D(1) = +1 then
# -1, then 0.2988 V with D(1) = D(2) = +1, where bank A's Cs swings from vrefp
# as bank B's load. The third amplify takes bank A from a sampled output. No
# figure uses the last conversion's third amplify, so the bench stops before it.
CONVERSIONS = [(0.0, +1, -1, -1), (0.0, -1, +1, +1), (HOLD_INPUT, +1, +1, -1)]
CONVERSION_CYCLES = 5
RESET_CYCLES = 1
IDLE_CYCLES = 1

# Wake-up: power-down, release with two cycles of CMFB reset, then the same
# conversion twice, the first as the macro's first conversion after release.
POWER_DOWN_CYCLES = 2
WAKE_CONVERSIONS = 2


def conversion(volts, decision_a, decision_b, decision_last):
    return [Cycle(SAMPLE, volts), Cycle(HOLD, volts), Cycle(amplify_a(decision_a), volts),
            Cycle(amplify_b(decision_b), volts), Cycle(amplify_a(decision_last), volts)]


def cycles():
    """Cycles of the stage bench."""
    volts = CONVERSIONS[0][0]
    sequence = [Cycle(IDLE, volts, reset=cycle < RESET_CYCLES) for cycle in range(IDLE_CYCLES)]
    for converted in CONVERSIONS:
        sequence += conversion(*converted)
    return sequence[:-1] + [Cycle(IDLE, CONVERSIONS[-1][0])]


def wake_cycles():
    """Cycles of the wake-up bench."""
    sequence = [Cycle(set(), HOLD_INPUT, reset=True, power_down=True)] * POWER_DOWN_CYCLES
    sequence += [Cycle(IDLE, HOLD_INPUT, reset=True)] * 2
    for _ in range(WAKE_CONVERSIONS):
        sequence += conversion(*CONVERSIONS[-1])
    return sequence + [Cycle(IDLE, HOLD_INPUT)]


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def stop_time(sequence):
    """End of the run, 5 ns into the last cycle."""
    return edge(len(sequence) - 1) + 5e-9


def line_points(name, delay, sequence):
    """(time, 0 or 1) of a gate line: off at delay after each edge, on at the gap's end."""
    points = [(0.0, int(name in sequence[0].controls))]
    for cycle in range(1, len(sequence)):
        was, now = name in sequence[cycle - 1].controls, name in sequence[cycle].controls
        if was:
            points += [(edge(cycle) + delay, 1), (edge(cycle) + delay + RAMP, 0)]
        if now:
            points += [(edge(cycle) + CLOSE, 0), (edge(cycle) + CLOSE + RAMP, 1)]
    return points


def level_points(sequence, flag, delay):
    """(time, 0 or 1) of a line that follows a flag of each cycle, moving at delay after the edge."""
    points = [(0.0, int(flag(sequence[0])))]
    for cycle in range(1, len(sequence)):
        was, now = flag(sequence[cycle - 1]), flag(sequence[cycle])
        if was != now:
            points += [(edge(cycle) + delay, int(was)), (edge(cycle) + delay + RAMP, int(now))]
    return points


def pulse_points(sequence, rise, fall, after_hold=True):
    """(time, level) of a line high from `rise` to `fall` after each edge, in
    every running cycle, or only where no hold came before with `after_hold`
    false."""
    points = [(0.0, 0)]
    for cycle, each in enumerate(sequence):
        if each.power_down or not after_hold and (cycle == 0 or held(sequence[cycle - 1])):
            continue
        start = edge(cycle)
        points += [(start + rise, 0), (start + rise + RAMP, 1), (start + fall, 1), (start + fall + RAMP, 0)]
    return points


def held(cycle):
    """A bank was on the summing nodes with both plates on the output."""
    return any({f"{bank}_top_sum", f"{bank}_cs_out"} <= cycle.controls for bank in "ab")


def pwl(points, high, low="0"):
    words = [f"{time:.6g} {high if level else low}" for time, level in points]
    return "pwl(" + " ".join(words) + ")"


def line_pair(lines, name, points):
    """A gate line and its complement through the drivers' 100 ohm."""
    lines.append(f"vline_{name} line_{name} 0 {pwl(points, '{vdd}')}")
    lines.append(f"rline_{name} line_{name} {name} 100")
    lines.append(f"vline_{name}_b line_{name}_b 0 {pwl(points, '0', '{vdd}')}")
    lines.append(f"rline_{name}_b line_{name}_b {name}_b 100")


def write(path, sequence, time_step):
    generator = os.path.basename(__file__)
    lines = ["* Residue stage testbench stimulus", f"* Generated by bench/{generator}; do not edit.", ""]

    # Gate lines
    lines.append("* Gate lines")
    for name, delay in CONTROLS:
        line_pair(lines, name, line_points(name, delay, sequence))

    # Summing-node short
    line_pair(lines, "sum_short", pulse_points(sequence, SHORT_START, SHORT_END, after_hold=False))

    # Strobe from the falling edge to the next main phase, CMFB phases
    half = PERIOD / 2
    lines += ["", "* Strobe and CMFB phases"]
    strobe = pulse_points(sequence, half + STROBE, PERIOD + MAIN)
    lines.append(f"vline_strobe line_strobe 0 {pwl(strobe, '{vdd}')}")
    lines.append("rline_strobe line_strobe strobe 100")
    line_pair(lines, "cm1", pulse_points(sequence, 4e-9, half + 2e-9))
    line_pair(lines, "cm2", pulse_points(sequence, half + 4e-9, PERIOD + 2e-9))

    # CMFB reset and power-down, moving with the logic's outputs
    lines += ["", "* CMFB reset and power-down"]
    line_pair(lines, "cmfb_reset", level_points(sequence, lambda cycle: cycle.reset, MAIN))
    line_pair(lines, "pd", level_points(sequence, lambda cycle: cycle.power_down, MAIN))

    # Input steps at the falling edge before each sampling cycle
    points = [(0.0, sequence[0].volts)]
    for cycle in range(1, len(sequence)):
        if sequence[cycle].volts != sequence[cycle - 1].volts:
            step = edge(cycle - 1) + half
            points += [(step, sequence[cycle - 1].volts), (step + 2e-9, sequence[cycle].volts)]
    inputs = {"vinp": lambda volts: 0.9 + volts / 2, "vinn": lambda volts: 0.9 - volts / 2}
    lines += ["", "* Input through 50 ohm"]
    for name, level in inputs.items():
        words = " ".join(f"{time:.6g} {level(volts):.6g}" for time, volts in points)
        lines.append(f"vsrc_{name} {name}_source 0 pwl({words})")
        lines.append(f"rsrc_{name} {name}_source {name} 50")

    stop = stop_time(sequence)
    lines += ["", "* Run", f".tran {time_step * 1e9:g}n {stop:.6g}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {path}: {len(sequence)} cycles, {stop * 1e6:.3f} us")


# Cycles and largest time step of each stimulus
# The stage bench times settling, which needs a point every 0.5 ns. The
# wake-up bench reads only settled residues, so its step may grow to 2 ns.
STIMULI = {"stage_pattern.spice": (cycles, 0.5e-9), "wake_pattern.spice": (wake_cycles, 2e-9)}

if __name__ == "__main__":
    for name, (sequence, time_step) in STIMULI.items():
        write(os.path.join(os.path.dirname(os.path.abspath(__file__)), name), sequence(), time_step)
