"""Spectrum testbench figures and the spectrum results file"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectral  # noqa: E402

# Sine level
# Record 0.5 dB below full scale, so that offset and gain error clip no sample.
FULL_SCALE = 0.6
LEVEL_DBFS = -0.5
AMPLITUDE = round(FULL_SCALE * 10 ** (LEVEL_DBFS / 20), 5)

# Records: conversions and sine cycles, the cycles prime to the conversions
SHORT = {"conversions": 4096, "cycles": 2039, "amplitude": AMPLITUDE}
LONG = {"conversions": 16384, "cycles": 8179, "amplitude": AMPLITUDE}

# Slow sine for code density, 1% past full scale so that both end codes
# collect the overdrive
DENSITY = {"conversions": 131072, "cycles": 127, "amplitude": 0.606}
CONFIDENCE_SIGMA = 1.96
SAMPLE_RATE = 500e3
CORNERS = ["tt", "slow", "fast"]


def plusargs(record, path):
    return (f"+conversions={record['conversions']} +cycles={record['cycles']} "
            f"+amplitude={record['amplitude']} +record={path}")


def spectrum_figures(path, record):
    codes = spectral.read_record(path, count=record["conversions"])
    return spectral.spectrum(codes, record["cycles"])


def linearity_figures(path):
    codes = spectral.read_record(path, count=DENSITY["conversions"])
    dnl, inl = spectral.linearity(codes)
    return dnl, inl


def print_spectrum(figures):
    harmonic = figures["spur_harmonic"]
    kind = f"harmonic {harmonic}" if harmonic else "not a harmonic"
    frequency = figures["spur_bin"] * SAMPLE_RATE / figures["size"]
    print(f"worst spur at bin {figures['spur_bin']} ({frequency / 1e3:.2f} kHz, {kind})")
    print(f"signal_dbfs = {spectral.level_dbfs(figures['signal_amplitude']):.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")


def print_linearity(dnl, inl):
    dnl_worst, dnl_code = spectral.worst(dnl)
    inl_worst, inl_code = spectral.worst(inl)
    resolution = spectral.density_resolution(10, DENSITY["conversions"], CONFIDENCE_SIGMA)
    print(f"code density: {DENSITY['conversions']} conversions, DNL resolution {resolution:.2f} LSB at 95%")
    print(f"worst DNL at code {dnl_code}, worst INL at code {inl_code}")
    print(f"dnl_lsb = {dnl_worst:.3f}")
    print(f"inl_lsb = {inl_worst:.3f}")


def analyse(arguments):
    record = LONG if arguments.long else SHORT
    print_spectrum(spectrum_figures(os.path.join(arguments.folder, "record.txt"), record))
    if arguments.long:
        print_linearity(*linearity_figures(os.path.join(arguments.folder, "density.txt")))


def parameters_of(folder):
    values = {}
    with open(os.path.join(folder, "model_parameters.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            name, value = line.split()
            values[name] = float(value)
    return values


def report(arguments):
    """Results file from the long runs of every corner."""
    lines = [f"# neeradix spectrum and linearity on the model, written by `{arguments.command}`",
             "# (bench/spectrum.py report). Model parameters come from block decks at each corner,",
             "# with the residue stage as its extracted layout. The noise is an estimate from .noise.",
             f"# Spectrum: {LONG['conversions']} conversions after calibration (cal_avg 2), "
             f"{LONG['cycles']} cycles of a {2 * LONG['amplitude']:.4f} Vpp sine at {LEVEL_DBFS} dBFS "
             f"({LONG['cycles'] * SAMPLE_RATE / LONG['conversions'] / 1e3:.2f} kHz), rectangular window.",
             f"# Code density: {DENSITY['conversions']} conversions of a {2 * DENSITY['amplitude']:.3f} Vpp sine "
             f"({DENSITY['cycles'] * SAMPLE_RATE / DENSITY['conversions']:.0f} Hz), DNL resolution "
             f"{spectral.density_resolution(10, DENSITY['conversions'], CONFIDENCE_SIGMA):.2f} LSB at 95%, "
             "end codes 0 and 1023 excluded.",
             "",
             f"{'corner':8}{'sndr_db':>9}{'sfdr_db':>9}{'enob':>8}{'spur_dbc':>10}{'spur_bin':>10}{'harmonic':>10}"
             f"{'dnl_lsb':>9}{'inl_lsb':>9}"]
    status = 0
    for corner in CORNERS:
        folder = os.path.join(arguments.runs, corner)
        try:
            figures = spectrum_figures(os.path.join(folder, "record.txt"), LONG)
            dnl, inl = linearity_figures(os.path.join(folder, "density.txt"))
        except (spectral.SpectralError, OSError) as error:
            print(f"spectrum: {corner}: {error}", file=sys.stderr)
            lines.append(f"{corner:8}  failed: {error}")
            status = 1
            continue
        harmonic = str(figures["spur_harmonic"] or "-")
        lines.append(f"{corner:8}{figures['sndr_db']:9.2f}{figures['sfdr_db']:9.2f}{figures['enob']:8.3f}"
                     f"{figures['spur_dbc']:10.2f}{figures['spur_bin']:10d}{harmonic:>10}"
                     f"{spectral.worst(dnl)[0]:9.3f}{spectral.worst(inl)[0]:9.3f}")

    # Parameters of each corner
    lines += ["", "# Model parameters"]
    for corner in CORNERS:
        try:
            values = parameters_of(os.path.join(arguments.runs, corner))
        except (OSError, ValueError) as error:
            print(f"spectrum: {corner}: parameters: {error}", file=sys.stderr)
            status = 1
            continue
        lines.append(f"{corner:8}" + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    analysis = commands.add_parser("analyse")
    analysis.add_argument("folder")
    analysis.add_argument("--long", action="store_true")
    plusarg = commands.add_parser("plusargs")
    plusarg.add_argument("record", choices=["short", "long", "density"])
    plusarg.add_argument("path")
    results = commands.add_parser("report")
    results.add_argument("runs")
    results.add_argument("output")
    results.add_argument("command")
    arguments = parser.parse_args()
    try:
        if arguments.action == "plusargs":
            print(plusargs({"short": SHORT, "long": LONG, "density": DENSITY}[arguments.record], arguments.path))
        elif arguments.action == "analyse":
            analyse(arguments)
        else:
            sys.exit(report(arguments))
    except spectral.SpectralError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
