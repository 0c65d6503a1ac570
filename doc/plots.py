"""Plots of the documentation

Usage: plots.py RUNS OUTPUT, where RUNS holds one folder per corner from
`make spectrum` (build/spectrum/spec/spectrum).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import spectral  # noqa: E402
import spectrum  # noqa: E402

CORNER = "tt"
SOURCE = "model at tt, make spectrum"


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


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    runs, output = sys.argv[1:]
    try:
        spectrum_plot(runs, output)
        linearity_plot(runs, output)
    except spectral.SpectralError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
