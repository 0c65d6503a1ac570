"""Logic testbench summary."""

import os
import re
import sys

FIGURE = re.compile(r"^(failures|unknown_outputs) = (\S+)$")
BROKEN = re.compile(r"(VVP ERROR|FATAL|^ERROR|error:)")
DONE = re.compile(r"^(model|reset) testbench done$")


class SummaryError(Exception):
    pass


def read_run(text, name, figures=("failures",)):
    """Figures of one testbench log, which must have ended normally."""
    found = {}
    done = False
    for line in text.splitlines():
        if BROKEN.search(line):
            raise SummaryError(f"{name}: {line.strip()}")
        if DONE.match(line):
            done = True
        match = FIGURE.match(line)
        if match:
            key, value = match.groups()
            if key in found:
                raise SummaryError(f"{name}: {key} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise SummaryError(f"{name}: {key} is not a count: {value}")
            found[key] = int(value)
    if not done:
        raise SummaryError(f"{name}: the testbench did not finish")
    missing = [key for key in figures if key not in found]
    if missing:
        raise SummaryError(f"{name}: no {', '.join(missing)} printed")
    return found


def total(runs):
    """Sum each figure over the runs."""
    sums = {"failures": 0, "unknown_outputs": 0}
    for figures in runs.values():
        for key, value in figures.items():
            sums[key] += value
    return sums


def main():
    if len(sys.argv) < 3:
        print("usage: summary.py FOLDER RUN[:reset] ...", file=sys.stderr)
        sys.exit(1)
    folder = sys.argv[1]
    runs = {}
    try:
        for argument in sys.argv[2:]:
            name, _, kind = argument.partition(":")
            figures = ("failures", "unknown_outputs") if kind == "reset" else ("failures",)
            path = os.path.join(folder, f"{name}.log")
            if not os.path.isfile(path):
                raise SummaryError(f"{name}: no log {path}")
            with open(path) as log:
                runs[name] = read_run(log.read(), name, figures)
            print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in runs[name].items()))
    except SummaryError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    sums = total(runs)
    print(f"failures = {sums['failures']}")
    print(f"unknown_outputs = {sums['unknown_outputs']}")


if __name__ == "__main__":
    main()
