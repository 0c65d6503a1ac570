"""Converter testbench script tests"""

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import converter  # noqa: E402
import measure  # noqa: E402
import timing  # noqa: E402
from scratch_files import FileTestCase  # noqa: E402


class Schedule(unittest.TestCase):
    def setUp(self):
        self.times = converter.schedule()

    def test_six_inputs_in_order(self):
        self.assertEqual([volts for _, volts in self.times["steps"]], converter.INPUTS)

    def test_steps_fall_between_sampling_edges(self):
        # Each step lands on a falling edge, so every sample is half a cycle
        # or more after it.
        for start, _ in self.times["steps"][1:]:
            phase = (start - converter.CLOCK_DELAY - converter.EDGE / 2) % converter.PERIOD
            self.assertAlmostEqual(phase, converter.PERIOD / 2, delta=1e-12)

    def test_release_just_after_a_rising_edge(self):
        phase = (self.times["release"] - converter.CLOCK_DELAY - converter.EDGE / 2) % converter.PERIOD
        self.assertAlmostEqual(phase, 2e-9, delta=1e-12)

    def test_power_down_lasts_two_microseconds(self):
        length = self.times["release"] - self.times["pd_rise"]
        self.assertGreaterEqual(length, 2e-6)
        self.assertLess(length, 2e-6 + 2 * converter.PERIOD)

    def test_power_window_holds_six_conversions(self):
        length = self.times["power_stop"] - self.times["power_start"]
        self.assertAlmostEqual(length, 6 * converter.CONVERSION_CYCLES * converter.PERIOD, delta=1e-12)

    def test_three_conversions_after_release(self):
        # Valid of the third conversion comes 16 + 24 cycles after release.
        self.assertGreater(self.times["end"] - self.times["release"], 40 * converter.PERIOD)


class Readings(FileTestCase):
    suffix = ".log"

    def test_known_reading(self):
        log = self.write("noise\nreading mean_power 5.848e-04\nreading mean_common_mode 0.907\n")
        self.assertAlmostEqual(converter.reading(log, "mean_power"), 5.848e-4)
        self.assertAlmostEqual(converter.reading(log, "mean_common_mode"), 0.907)

    def test_missing_reading_fails(self):
        log = self.write("reading mean_common_mode 0.907\n")
        with self.assertRaises(measure.MeasureError):
            converter.reading(log, "mean_power")

    def test_garbled_reading_fails(self):
        log = self.write("reading mean_power failed\n")
        with self.assertRaises(measure.MeasureError):
            converter.reading(log, "mean_power")

    def test_missing_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            converter.reading("/nonexistent/ngspice.log", "mean_power")

    def test_weights_in_lsb(self):
        log = self.write("calibrated weight 1 65213\ncalibrated weight 14 13\ncalibrated offset -512\n")
        found = converter.weights(log)
        self.assertAlmostEqual(found[1], 65213 / 256)
        self.assertAlmostEqual(found[14], 13 / 256)
        self.assertAlmostEqual(found[0], -2.0)


class Prepare(unittest.TestCase):
    def test_stimulus_and_schedule_written(self):
        with tempfile.TemporaryDirectory() as folder:
            converter.prepare(folder)
            with open(os.path.join(folder, "stimulus.spice")) as handle:
                text = handle.read()
            with open(os.path.join(folder, "schedule.json")) as handle:
                times = json.load(handle)
        self.assertIn("vsrc_vinp", text)
        self.assertIn("wrdata codes.txt", text)
        self.assertIn(f"{times['end']:.6g}", text)


class LogicDelay(unittest.TestCase):
    def test_slow_and_fast_reach_the_budget(self):
        # The latest control then reaches its latch 3.9 ns after the clk pin
        self.assertAlmostEqual(converter.logic_delay("ss") + converter.DRIVE_ARRIVAL["ss"], 3.9e-9, delta=1e-15)
        self.assertAlmostEqual(converter.logic_delay("ff") + converter.DRIVE_ARRIVAL["ff"], 3.9e-9, delta=1e-15)

    def test_typical_runs_without_delay(self):
        self.assertLess(converter.logic_delay("tt"), 1e-11)

    def test_drive_weakest_at_slow(self):
        self.assertEqual(timing.drive("ss"), 6800.0)
        self.assertLess(timing.drive("ff"), timing.drive("tt"))
        with self.assertRaises(measure.MeasureError):
            timing.drive("nokit")

    def test_delay_written_into_the_stimulus(self):
        previous = os.environ.get("SIGNOFF_PROCESS")
        os.environ["SIGNOFF_PROCESS"] = "ss"
        try:
            with tempfile.TemporaryDirectory() as folder:
                converter.prepare(folder)
                with open(os.path.join(folder, "stimulus.spice")) as handle:
                    text = handle.read()
        finally:
            if previous is None:
                del os.environ["SIGNOFF_PROCESS"]
            else:
                os.environ["SIGNOFF_PROCESS"] = previous
        delay = 3.9e-9 - converter.DRIVE_ARRIVAL["ss"]
        self.assertIn(f".param logic_delay={delay:.4g} logic_drive=6800", text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
