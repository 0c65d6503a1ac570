"""Converter testbench stimulus and figures"""

import argparse
import json
import math
import os
import sys

import measure
import timing

PERIOD = 1 / 6e6
CLOCK_DELAY = 20e-9
EDGE = 1e-9
INPUTS = [-0.55, -0.30, -0.05, 0.07, 0.31, 0.56]
CONVERSION_CYCLES = 12
POWER_DOWN = 2e-6

# Largest time step. The 5 ns output step would cap it and cost about 30
# points a cycle between the clock edges, where nothing but the settling
# residue moves.
MAX_STEP = 20e-9

# Valid rises at the edge that captures D(11), eleven cycles after the
# sampling edge that ends cycle 0.
LATENCY_CYCLES = 11

# Logic delay at each process: the logic's 3.9 ns budget from the clk pin to
# the gap latch input, less the input cell and output drive that the deck
# already models (arrival with no logic delay in the timing bench, at the
# process's own output drive). The typical process runs with no delay, so that
# both ends of the logic's delay are simulated.
BUDGET = 3.9e-9
DRIVE_ARRIVAL = {"ss": 1.44e-9, "ff": 1.32e-9}


def logic_delay(process):
    """Co-simulated logic delay for a process, in seconds."""
    if process in DRIVE_ARRIVAL:
        return BUDGET - DRIVE_ARRIVAL[process]
    return 1e-12


# Reset release, then calibration with cal_avg = 0 (237 cycles) and four spare.
RESET_CYCLES = 2
CALIBRATION_CYCLES = 241


def rising(cycle):
    """Mid-point of the clk rising edge that starts `cycle`."""
    return CLOCK_DELAY + cycle * PERIOD + EDGE / 2


def falling(cycle):
    """Mid-point of the clk falling edge inside `cycle`."""
    return CLOCK_DELAY + cycle * PERIOD + PERIOD / 2 + EDGE / 2


def schedule():
    """Times of the run: input steps, power-down, release and the end."""
    first = RESET_CYCLES + CALIBRATION_CYCLES
    steps = [(0.0, INPUTS[0])]
    for index, volts in enumerate(INPUTS[1:], 1):
        steps.append((falling(first + CONVERSION_CYCLES * index), volts))
    last_step_cycle = first + CONVERSION_CYCLES * (len(INPUTS) - 1)

    # Power down two conversions after the last input step, once its code is read
    pd_cycle = last_step_cycle + 2 * CONVERSION_CYCLES
    pd_rise = CLOCK_DELAY + (pd_cycle + 0.3) * PERIOD

    # Release just after a rising edge, the worst phase for the synchroniser
    release_cycle = math.ceil((pd_rise + POWER_DOWN - rising(0)) / PERIOD)
    release = rising(release_cycle) + 2e-9
    end = rising(release_cycle + 4 + 3 * CONVERSION_CYCLES + 3)
    return {
        "period": PERIOD,
        "steps": steps,
        "reset_release": falling(RESET_CYCLES),
        "power_start": falling(first),
        "power_stop": falling(last_step_cycle + CONVERSION_CYCLES),
        "pd_rise": pd_rise,
        "release": release,
        "end": end,
    }


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def step_points(steps, level):
    points = []
    for start, volts in steps:
        if points:
            points.append((start, points[-1][1]))
            points.append((start + 2e-9, level(volts)))
        else:
            points.append((0.0, level(volts)))
    return points


def prepare(folder):
    times = schedule()
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    delay = logic_delay(process)
    drive = timing.drive(process)
    lines = ["* Converter stimulus", f".param logic_delay={delay:.4g} logic_drive={drive:.6g}"]

    # Loosen reltol from the configuration's 1e-4 to 3e-4 for this long run:
    # residues moved by less than 0.8 mV by the third amplify, and the run
    # took under half the CPU time.
    lines.append(".option klu reltol=3e-4")

    # Input, differential about vcm
    lines.append("vsrc_vinp vinp_source 0 " + pwl(step_points(times["steps"], lambda v: 0.9 + v / 2)))
    lines.append("vsrc_vinn vinn_source 0 " + pwl(step_points(times["steps"], lambda v: 0.9 - v / 2)))

    # Clock, reset and power-down
    lines.append(f"vsrc_clk clk_source 0 pulse(0 {{vddd}} {CLOCK_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    release = times["reset_release"]
    lines.append(f"vsrc_rst_n rst_n 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vddd}})")
    rise, fall = times["pd_rise"], times["release"]
    lines.append(f"vsrc_pd pd 0 pwl(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {{vddd}} {fall - EDGE:.6g} {{vddd}} {fall:.6g} 0)")

    # Run and read out
    start, stop = times["power_start"], times["power_stop"]
    lines += [
        f".tran 5n {times['end']:.6g} 0 {MAX_STEP:.6g}",
        ".control",
        "set num_threads=1",
        "* Set the truncation tolerance: ngspice lowers it to 1 with XSPICE parts, which",
        "* took three times the CPU time here. 10 rather than the standard 7 kept the third",
        "* amplify of each calibration conversion within 0.7 mV of a reltol 1e-4 run at",
        "* every corner, where 14 and 20 moved it by up to 5 mV.",
        "set xtrtol=10",
        "save v(valid) v(code) v(vdda) i(vvdda) v(vrefp) i(vam_vrefp) v(vrefn) i(vam_vrefn)"
        " v(vcm) i(vam_vcm) v(ibias) i(vam_ibias) v(xcore.outp) v(xcore.outn)",
        "run",
        "let power = -v(vdda)*i(vvdda) + v(vrefp)*i(vam_vrefp) + v(vrefn)*i(vam_vrefn)"
        " + v(vcm)*i(vam_vcm) + v(ibias)*i(vam_ibias)",
        "let common_mode = (v(xcore.outp) + v(xcore.outn))/2",
        f"meas tran mean_power avg power from={start:.6g} to={stop:.6g}",
        f"meas tran mean_common_mode avg common_mode from={start:.6g} to={stop:.6g}",
        "echo \"reading mean_power $&mean_power\"",
        "echo \"reading mean_common_mode $&mean_common_mode\"",
        "wrdata codes.txt v(valid) v(code)",
        ".endc",
    ]
    with open(os.path.join(folder, "stimulus.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "schedule.json"), "w") as handle:
        json.dump(times, handle, indent=1)
    with open(os.path.join(folder, "model_inputs.txt"), "w") as handle:
        handle.write("# Differential inputs of the converter run, V\n")
        handle.write("".join(f"{volts}\n" for volts in INPUTS))
    print(f"logic delay at {process}: {delay * 1e9:.3f} ns, output drive {drive / 1e3:.2f} kohm")
    print(f"stimulus written, run ends at {times['end'] * 1e6:.2f} us")


def reading(log, name):
    """A value that the deck echoed as 'reading NAME VALUE'."""
    found = None
    try:
        handle = open(log)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {log}: {error}")
    with handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "reading" and fields[1] == name:
                try:
                    found = float(fields[2])
                except ValueError:
                    raise measure.MeasureError(f"{name} is not a number: {fields[2]}")
    if found is None:
        raise measure.MeasureError(f"{log} has no reading of {name}")
    return found


def weights(log):
    """Calibrated weights that the co-simulated logic reported, in LSB."""
    found = {}
    with open(log) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[:2] == ["calibrated", "weight"]:
                found[int(fields[2])] = int(fields[3]) / 256
            elif len(fields) == 3 and fields[:2] == ["calibrated", "offset"]:
                found[0] = int(fields[2]) / 256
    return found


def analyse(folder):
    with open(os.path.join(folder, "schedule.json")) as handle:
        times = json.load(handle)
    calibration = weights(os.path.join(folder, "converter.log"))
    if calibration:
        listed = " ".join(f"{calibration[k]:.2f}" for k in sorted(calibration) if k > 0)
        print(f"calibrated weights in LSB, W(1) to W(14): {listed}")
        print(f"calibrated offset in LSB: {calibration.get(0, float('nan')):.2f}")
    rows = measure.read_table(os.path.join(folder, "codes.txt"), 4)
    waveform_times = [row[0] for row in rows]
    codes = measure.strobed_codes(waveform_times, [row[1] for row in rows], [row[3] for row in rows])
    print(f"read {len(codes)} conversions")

    # Six DC inputs, before power-down
    steps = [tuple(step) for step in times["steps"]]
    before = [(edge, value) for edge, value in codes if edge < times["pd_rise"]]
    errors = measure.conversion_errors(before, steps, LATENCY_CYCLES * times["period"], 50e-9)
    for volts, value, error in errors:
        print(f"input {volts:+.3f} V gives code {value}, {error:+.2f} LSB")
    worst = measure.worst_error(errors)
    with open(os.path.join(folder, "transistor_codes.json"), "w") as handle:
        json.dump(errors, handle)

    # Wake-up against the last conversion before power-down
    reference = before[-1][1]
    seconds, found = measure.wake_time(codes, times["release"], reference)
    after = [value for edge, value in codes if edge > times["release"]]
    print(f"codes after release {after}, reference {reference}")
    if not found:
        print("no conversion after release came within 1 LSB; wake_us is a lower bound")

    power = reading(os.path.join(folder, "converter.log"), "mean_power")
    common_mode = reading(os.path.join(folder, "converter.log"), "mean_common_mode")
    print(f"cal_error_lsb = {worst:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"wake_us = {seconds * 1e6:.4f}")
    print(f"output_common_mode_mv = {common_mode * 1e3:.3f}")


def compare(folder):
    """Model codes against the transistor codes on each input."""
    with open(os.path.join(folder, "transistor_codes.json")) as handle:
        errors = [tuple(row) for row in json.load(handle)]
    model = measure.read_model_codes(os.path.join(folder, "model.log"))
    differences = measure.model_differences(errors, model)
    for volts, transistor, value, difference in differences:
        print(f"input {volts:+.3f} V: transistors {transistor}, model {value}, {difference:+d} LSB")
    print(f"model_error_lsb = {measure.worst_difference(differences):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["prepare", "analyse", "compare"])
    parser.add_argument("folder")
    arguments = parser.parse_args()
    try:
        if arguments.step == "prepare":
            prepare(arguments.folder)
        elif arguments.step == "analyse":
            analyse(arguments.folder)
        else:
            compare(arguments.folder)
    except (measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
