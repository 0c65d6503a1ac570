"""Switch timing script tests"""

import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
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
        line = steps([(106e-9, 0.6)], start=-1.2)
        self.assertEqual(timing.stale_lines([100e-9], {"a": line}, {"a": control}, 0.9, 20e-9), 0)

    def test_missed_latch_is_counted(self):
        control = steps([(102e-9, 1.8), (302e-9, 0.0)])
        line = steps([(106e-9, 0.6), (306e-9, -1.2)], start=-1.2)
        missed = steps([(306e-9, 0.6)], start=-1.2)
        lines = {"a": missed, "b": line}
        controls = {"a": control, "b": control}
        self.assertEqual(timing.stale_lines([100e-9, 300e-9], lines, controls, 0.9, 20e-9), 2)

    def test_pmos_line_is_read_by_its_conduction(self):
        control = steps([(102e-9, 1.8)])
        gate = steps([(106e-9, 0.0)], start=1.8)
        right = measure.conduction(gate, 0.5, pmos=True)
        swapped = measure.conduction(gate, 0.5)
        self.assertEqual(timing.stale_lines([100e-9], {"a_b": right}, {"a_b": control}, 0.9, 20e-9), 0)
        self.assertEqual(timing.stale_lines([100e-9], {"a_b": swapped}, {"a_b": control}, 0.9, 20e-9), 1)


class SwitchDevices(FileTestCase):
    suffix = ".sp"

    def test_devices_of_the_sampling_switches(self):
        print("reading the sampling switches' gate lines")
        devices = timing.switch_devices()
        self.assertEqual(set(devices), set(timing.LINES))
        self.assertIn(("sky130_fd_pr__nfet_01v8_lvt", 4.0, 0.15), devices["a_top_vcm"])
        self.assertIn(("sky130_fd_pr__pfet_01v8", 8.0, 0.15), devices["b_dac_neg_b"])
        self.assertTrue(all("pfet" in model for model, _, _ in devices["sum_short_b"]))

    def swapped(self):
        with open(timing.SWITCHES) as handle:
            text = handle.read()
        return text.replace("xn_a_input_cs_p cs_a_p a_input bus_p", "xn_a_input_cs_p cs_a_p a_input_b bus_p")

    def test_nmos_on_a_pmos_line_fails(self):
        with self.assertRaises(MeasureError):
            timing.switch_devices(self.write(self.swapped()))

    def test_line_without_devices_fails(self):
        with open(timing.SWITCHES) as handle:
            text = "\n".join(row for row in handle.read().splitlines() if " select_vcm_b " not in row)
        with self.assertRaises(MeasureError):
            timing.switch_devices(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            timing.switch_devices("/nonexistent/sampling_switches.sp")


class Thresholds(FileTestCase):
    devices = {line: [("sky130_fd_pr__pfet_01v8_lvt" if line.endswith("_b") else "sky130_fd_pr__nfet_01v8_lvt",
                       4.0, 0.35 if line.endswith("_b") else 0.15)] for line in timing.LINES}

    def test_deck_biases_each_device_where_it_conducts_first(self):
        devices = dict(self.devices)
        devices["a_input"] = [("sky130_fd_pr__nfet_01v8_lvt", 8.0, 0.15)]
        devices["a_input_b"] = [("sky130_fd_pr__pfet_01v8_lvt", 8.0, 0.35)]
        deck = timing.threshold_deck("header.spice", 1.8, devices)
        found, used = timing.probes(devices)
        nmos = found[used["a_input"][0]]
        pmos = found[used["a_input_b"][0]]
        self.assertEqual(nmos[3:], (0.55, False))
        self.assertEqual(pmos[3:], (1.25, True))
        key = used["a_input"][0]
        self.assertIn(f"vdrain_{key} drain_{key} 0 0.6", deck)
        self.assertIn(f"current_{key}={100e-9 * 8 / 0.15:.4g}", deck)
        key = used["a_input_b"][0]
        self.assertIn(f"vdrain_{key} drain_{key} 0 1.2", deck)
        self.assertIn(f"source_{key} vdda sky130_fd_pr__pfet_01v8_lvt", deck)
        self.assertIn("dc vgate 0 1.8", deck)

    def log(self, values):
        found, _ = timing.probes(self.devices)
        return self.write("".join(f"threshold {key} {values.get(key, 0.5)}\n" for key in found))

    def test_line_takes_the_device_that_conducts_first(self):
        devices = dict(self.devices)
        devices["a_cf_out"] = [("sky130_fd_pr__nfet_01v8_lvt", 8.0, 0.15), ("sky130_fd_pr__nfet_01v8_lvt", 20.0, 0.15)]
        devices["a_cf_out_b"] = [("sky130_fd_pr__pfet_01v8_lvt", 8.0, 0.35), ("sky130_fd_pr__pfet_01v8", 8.0, 0.15)]
        found, used = timing.probes(devices)
        for first, second in ((1.1, 1.3), (1.3, 1.1)):
            values = {used["a_cf_out"][0]: first, used["a_cf_out"][1]: second,
                      used["a_cf_out_b"][0]: first - 0.6, used["a_cf_out_b"][1]: second - 0.6}
            path = self.write("".join(f"threshold {key} {values.get(key, 0.5)}\n" for key in found))
            thresholds = timing.read_thresholds(path, devices)
            self.assertAlmostEqual(thresholds["a_cf_out"], 1.1)
            self.assertAlmostEqual(thresholds["a_cf_out_b"], 0.7)

    def test_missing_threshold_fails(self):
        path = self.write("threshold probe0 1.5\n")
        with self.assertRaises(MeasureError):
            timing.read_thresholds(path, self.devices)

    def test_garbled_threshold_fails(self):
        found, _ = timing.probes(self.devices)
        text = "".join(f"threshold {key} 1.5\n" for key in found).replace("1.5", "$&vt_probe0", 1)
        with self.assertRaises(MeasureError):
            timing.read_thresholds(self.write(text), self.devices)


class Equalised(FileTestCase):
    def test_known_share_and_pulse(self):
        path = self.write("noise\nshort equalised before 0.1 after -0.002 on 3.1e-08 off 3.35e-08\n")
        left, width = timing.equalised(path)
        self.assertAlmostEqual(left, 0.02)
        self.assertAlmostEqual(width, 2.5e-9)

    def test_swapped_edges_fail(self):
        path = self.write("short equalised before 0.1 after 0.001 on 3.35e-08 off 3.1e-08\n")
        with self.assertRaises(MeasureError):
            timing.equalised(path)

    def test_no_start_difference_fails(self):
        path = self.write("short equalised before 0 after 0 on 3.1e-08 off 3.35e-08\n")
        with self.assertRaises(MeasureError):
            timing.equalised(path)

    def test_failed_measure_fails(self):
        path = self.write("short equalised before 0.1 after $&after on 3.1e-08 off 3.35e-08\n")
        with self.assertRaises(MeasureError):
            timing.equalised(path)

    def test_missing_result_fails(self):
        with self.assertRaises(MeasureError):
            timing.equalised(self.write("no result\n"))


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
