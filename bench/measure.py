"""Waveform measurements"""

import math

LSB = 1.2 / 1024


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file into a list of rows of `columns` floats.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns; pass the total count.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: value not finite")
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise MeasureError(f"{path}: time runs backwards at {after[0]}")
    return rows


def interpolate(times, values, at):
    """Value of a piecewise-linear waveform at time `at`."""
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at} outside the waveform {times[0]}..{times[-1]}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising=True):
    """Times at which the waveform crosses `level` upwards (or downwards)."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def strobed_codes(times, valid, code, level=0.5):
    """Codes read at the middle of every valid pulse, as (rising edge time, code).

    `code` is the weighted sum of the code bits in volts (bit k contributes
    2^k V); a value that is not within 0.1 of an integer is a garbled read.
    """
    rises = crossings(times, valid, level, rising=True)
    falls = crossings(times, valid, level, rising=False)
    result = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise MeasureError(f"valid pulse at {rise:.4g} s never ends")
        value = interpolate(times, code, 0.5 * (rise + later[0]))
        nearest = round(value)
        if abs(value - nearest) > 0.1 or not 0 <= nearest <= 1023:
            raise MeasureError(f"code {value:.3f} at {rise:.4g} s is not a 10-bit integer")
        result.append((rise, nearest))
    return result


def ideal_code(vin):
    """Ideal code of a differential input, with no gain or offset removed."""
    return 512 + vin / LSB


def input_at(schedule, at):
    """Input applied at time `at` by a staircase of (start time, volts) steps."""
    value = None
    for start, volts in schedule:
        if start <= at:
            value = volts
    if value is None:
        raise MeasureError(f"no input applied at {at:.4g} s")
    return value


def conversion_errors(codes, schedule, latency, settle):
    """Error of each conversion, in LSB, as (input volts, code, error).

    A conversion samples at its valid edge less `latency`; its input is the
    step applied then, which must have been steady for `settle` seconds.
    Every step of the schedule must be converted at least once.
    """
    result = []
    converted = set()
    for edge, value in codes:
        sampled = edge - latency
        applied = input_at(schedule, sampled)
        if input_at(schedule, sampled - settle) != applied:
            raise MeasureError(f"input changed within {settle:.3g} s of the sample at {sampled:.4g} s")
        converted.add(applied)
        result.append((applied, value, value - ideal_code(applied)))
    missing = [volts for _, volts in schedule if volts not in converted]
    if missing:
        raise MeasureError(f"inputs never converted: {missing}")
    return result


def worst_error(errors):
    """Largest absolute error in LSB."""
    if not errors:
        raise MeasureError("no conversions")
    return max(abs(error) for _, _, error in errors)


def read_model_codes(path):
    """Codes of the model's DC run, {input volts: code}, from lines
    'model input VOLTS code CODE' ended by 'model done'."""
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    codes = {}
    done = False
    with handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == ["model", "done"]:
                done = True
            elif fields[:2] == ["model", "input"]:
                if len(fields) != 5 or fields[3] != "code":
                    raise MeasureError(f"garbled model line: {line.strip()}")
                try:
                    volts, code = float(fields[2]), int(fields[4])
                except ValueError:
                    raise MeasureError(f"garbled model line: {line.strip()}")
                if not 0 <= code <= 1023:
                    raise MeasureError(f"model code out of range: {line.strip()}")
                codes[round(volts, 6)] = code
    if not done:
        raise MeasureError(f"{path} does not end its run with 'model done'")
    if not codes:
        raise MeasureError(f"{path} has no model codes")
    return codes


def model_differences(errors, model):
    """Model code less transistor code for each conversion, as (input volts,
    transistor code, model code, difference). `errors` is the list that
    conversion_errors returns; every input must have a model code."""
    if not errors:
        raise MeasureError("no transistor conversions")
    result = []
    for volts, code, _ in errors:
        key = round(volts, 6)
        if key not in model:
            raise MeasureError(f"the model did not convert {volts:+.3f} V")
        result.append((volts, code, model[key], model[key] - code))
    return result


def worst_difference(differences):
    """Largest absolute model difference in LSB."""
    if not differences:
        raise MeasureError("no model differences")
    return max(abs(difference) for *_, difference in differences)


def wake_time(codes, release, reference, tolerance=1.0):
    """Time from `release` to the first valid whose code is within `tolerance`
    LSB of `reference`. Returns (seconds, True), or, when no code after the
    release comes that close, (last valid time less release, False), which is
    only a lower bound."""
    after = [(edge, value) for edge, value in codes if edge > release]
    if not after:
        raise MeasureError("no conversion after the release")
    for edge, value in after:
        if abs(value - reference) <= tolerance:
            return edge - release, True
    return after[-1][0] - release, False


def settling_time(times, values, start, end, fraction, settled_at=None):
    """Time from `start` until the waveform stays within `fraction` of its
    step around its settled value, up to `end`. The settled value is the
    value at `settled_at`, or at `end` when none is given; the step runs
    from the value at `start` to it."""
    settled_at = end if settled_at is None else settled_at
    if not start < end <= settled_at:
        raise MeasureError("settling window is empty")
    initial = interpolate(times, values, start)
    final = interpolate(times, values, settled_at)
    step = abs(final - initial)
    if step == 0:
        raise MeasureError(f"no step at {start:.4g} s")
    band = fraction * step
    last_outside = start
    for index in range(len(times)):
        if start <= times[index] <= end and abs(values[index] - final) > band:
            last_outside = times[index]
    if last_outside == start:
        return 0.0, step
    if last_outside >= end:
        return end - start, step
    following = next(index for index in range(len(times)) if times[index] > last_outside)
    before, after = values[following - 1], values[following]
    target = final + band if before > final else final - band
    if after == before:
        crossing = times[following]
    else:
        share = (target - before) / (after - before)
        share = min(max(share, 0.0), 1.0)
        crossing = times[following - 1] + share * (times[following] - times[following - 1])
    return crossing - start, step


def cycle_settling(times, values, start, strobe, settled_at, fraction):
    """Settling of one clock cycle against its settled value.

    The step runs from the value at `start` to the value at `settled_at`,
    which is taken just before the next configuration moves anything. Only
    the waveform up to `strobe` counts, because the comparator's kick after
    the strobe is not part of the step. A waveform still outside the band at
    the strobe reads the whole time to the strobe. Returns (seconds, step,
    strobe error), where the strobe error is the value at `strobe` less the
    settled value, as a fraction of the step, positive when the waveform has
    overshot.
    """
    if not start < strobe < settled_at:
        raise MeasureError("strobe must lie between the start and the settled instant")
    seconds, step = settling_time(times, values, start, strobe, fraction, settled_at)
    initial = interpolate(times, values, start)
    final = interpolate(times, values, settled_at)
    direction = 1.0 if final > initial else -1.0
    error = direction * (interpolate(times, values, strobe) - final) / step
    return seconds, step, error


def conduction(wave, threshold, pmos=False):
    """A gate line as its device's overdrive past `threshold`, in volts,
    positive while the device conducts. A PMOS gate line's sign is turned,
    so that every device rises through zero when it starts to conduct."""
    times, values = wave
    if not times or len(times) != len(values):
        raise MeasureError("empty or ragged gate-line waveform")
    sign = -1.0 if pmos else 1.0
    return times, [sign * (value - threshold) for value in values]


def early_moves(edges, top_plates, lines, level, window):
    """Count gate-line moves that come before the sampling top plates open.

    Each of `top_plates` is one switch, given as the (time, volts) waveforms
    of its devices' gates, each rising through `level` when its device starts
    to conduct. A switch that turns off within `window` seconds after a clk
    rising edge opens at the last of its devices' falling crossings, and the
    top plates are open at the latest such opening after that edge. Every
    crossing of `level` by one of `lines`, and every top-plate device turning
    on, must lie within `window` after an edge and not before that edge's
    opening; a crossing anywhere else counts too. Returns (count, smallest
    lead of `lines` in seconds).
    """
    def owner(t):
        return next((edge for edge in edges if edge <= t <= edge + window), None)

    opened = {}
    for edge in edges:
        openings = []
        for switch in top_plates:
            falls = [t for times, values in switch
                     for t in crossings(times, values, level, rising=False) if edge <= t <= edge + window]
            if falls:
                openings.append(max(falls))
        if not openings:
            raise MeasureError(f"no top plate opens after the edge at {edge:.4g} s")
        opened[edge] = max(openings)

    count = 0
    lead = math.inf
    moves = [(t, True) for times, values in lines
             for rising in (True, False) for t in crossings(times, values, level, rising)]
    for switch in top_plates:
        for times, values in switch:
            moves += [(t, False) for t in crossings(times, values, level, rising=True)]
            count += sum(owner(t) is None for t in crossings(times, values, level, rising=False))
    for t, timed in moves:
        edge = owner(t)
        if edge is None:
            count += 1
            continue
        if timed:
            lead = min(lead, t - opened[edge])
        if t < opened[edge]:
            count += 1
    return count, lead


def smallest_gap(edges, lines, level, window):
    """Shortest time, over the clk edges, from the last gate line falling
    through `level` to the first one rising, within `window` of each edge."""
    gaps = []
    for edge in edges:
        opens = [t for times, values in lines
                 for t in crossings(times, values, level, rising=False) if edge <= t <= edge + window]
        closes = [t for times, values in lines
                  for t in crossings(times, values, level, rising=True) if edge <= t <= edge + window]
        if not opens or not closes:
            raise MeasureError(f"no complete gap after the edge at {edge:.4g} s")
        gaps.append(min(closes) - max(opens))
    if not gaps:
        raise MeasureError("no edges")
    return min(gaps)


def short_clearance(edges, short, lines, level, window):
    """Check the summing-node short against the lines that join a bank to
    the summing nodes.

    `short` holds the (time, volts) waveforms of the short's device gates,
    and `lines` those of the top_sum devices, each rising through `level`
    when its device starts to conduct. After a clk edge, within `window`
    seconds, each short device may turn on once and off again, and the short
    conducts from the first turning on to the last turning off. That pulse
    must start after every one of `lines` has turned off and end before any
    of them turns on. A line that conducts through the middle of the pulse,
    or a short device that conducts at the edge or at the end of the window,
    overlaps too. An edge without a pulse is skipped, and a run without any
    pulse fails. Returns (overlapping pulses, smallest clearance in seconds,
    pulses, shortest pulse in seconds).
    """
    overlaps = 0
    pulses = 0
    clearance = math.inf
    shortest = math.inf
    for edge in edges:
        def inside(t):
            return edge <= t <= edge + window
        rises, falls = [], []
        for times, values in short:
            up = [t for t in crossings(times, values, level, rising=True) if inside(t)]
            down = [t for t in crossings(times, values, level, rising=False) if inside(t)]
            if not up and not down:
                continue
            if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
                raise MeasureError(f"no single short pulse after the edge at {edge:.4g} s")
            rises += up
            falls += down
        stuck = any(interpolate(times, values, at) > level
                    for times, values in short for at in (edge, edge + window))
        if not rises:
            overlaps += stuck
            continue
        pulses += 1
        start, stop = min(rises), max(falls)
        opened = [t for line_times, line_values in lines
                  for t in crossings(line_times, line_values, level, rising=False) if inside(t)]
        closed = [t for line_times, line_values in lines
                  for t in crossings(line_times, line_values, level, rising=True) if inside(t)]
        before = start - max(opened) if opened else math.inf
        after = min(closed) - stop if closed else math.inf
        middle = (start + stop) / 2
        held = any(interpolate(line_times, line_values, middle) > level for line_times, line_values in lines)
        margin = min(before, after)
        if margin < 0 or held or stuck:
            overlaps += 1
        clearance = min(clearance, margin)
        shortest = min(shortest, stop - start)
    if not pulses:
        raise MeasureError("the summing-node short never pulsed")
    return overlaps, clearance, pulses, shortest
