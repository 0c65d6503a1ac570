"""CPU minutes of each bench in a sign-off run"""

import argparse
import collections
import os
import re
import sys

# Records
# A command bench writes bench.cpu, the `times` of its shell, whose second
# line holds the CPU time of every process it started. A plain deck's run
# folder holds ngspice.cpu, a line of user and system seconds per simulation.
COMMAND_RECORD = "bench.cpu"
SIMULATOR_RECORD = "ngspice.cpu"
TIMES_LINE = re.compile(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$")
SECONDS_LINE = re.compile(r"^([\d.]+) ([\d.]+)$")
FAILED_LINE = re.compile(r"^Command (exited with non-zero status \d+|terminated by signal \d+)$")


class RecordError(Exception):
    pass


def command_seconds(path):
    """CPU seconds of a command bench's children, from its `times` record."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) != 2:
        raise RecordError(f"{path}: {len(lines)} lines where `times` writes 2")
    match = TIMES_LINE.match(lines[1])
    if not match:
        raise RecordError(f"{path}: unreadable line {lines[1]!r}")
    user = int(match[1]) * 60 + float(match[2])
    system = int(match[3]) * 60 + float(match[4])
    return user + system


def simulator_seconds(path):
    """CPU seconds of every simulation recorded in a run folder."""
    total, count = 0.0, 0
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or FAILED_LINE.match(line):
                continue
            match = SECONDS_LINE.match(line)
            if not match:
                raise RecordError(f"{path}: unreadable line {line!r}")
            total += float(match[1]) + float(match[2])
            count += 1
    if not count:
        raise RecordError(f"{path}: no simulation recorded")
    return total


def run_seconds(folder):
    """CPU seconds of one run folder, or None where it holds no record."""
    names = os.listdir(folder)
    if COMMAND_RECORD in names:
        return command_seconds(os.path.join(folder, COMMAND_RECORD))
    if SIMULATOR_RECORD in names:
        return simulator_seconds(os.path.join(folder, SIMULATOR_RECORD))
    return None


def bench_minutes(spec):
    """CPU minutes and run count of each bench below a sign-off's spec folder.

    Every run folder (spec/BENCH/POINT) must hold a record, or the table
    fails."""
    if not os.path.isdir(spec):
        raise RecordError(f"{spec} is not a folder")
    table = collections.OrderedDict()
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        seconds, runs = 0.0, 0
        for point in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, point)
            if not os.path.isdir(folder):
                continue
            value = run_seconds(folder)
            if value is None:
                raise RecordError(f"{folder} holds no CPU record")
            seconds += value
            runs += 1
        if runs:
            table[bench] = (seconds / 60, runs)
    if not table:
        raise RecordError(f"{spec} holds no bench runs")
    return table


def total_minutes(path):
    """CPU minutes of a whole command from the last line of /usr/bin/time -f '%e %U %S'."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    fields = lines[-1].split()
    try:
        _, user, system = (float(field) for field in fields)
    except ValueError:
        raise RecordError(f"{path}: unreadable line {lines[-1]!r}") from None
    return (user + system) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="configuration name")
    parser.add_argument("spec", help="the run's spec folder")
    parser.add_argument("time", help="/usr/bin/time record of the whole run")
    arguments = parser.parse_args()
    try:
        table = bench_minutes(arguments.spec)
        total = total_minutes(arguments.time)
    except (RecordError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"| {arguments.name} bench | Runs | CPU minutes |")
    print("|---|---|---|")
    for bench, (minutes, runs) in sorted(table.items(), key=lambda item: -item[1][0]):
        print(f"| {bench} | {runs} | {minutes:.1f} |")
    benches = sum(minutes for minutes, _ in table.values())
    print(f"| faults, layout checks and signoff's own work | | {total - benches:.1f} |")
    print(f"| total | | {total:.1f} |")


if __name__ == "__main__":
    main()
