"""Switch timing script tests"""

import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import timing  # noqa: E402
from measure import MeasureError  # noqa: E402
from scratch_files import FileTestCase  # noqa: E402


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def steps(changes, start=0.0, stop=400e-9, high=1.8):
    """A wave that switches at each (time, level) with a 0.2 ns ramp."""
    times = grid(stop, 0.05e-9)
    values = []
    for t in times:
        value = start
        for when, level in changes:
            if t >= when + 0.2e-9:
                value = level
            elif t > when:
                value = value + (level - value) * (t - when) / 0.2e-9
        values.append(value)
    return times, values


class LatestArrival(unittest.TestCase):
    def test_known_arrival(self):
        early = steps([(101e-9, 1.8)])
        late = steps([(103e-9, 1.8)])
        delay = timing.latest_arrival([100e-9], [early, late], 0.9, 20e-9)
        self.assertAlmostEqual(delay, 3.1e-9, delta=0.02e-9)

    def test_latest_in_both_orders(self):
        first = steps([(101e-9, 1.8), (302e-9, 0.0)])
        second = steps([(104e-9, 1.8)])
        for controls in ([first, second], [second, first]):
            for edges in ([100e-9, 300e-9], [300e-9, 100e-9]):
                delay = timing.latest_arrival(edges, controls, 0.9, 20e-9)
                self.assertAlmostEqual(delay, 4.1e-9, delta=0.02e-9)

    def test_falling_control_counts(self):
        falling = steps([(105e-9, 0.0)], start=1.8)
        delay = timing.latest_arrival([100e-9], [falling], 0.9, 20e-9)
        self.assertAlmostEqual(delay, 5.1e-9, delta=0.02e-9)

    def test_move_outside_the_window_is_ignored(self):
        control = steps([(101e-9, 1.8), (200e-9, 0.0)])
        delay = timing.latest_arrival([100e-9], [control], 0.9, 20e-9)
        self.assertAlmostEqual(delay, 1.1e-9, delta=0.02e-9)

    def test_no_move_fails(self):
        with self.assertRaises(MeasureError):
            timing.latest_arrival([100e-9], [steps([])], 0.9, 20e-9)


class LatchClose(unittest.TestCase):
    def test_known_close(self):
        latch = steps([(103e-9, 1.8), (105e-9, 0.0), (303e-9, 1.8), (304e-9, 0.0)])
        for edges in ([100e-9, 300e-9], [300e-9, 100e-9]):
            delay = timing.latch_close(edges, latch, 0.9, 20e-9)
            self.assertAlmostEqual(delay, 4.1e-9, delta=0.02e-9)

    def test_opening_is_not_closing(self):
        latch = steps([(103e-9, 1.8), (106e-9, 0.0)])
        delay = timing.latch_close([100e-9], latch, 0.9, 20e-9)
        self.assertAlmostEqual(delay, 6.1e-9, delta=0.02e-9)

    def test_missing_close_fails(self):
        latch = steps([(103e-9, 1.8)])
        with self.assertRaises(MeasureError):
            timing.latch_close([100e-9], latch, 0.9, 20e-9)


class StaleLines(unittest.TestCase):
    def test_line_following_its_control_passes(self):
        control = steps([(102e-9, 1.8)])
        line = steps([(106e-9, 1.8)])
        self.assertEqual(timing.stale_lines([100e-9], {"a": line}, {"a": control}, 0.9, 20e-9), 0)

    def test_missed_latch_is_counted(self):
        control = steps([(102e-9, 1.8), (302e-9, 0.0)])
        line = steps([(306e-9, 1.8)])
        lines = {"a": line, "b": control}
        controls = {"a": control, "b": control}
        self.assertEqual(timing.stale_lines([100e-9, 300e-9], lines, controls, 0.9, 20e-9), 2)


class DelayForBudget(FileTestCase):
    def table(self, arrival):
        clk = steps([(100e-9, 1.8), (183e-9, 0.0), (266.7e-9, 1.8)], stop=300e-9)
        control = steps([(100e-9 + arrival, 1.8)], stop=300e-9)
        flat = steps([], stop=300e-9)
        waves = {name: flat for name in timing.PROBES}
        waves["clk"] = clk
        waves[f"control_{timing.CONTROLS[0]}"] = control
        rows = []
        for index, t in enumerate(clk[0]):
            row = []
            for name in timing.PROBES:
                row += [t, waves[name][1][index]]
            rows.append(" ".join(f"{value:.6e}" for value in row))
        return self.write("\n".join(rows) + "\n")

    def setUp(self):
        self.saved = timing.checked_edges
        timing.checked_edges = lambda: [100.1e-9]

    def tearDown(self):
        timing.checked_edges = self.saved

    def test_known_delay(self):
        delay = timing.delay_for_budget(self.table(0.5e-9))
        self.assertAlmostEqual(delay, timing.BUDGET - 0.5e-9, delta=0.02e-9)

    def test_arrival_beyond_budget_fails(self):
        with self.assertRaises(MeasureError):
            timing.delay_for_budget(self.table(timing.BUDGET + 1e-9))

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            timing.delay_for_budget(self.write("0 1.8 0\n1e-9 x 1\n"))


class Stimulus(unittest.TestCase):
    def test_run_covers_the_last_checked_cycle(self):
        print("checking the switch timing run length")
        path = os.path.join(os.path.dirname(timing.__file__), "timing_stimulus.sp")
        with open(path) as handle:
            stop = re.search(r"^\.tran\s+\S+\s+(\S+)u", handle.read(), re.MULTILINE).group(1)
        stop = float(stop) * 1e-6
        last = timing.checked_edges()[-1]
        self.assertGreaterEqual(stop, last + timing.PERIOD)
        self.assertLess(stop, last + timing.PERIOD + 20e-9)


if __name__ == "__main__":
    unittest.main(verbosity=2)
