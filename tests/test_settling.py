"""Settling testbench script tests"""

import contextlib
import io
import math
import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import settling  # noqa: E402

DECK = os.path.join(os.path.dirname(settling.__file__), "settling.sp")
TAU = 5e-9


def cycle_start(cycle):
    return settling.FIRST_EDGE + (cycle + settling.PATTERN_OFFSET) * settling.PERIOD


def residue_at(t, finals):
    """Residue that steps at the start of each measured cycle and settles exponentially."""
    value = 0.0
    for cycle in sorted(finals):
        start = cycle_start(cycle)
        if t >= start:
            value = finals[cycle] + (value - finals[cycle]) * math.exp(-(t - start) / TAU)
    return value


@contextlib.contextmanager
def signoff_dir(folder):
    """Point SIGNOFF_DIR at a folder for the length of a block."""
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        yield
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous


def run_script(finals, stop):
    """Figures printed by bench/settling.py for a residue with the given settled values."""
    times = [index * 0.2e-9 for index in range(int(stop / 0.2e-9))]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "settling.txt"), "w") as handle:
            for t in times:
                handle.write(f"{t:.12e} {residue_at(t, finals):.12e} {t:.12e} 0\n")
        output = io.StringIO()
        with signoff_dir(folder), contextlib.redirect_stdout(output):
            settling.main()
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output.getvalue(), re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return figures


def deck_stop():
    with open(DECK) as handle:
        words = re.search(r"^\.tran\s+\S+\s+(\S+)", handle.read(), re.MULTILINE).group(1)
    return float(words.rstrip("u")) * 1e-6


class SettlingScript(unittest.TestCase):
    def test_known_settling_in_each_cycle(self):
        print("settling figures of a known residue")
        figures = run_script(settling.IDEAL, deck_stop())
        self.assertEqual(len(figures["settle_ns"]), len(settling.IDEAL))
        # Every step decays with TAU, so it enters the 0.1% band TAU ln(1000) after its edge.
        for cycle, seconds in zip(settling.IDEAL, figures["settle_ns"]):
            self.assertAlmostEqual(seconds, TAU * math.log(1000) * 1e9, delta=0.1, msg=f"cycle {cycle}")
        for error in figures["residue_error_mv"]:
            self.assertAlmostEqual(error, 0.0, delta=0.01)
        self.assertAlmostEqual(figures["hold_gain"][0], 1.0, delta=1e-4)

    def test_slower_step_reads_longer(self):
        global TAU
        TAU = 10e-9
        try:
            figures = run_script(settling.IDEAL, deck_stop())
        finally:
            TAU = 5e-9
        for seconds in figures["settle_ns"]:
            self.assertAlmostEqual(seconds, 10 * math.log(1000), delta=0.1)

    def test_hold_gain_follows_the_held_values(self):
        finals = dict(settling.IDEAL)
        finals[settling.HOLD_CYCLE] = 1.002 * settling.HOLD_INPUT
        finals[settling.NEGATIVE_HOLD_CYCLE] = -1.002 * settling.HOLD_INPUT
        figures = run_script(finals, deck_stop())
        self.assertAlmostEqual(figures["hold_gain"][0], 1.002, delta=1e-4)
        self.assertAlmostEqual(figures["hold_offset_mv"][0], 0.0, delta=0.01)

    def test_offset_does_not_read_as_gain(self):
        print("hold of a known gain with 0.3 mV of offset")
        finals = dict(settling.IDEAL)
        finals[settling.HOLD_CYCLE] = 0.9995 * settling.HOLD_INPUT + 0.3e-3
        finals[settling.NEGATIVE_HOLD_CYCLE] = -0.9995 * settling.HOLD_INPUT + 0.3e-3
        figures = run_script(finals, deck_stop())
        self.assertAlmostEqual(figures["hold_gain"][0], 0.9995, delta=2e-5)
        self.assertAlmostEqual(figures["hold_offset_mv"][0], 0.3, delta=0.01)


    def test_run_too_short_fails(self):
        last = max(settling.IDEAL)
        with self.assertRaises(SystemExit):
            with contextlib.redirect_stderr(io.StringIO()):
                run_script(settling.IDEAL, cycle_start(last) + settling.PERIOD / 2)

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with signoff_dir(folder), self.assertRaises(SystemExit):
                with contextlib.redirect_stderr(io.StringIO()):
                    settling.main()


class HoldSlope(unittest.TestCase):
    def test_known_gain_and_offset(self):
        gain, offset = settling.hold_slope(0.3 * 1.001 + 0.002, -0.3 * 1.001 + 0.002, 0.3)
        self.assertAlmostEqual(gain, 1.001, places=9)
        self.assertAlmostEqual(offset, 0.002, places=9)

    def test_swapped_polarities_change_the_sign(self):
        gain, offset = settling.hold_slope(-0.3, 0.3, 0.3)
        self.assertAlmostEqual(gain, -1.0, places=9)
        self.assertAlmostEqual(offset, 0.0, places=9)

    def test_unequal_halves_in_both_orders(self):
        # A hold that is 2% larger on one side reads 1% of gain and a 3 mV offset either way round.
        high, _ = settling.hold_slope(0.306, -0.3, 0.3)
        low, _ = settling.hold_slope(0.3, -0.306, 0.3)
        self.assertAlmostEqual(high, 1.01, places=9)
        self.assertAlmostEqual(low, 1.01, places=9)
        self.assertAlmostEqual(settling.hold_slope(0.306, -0.3, 0.3)[1], 0.003, places=9)
        self.assertAlmostEqual(settling.hold_slope(0.3, -0.306, 0.3)[1], -0.003, places=9)

    def test_no_input_span_fails(self):
        with self.assertRaises(settling.measure.MeasureError):
            settling.hold_slope(0.3, -0.3, 0.0)


class SettlingDeck(unittest.TestCase):
    def test_run_covers_every_measured_cycle(self):
        stop = deck_stop()
        for cycle in settling.IDEAL:
            self.assertLess(cycle_start(cycle) + settling.PERIOD - settling.SETTLED_MARGIN, stop)

    def test_reset_ends_before_pattern_cycle_0(self):
        with open(DECK) as handle:
            text = handle.read()
        release = re.search(r"vsrc_rst_n rst_n 0 pwl\(0 0 (\S+) 0 (\S+) ", text).group(2)
        release = float(release.rstrip("n")) * 1e-9
        edges = [settling.FIRST_EDGE + index * settling.PERIOD for index in range(10)]
        self.assertEqual(sum(edge < release for edge in edges), settling.PATTERN_OFFSET)

    def test_input_steps_between_the_conversions(self):
        # The input moves at a falling edge after the first conversion's
        # measured amplify has settled and before the held input is sampled.
        with open(DECK) as handle:
            text = handle.read()
        half_periods = float(re.search(r"vsrc_vinp .*\{20n\+([0-9.]+)\*period\}", text).group(1))
        step = 20e-9 + half_periods * settling.PERIOD
        first = min(settling.IDEAL)
        self.assertGreater(step, cycle_start(first) + settling.PERIOD - settling.SETTLED_MARGIN)
        self.assertLess(step + 2e-9, cycle_start(settling.HOLD_CYCLE - 1))
        self.assertAlmostEqual((step - settling.FIRST_EDGE) % settling.PERIOD, settling.PERIOD / 2, delta=1e-9)

    def test_negative_input_steps_inside_its_sampling_cycle(self):
        # The second step comes after cycle 8's settled value and early in
        # the cycle that samples it.
        with open(DECK) as handle:
            text = handle.read()
        cycles, extra = re.search(r"\{20n\+([0-9.]+)\*period\+([0-9.]+)n\} 1\.0494 ", text).groups()
        step = 20e-9 + float(cycles) * settling.PERIOD + float(extra) * 1e-9
        sampling = settling.NEGATIVE_HOLD_CYCLE - 1
        self.assertGreater(step, cycle_start(sampling - 1) + settling.PERIOD - settling.SETTLED_MARGIN)
        self.assertGreater(step, cycle_start(sampling))
        self.assertLess(step + 2e-9, cycle_start(sampling) + settling.PERIOD / 4)

if __name__ == "__main__":
    unittest.main()
