"""Spectrum and code-density measures of a converter record"""

import math

import numpy

HARMONICS = range(2, 10)


class SpectralError(Exception):
    pass


def read_record(path, bits=10, count=None):
    """Codes of a record file, one integer per line.

    A missing or empty file, a line that is not an integer, a code outside
    0 to 2^bits - 1 or a record of another length than `count` fails.
    """
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise SpectralError(f"cannot read {path}: {error}")
    codes = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if not (text.isdigit()):
            raise SpectralError(f"{path}:{number}: not a code: {text}")
        code = int(text)
        if code >= 2 ** bits:
            raise SpectralError(f"{path}:{number}: code {code} is outside {bits} bits")
        codes.append(code)
    if not codes:
        raise SpectralError(f"{path}: no codes")
    if count is not None and len(codes) != count:
        raise SpectralError(f"{path}: {len(codes)} codes, expected {count}")
    return numpy.array(codes, dtype=float)


def bin_power(record):
    """One-sided power of each bin from DC to Nyquist, rectangular window."""
    samples = numpy.asarray(record, dtype=float)
    size = len(samples)
    if size < 16 or size % 2:
        raise SpectralError(f"a record of {size} samples is too short or odd")
    if not numpy.all(numpy.isfinite(samples)):
        raise SpectralError("the record holds a value that is not finite")
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2 / size ** 2
    power[1:-1] *= 2
    return power


def alias(frequency_bin, size):
    """Bin at which a frequency of `frequency_bin` bins appears after sampling."""
    folded = frequency_bin % size
    return size - folded if folded > size // 2 else folded


def spectrum(record, signal_bin):
    """SNDR, SFDR, ENOB and worst spur of a coherent record.

    The record must hold a whole number of signal periods (`signal_bin`), so
    the signal falls in exactly one bin and no leakage band is allowed
    around it. Bin 0 (DC) is left out; every other bin up to Nyquist is noise
    and distortion. The spur is the largest of those bins. A record whose
    largest bin is not `signal_bin` fails.
    """
    power = bin_power(record)
    size = 2 * (len(power) - 1)
    if not 0 < signal_bin < size // 2:
        raise SpectralError(f"signal bin {signal_bin} is not between DC and Nyquist")
    if math.gcd(signal_bin, size) != 1:
        raise SpectralError(f"signal bin {signal_bin} shares a factor with the record length {size}")
    largest = int(numpy.argmax(power[1:])) + 1
    if largest != signal_bin:
        raise SpectralError(f"the largest bin is {largest}, not the signal bin {signal_bin}")
    signal = power[signal_bin]
    rest = power.copy()
    rest[0] = 0.0
    rest[signal_bin] = 0.0
    noise = rest.sum()
    if noise <= 0:
        raise SpectralError("the record has no noise or distortion to measure")
    spur_bin = int(numpy.argmax(rest))
    spur = rest[spur_bin]
    order = next((harmonic for harmonic in HARMONICS if alias(harmonic * signal_bin, size) == spur_bin), None)
    sndr = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "spur_bin": spur_bin,
        "spur_dbc": 10 * math.log10(spur / signal),
        "spur_harmonic": order,
        "signal_amplitude": math.sqrt(2 * signal),
        "size": size,
    }


def level_dbfs(amplitude, bits=10):
    """Level of a sine of `amplitude` codes against the full-scale sine."""
    if not amplitude > 0:
        raise SpectralError(f"a sine of {amplitude} codes has no level")
    return 20 * math.log10(amplitude / 2 ** (bits - 1))


def transition_levels(record, bits=10):
    """Code transition levels of a sine record by code density.

    With cumulative count H(k) of codes below k, the transition into code k
    lies at -cos(pi H(k) / M) for a sine of unit amplitude. The sine's own
    amplitude and offset drop out of the widths once they are scaled to
    their mean. The sine must overdrive both end codes, which are left out.
    """
    codes = numpy.asarray(record, dtype=int)
    top = 2 ** bits - 1
    if len(codes) < 2 ** bits:
        raise SpectralError(f"{len(codes)} codes are too few for a code density of {bits} bits")
    if codes.min() < 0 or codes.max() > top:
        raise SpectralError("a code is outside the converter's range")
    counts = numpy.bincount(codes, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise SpectralError("the sine does not reach both end codes")
    cumulative = numpy.cumsum(counts)[:-1]
    return -numpy.cos(numpy.pi * cumulative / len(codes)), counts


def linearity(record, bits=10):
    """DNL and INL of every inner code, in LSB, by code density on a sine.

    Codes 0 and 2^bits - 1 collect the overdrive and have no width. The LSB
    is the mean width of the inner codes, and INL is the transition level
    against the straight line through the first and last transitions.
    Returns (dnl, inl), each indexed by code; the end codes hold NaN.
    """
    levels, _ = transition_levels(record, bits)
    top = 2 ** bits - 1
    widths = numpy.diff(levels)
    lsb = (levels[-1] - levels[0]) / (top - 1)
    if lsb <= 0:
        raise SpectralError("the transitions do not rise")
    dnl = numpy.full(top + 1, numpy.nan)
    dnl[1:top] = widths / lsb - 1
    inl = numpy.full(top + 1, numpy.nan)
    inl[1:top + 1] = (levels - levels[0]) / lsb - numpy.arange(top)
    return dnl, inl


def worst(values):
    """Largest magnitude of an array that may hold NaN at its ends, with its index."""
    magnitudes = numpy.abs(numpy.nan_to_num(values, nan=0.0))
    index = int(numpy.argmax(magnitudes))
    return float(values[index]), index


def density_samples(bits, resolution, confidence_sigma):
    """Sine record length for a DNL resolution in LSB at a confidence.

    The usual code-density bound for a sine that just overdrives the range:
    M = pi 2^(bits-1) z^2 / resolution^2, with z the normal deviate of the
    confidence (1.96 for 95%).
    """
    return math.ceil(math.pi * 2 ** (bits - 1) * confidence_sigma ** 2 / resolution ** 2)


def density_resolution(bits, samples, confidence_sigma):
    """DNL resolution in LSB that a record of `samples` reaches at a confidence."""
    return math.sqrt(math.pi * 2 ** (bits - 1) * confidence_sigma ** 2 / samples)
