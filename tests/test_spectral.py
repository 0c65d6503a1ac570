"""Tests of the spectrum and code-density measures"""

import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import spectral  # noqa: E402

SIZE = 4096
CYCLES = 2039


def sine(size=SIZE, cycles=CYCLES, amplitude=1.0, phase=0.3):
    return amplitude * numpy.sin(2 * numpy.pi * cycles * numpy.arange(size) / size + phase)


def quantise(values, bits, full_scale=1.0):
    """Ideal mid-tread quantiser over +-full_scale, codes 0 to 2^bits - 1."""
    lsb = 2 * full_scale / 2 ** bits
    return numpy.clip(numpy.round(values / lsb) + 2 ** (bits - 1), 0, 2 ** bits - 1)


class SpectrumTest(unittest.TestCase):

    def test_ideal_quantiser(self):
        print("ideal 10-bit quantiser: SNDR within 0.3 dB of 6.02 N + 1.76")
        lsb = 2 / 1024
        codes = quantise(sine(amplitude=1 - lsb), 10)
        figures = spectral.spectrum(codes, CYCLES)
        expected = 6.02 * 10 + 1.76 + 20 * math.log10(1 - lsb)
        self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.3)
        self.assertAlmostEqual(figures["enob"], (figures["sndr_db"] - 1.76) / 6.02, places=9)

    def test_eight_bits(self):
        print("ideal 8-bit quantiser: SNDR about 49.9 dB, 12 dB below 10 bits")
        codes = quantise(sine(amplitude=0.99), 8)
        self.assertAlmostEqual(spectral.spectrum(codes, CYCLES)["sndr_db"], 49.92 + 20 * math.log10(0.99), delta=0.5)

    def test_known_spur(self):
        print("third harmonic at -60 dBc is the worst spur, at its aliased bin")
        record = sine() + 1e-3 * numpy.sin(2 * numpy.pi * 3 * CYCLES * numpy.arange(SIZE) / SIZE)
        record += 1e-6 * numpy.random.default_rng(1).standard_normal(SIZE)
        figures = spectral.spectrum(record, CYCLES)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["spur_dbc"], -60.0, delta=0.01)
        self.assertEqual(figures["spur_bin"], spectral.alias(3 * CYCLES, SIZE))
        self.assertEqual(figures["spur_bin"], 3 * 2039 - 4096)
        self.assertEqual(figures["spur_harmonic"], 3)

    def test_known_noise(self):
        print("white noise 40 dB below the sine's rms: SNDR 40 dB")
        rng = numpy.random.default_rng(7)
        noise = rng.standard_normal(SIZE)
        noise *= (1 / math.sqrt(2)) * 1e-2 / numpy.sqrt(numpy.mean(noise ** 2))
        figures = spectral.spectrum(sine() + noise, CYCLES)
        self.assertAlmostEqual(figures["sndr_db"], 40.0, delta=0.1)
        self.assertAlmostEqual(figures["signal_amplitude"], 1.0, delta=1e-3)

    def test_worst_of_two_spurs_in_both_orders(self):
        print("two spurs at -60 and -70 dBc: the larger is the worst, whichever bin it is in")
        index = numpy.arange(SIZE)
        for large, small in ((301, 777), (777, 301)):
            record = sine() + 1e-3 * numpy.cos(2 * numpy.pi * large * index / SIZE)
            record += math.sqrt(0.1) * 1e-3 * numpy.cos(2 * numpy.pi * small * index / SIZE)
            figures = spectral.spectrum(record, CYCLES)
            self.assertEqual(figures["spur_bin"], large)
            self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.01)
            expected = -10 * math.log10(1e-6 / 2 * 1.1 / 0.5)
            self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.01)

    def test_dc_excluded(self):
        print("an offset of half the amplitude leaves SNDR unchanged")
        record = quantise(sine(amplitude=0.45), 10)
        shifted = quantise(sine(amplitude=0.45) + 0.5, 10)
        self.assertAlmostEqual(spectral.spectrum(record, CYCLES)["sndr_db"],
                               spectral.spectrum(shifted, CYCLES)["sndr_db"], delta=0.5)

    def test_wrong_signal_bin_fails(self):
        print("a record whose signal is not at the stated bin fails")
        with self.assertRaises(spectral.SpectralError):
            spectral.spectrum(sine(), CYCLES - 2)
        swapped = sine(cycles=301) + 1e-3 * sine(cycles=CYCLES)
        with self.assertRaises(spectral.SpectralError):
            spectral.spectrum(swapped, CYCLES)
        self.assertEqual(spectral.spectrum(swapped, 301)["spur_bin"], CYCLES)

    def test_bin_sharing_a_factor_fails(self):
        print("a signal bin with a factor in common with the length fails")
        with self.assertRaises(spectral.SpectralError):
            spectral.spectrum(sine(cycles=2040), 2040)

    def test_bad_records_fail(self):
        print("short, odd and non-finite records fail")
        for record in (numpy.zeros(8), sine()[:-1], numpy.append(sine()[:-1], numpy.nan)):
            with self.assertRaises(spectral.SpectralError):
                spectral.spectrum(record, CYCLES)


class LevelTest(unittest.TestCase):
    def test_full_scale_and_half(self):
        print("a 512-code sine is 0 dBFS and a 256-code one -6.02 dBFS")
        self.assertAlmostEqual(spectral.level_dbfs(512.0), 0.0, places=9)
        self.assertAlmostEqual(spectral.level_dbfs(256.0), -6.0206, places=4)

    def test_recorded_sine_level(self):
        print("a quantised sine of 483.4 codes reads -0.5 dBFS")
        amplitude = 512 * 10 ** (-0.5 / 20)
        codes = numpy.round(511.5 + amplitude * sine())
        figures = spectral.spectrum(codes, CYCLES)
        self.assertAlmostEqual(spectral.level_dbfs(figures["signal_amplitude"]), -0.5, delta=0.01)

    def test_no_signal_fails(self):
        for amplitude in (0.0, -3.0, float("nan")):
            with self.assertRaises(spectral.SpectralError):
                spectral.level_dbfs(amplitude)


class RecordFileTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_codes(self):
        print("a record file reads back as its codes")
        path = self.write("0\n512\n1023\n")
        self.assertEqual(list(spectral.read_record(path, count=3)), [0, 512, 1023])

    def test_missing_file_fails(self):
        print("a missing record fails")
        with self.assertRaises(spectral.SpectralError):
            spectral.read_record("/nonexistent/record.txt")

    def test_garbled_records_fail(self):
        print("garbled, empty, out-of-range and short records fail")
        for text in ("512\n51x\n", "", "\n\n", "512\n1024\n", "-1\n", "512.5\n"):
            with self.assertRaises(spectral.SpectralError):
                spectral.read_record(self.write(text))
        with self.assertRaises(spectral.SpectralError):
            spectral.read_record(self.write("1\n2\n"), count=3)


class LinearityTest(unittest.TestCase):

    # A dense sine, 1% past full scale, through a quantiser with one code
    # 1.5 LSB wide and its neighbour 0.5 LSB wide
    SAMPLES = 2 ** 21
    WIDE = 300

    def quantiser(self, wide):
        edges = numpy.arange(1, 1024, dtype=float)
        if wide is not None:
            edges[wide] += 0.5
        return edges

    def record(self, wide):
        phase = 2 * numpy.pi * 1021 * numpy.arange(self.SAMPLES) / self.SAMPLES
        levels = 512 + 1.01 * 512 * numpy.sin(phase)
        return numpy.searchsorted(self.quantiser(wide), levels, side="right")

    def test_ideal_quantiser(self):
        print("ideal quantiser: DNL and INL within 0.05 LSB")
        dnl, inl = spectral.linearity(self.record(None))
        self.assertLess(abs(spectral.worst(dnl)[0]), 0.05)
        self.assertLess(abs(spectral.worst(inl)[0]), 0.05)

    def test_one_wide_code(self):
        print("code 300 1.5 LSB wide, code 301 0.5 LSB wide: DNL +0.5 and -0.5, INL +0.5 at 301")
        dnl, inl = spectral.linearity(self.record(self.WIDE))
        self.assertAlmostEqual(dnl[self.WIDE], 0.5, delta=0.05)
        self.assertAlmostEqual(dnl[self.WIDE + 1], -0.5, delta=0.05)
        self.assertAlmostEqual(inl[self.WIDE + 1], 0.5, delta=0.05)
        self.assertAlmostEqual(inl[self.WIDE], 0.0, delta=0.05)
        self.assertEqual(spectral.worst(dnl)[1] in (self.WIDE, self.WIDE + 1), True)
        self.assertTrue(math.isnan(dnl[0]) and math.isnan(dnl[1023]))

    def test_missing_code(self):
        print("a missing code reads DNL -1, and the code above it +1")
        codes = self.record(None)
        codes[codes == 700] = 701
        dnl, _ = spectral.linearity(codes)
        self.assertAlmostEqual(dnl[700], -1.0, delta=1e-9)
        self.assertAlmostEqual(dnl[701], 1.0, delta=0.05)

    def test_worst_in_both_orders(self):
        print("the larger error is the worst, before or after the smaller")
        self.assertEqual(spectral.worst(numpy.array([numpy.nan, 0.2, -0.6, numpy.nan])), (-0.6, 2))
        self.assertEqual(spectral.worst(numpy.array([numpy.nan, -0.6, 0.2, numpy.nan])), (-0.6, 1))

    def test_no_overdrive_fails(self):
        print("a sine that misses an end code fails")
        phase = 2 * numpy.pi * 1021 * numpy.arange(2 ** 16) / 2 ** 16
        codes = numpy.round(512 + 500 * numpy.sin(phase)).astype(int)
        with self.assertRaises(spectral.SpectralError):
            spectral.linearity(codes)

    def test_short_record_fails(self):
        print("fewer codes than the converter has fail")
        with self.assertRaises(spectral.SpectralError):
            spectral.linearity(numpy.arange(1000))

    def test_record_length(self):
        print("code density length: 0.1 LSB at 95% needs about 617 thousand samples for 10 bits")
        samples = spectral.density_samples(10, 0.1, 1.96)
        self.assertAlmostEqual(samples, math.pi * 512 * 1.96 ** 2 / 0.01, delta=1)
        self.assertAlmostEqual(spectral.density_resolution(10, samples, 1.96), 0.1, delta=1e-4)


if __name__ == "__main__":
    unittest.main()
