"""Plots of the documentation

Usage: plots.py RUNS SIGNOFF OUTPUT, where RUNS holds one folder per corner
from `make spectrum` (build/spectrum/spec/spectrum) and SIGNOFF is the spec
folder of a whole sign-off run (build/signoff/neeradix/spec).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import measure  # noqa: E402
import settling  # noqa: E402
import spectral  # noqa: E402
import spectrum  # noqa: E402

CORNER = "tt"
SOURCE = "model at tt, make spectrum"
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SETTLING_CORNER = "slow"
SETTLING_CYCLES = [5, 6, 7, 8]


def save(figure, path):
    figure.tight_layout()
    figure.canvas.draw()

    # Store a 64-colour palette image, because dense traces make a large
    # true-colour PNG
    image = Image.fromarray(numpy.asarray(figure.canvas.buffer_rgba())[:, :, :3])
    image.quantize(colors=64).save(path, optimize=True)
    pyplot.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def spectrum_plot(runs, output):
    record = spectrum.LONG
    codes = spectral.read_record(os.path.join(runs, CORNER, "record.txt"), count=record["conversions"])
    figures = spectral.spectrum(codes, record["cycles"])
    power = spectral.bin_power(codes)
    relative = 10 * numpy.log10(numpy.maximum(power / power[record["cycles"]], 1e-14))
    frequency = numpy.arange(len(power)) * spectrum.SAMPLE_RATE / record["conversions"] / 1e3

    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=80)
    axes.plot(frequency[1:], relative[1:], linewidth=0.5, color="tab:blue")
    axes.set_xlim(0, spectrum.SAMPLE_RATE / 2e3)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Spectrum, {SOURCE}, {record['conversions']} conversions\n"
                   f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB, "
                   f"ENOB {figures['enob']:.2f}", fontsize=9)
    axes.grid(linewidth=0.3)
    save(figure, os.path.join(output, "spectrum_tt.png"))


def linearity_plot(runs, output):
    codes = spectral.read_record(os.path.join(runs, CORNER, "density.txt"), count=spectrum.DENSITY["conversions"])
    dnl, inl = spectral.linearity(codes)
    code = numpy.arange(len(dnl))

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), dpi=80, sharex=True)
    upper.plot(code, dnl, linewidth=0.5, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Code density, {SOURCE}, {spectrum.DENSITY['conversions']} conversions\n"
                    f"worst DNL {spectral.worst(dnl)[0]:+.2f} LSB, worst INL {spectral.worst(inl)[0]:+.2f} LSB",
                    fontsize=9)
    lower.plot(code, inl, linewidth=0.5, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    save(figure, os.path.join(output, "linearity_tt.png"))


def converter_codes(path):
    """Transistor errors and model codes that a converter run printed, as
    ({volts: error in LSB}, {volts: model code less transistor code})."""
    errors, differences = {}, {}
    try:
        handle = open(path)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    with handle:
        for line in handle:
            fields = line.replace(",", "").split()
            if len(fields) == 8 and fields[0] == "input" and fields[3:5] == ["gives", "code"]:
                errors[float(fields[1])] = float(fields[6])
            elif len(fields) == 9 and fields[0] == "input" and fields[3] == "transistors":
                differences[float(fields[1])] = float(fields[7])
    if not errors or not differences:
        raise measure.MeasureError(f"{path} has no converter codes or no model codes")
    return errors, differences


def dc_error_plot(signoff, output):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), dpi=80, sharex=True)
    for corner in CORNERS:
        errors, differences = converter_codes(os.path.join(signoff, "converter", corner, "command.log"))
        inputs = sorted(errors)
        upper.plot(inputs, [errors[v] for v in inputs], marker="o", linewidth=0.8, color=COLOURS[corner], label=corner)
        inputs = sorted(differences)
        lower.plot(inputs, [differences[v] for v in inputs], marker="s", linewidth=0.8, color=COLOURS[corner], label=corner)
    upper.set_title("Calibrated DC error, whole converter on transistors (drawn stage)", fontsize=9)
    upper.set_ylabel("code error (LSB)")
    upper.set_ylim(-3.2, 3.2)
    upper.axhline(3, color="black", linewidth=0.5, linestyle="--")
    upper.axhline(-3, color="black", linewidth=0.5, linestyle="--")
    lower.set_ylabel("model less transistors (LSB)")
    lower.set_ylim(-2.2, 2.2)
    lower.axhline(2, color="black", linewidth=0.5, linestyle="--")
    lower.axhline(-2, color="black", linewidth=0.5, linestyle="--")
    lower.set_xlabel("differential input (V)")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=7, loc="upper right")
    save(figure, os.path.join(output, "dc_error.png"))


def settling_plot(signoff, output):
    rows = measure.read_table(os.path.join(signoff, "settling", SETTLING_CORNER, "settling.txt"), 4)
    times = numpy.array([row[0] for row in rows])
    residue = numpy.array([row[1] for row in rows])
    start = settling.FIRST_EDGE + SETTLING_CYCLES[0] * settling.PERIOD
    stop = settling.FIRST_EDGE + (SETTLING_CYCLES[-1] + 1) * settling.PERIOD
    shown = (times >= start) & (times <= stop)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), dpi=80)
    upper.plot((times[shown] - start) * 1e9, residue[shown], linewidth=0.8, color="tab:blue")
    upper.set_xlabel(f"time from the edge that starts cycle {SETTLING_CYCLES[0]} (ns)")
    upper.set_ylabel("residue (V)")
    upper.set_title(f"Residue settling at {SETTLING_CORNER}, whole macro with the drawn stage", fontsize=9)

    # Error of each large step against its settled value
    for cycle, colour in [(6, "tab:green"), (7, "tab:red"), (8, "tab:purple")]:
        edge = settling.FIRST_EDGE + cycle * settling.PERIOD
        settled_at = edge + settling.PERIOD - settling.SETTLED_MARGIN
        final = measure.interpolate(list(times), list(residue), settled_at)
        first = measure.interpolate(list(times), list(residue), edge)
        window = (times >= edge) & (times <= settled_at)
        error = numpy.abs(residue[window] - final) / abs(final - first)
        lower.semilogy((times[window] - edge) * 1e9, numpy.maximum(error, 1e-6), linewidth=0.8, color=colour,
                       label=f"cycle {cycle}")
    lower.axhline(1e-3, color="black", linewidth=0.5, linestyle="--")
    lower.axvline(70, color="black", linewidth=0.5, linestyle=":")
    lower.set_xlim(0, settling.PERIOD * 1e9)
    lower.set_ylim(1e-5, 2)
    lower.set_xlabel("time from the clock edge (ns)")
    lower.set_ylabel("error over step")
    lower.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    save(figure, os.path.join(output, "settling.png"))


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    runs, signoff, output = sys.argv[1:]
    try:
        spectrum_plot(runs, output)
        linearity_plot(runs, output)
        dc_error_plot(signoff, output)
        settling_plot(signoff, output)
    except (spectral.SpectralError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
