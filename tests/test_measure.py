"""Measurement tests"""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
from scratch_files import FileTestCase  # noqa: E402
from measure import MeasureError  # noqa: E402


def ramp_pulse(t, start, width, edge=1e-9, high=1.0):
    """Trapezoid pulse sampled at t."""
    if t < start or t > start + width + edge:
        return 0.0
    if t < start + edge:
        return high * (t - start) / edge
    if t > start + width:
        return high * (1 - (t - start - width) / edge)
    return high


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


class ReadTable(FileTestCase):
    suffix = ".txt"

    def test_known_table(self):
        path = self.write(" 0.0 1.5 0.0 2.5\n 1e-9 1.6 1e-9 -2.5\n")
        self.assertEqual(measure.read_table(path, 4), [[0.0, 1.5, 0.0, 2.5], [1e-9, 1.6, 1e-9, -2.5]])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table("/nonexistent/waves.txt", 2)

    def test_garbled_value_fails(self):
        path = self.write("0 1\n1e-9 nan-ish\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, 2)

    def test_wrong_column_count_fails(self):
        path = self.write("0 1\n1e-9 1 2\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, 2)

    def test_time_backwards_fails(self):
        path = self.write("0 1\n2e-9 1\n1e-9 1\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, 2)

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(self.write(""), 2)


class StrobedCodes(unittest.TestCase):
    def waves(self, pulses):
        times = grid(2e-6, 0.5e-9)
        valid = [max(ramp_pulse(t, start, 160e-9) for start, _ in pulses) for t in times]
        code = []
        for t in times:
            value = 0.0
            for start, number in pulses:
                if t >= start - 2e-9:
                    value = number
            code.append(value)
        return times, valid, code

    def test_known_codes(self):
        times, valid, code = self.waves([(200e-9, 768), (1000e-9, 3)])
        codes = measure.strobed_codes(times, valid, code)
        self.assertEqual([value for _, value in codes], [768, 3])
        self.assertAlmostEqual(codes[0][0], 200.5e-9, delta=0.2e-9)

    def test_garbled_code_fails(self):
        times, valid, code = self.waves([(200e-9, 768)])
        code = [value + 0.4 for value in code]
        with self.assertRaises(MeasureError):
            measure.strobed_codes(times, valid, code)

    def test_unfinished_pulse_fails(self):
        times, valid, code = self.waves([(200e-9, 768)])
        valid = [1.0 if t > 1.9e-6 else value for t, value in zip(times, valid)]
        with self.assertRaises(MeasureError):
            measure.strobed_codes(times, valid, code)


class ConversionErrors(unittest.TestCase):
    schedule = [(0.0, -0.3), (2e-6, 0.3), (4e-6, 0.0)]

    def test_ideal_code(self):
        self.assertAlmostEqual(measure.ideal_code(0.3), 768.0, places=9)
        self.assertAlmostEqual(measure.ideal_code(-0.3), 256.0, places=9)
        self.assertAlmostEqual(measure.ideal_code(0.0), 512.0, places=9)

    def test_known_errors(self):
        codes = [(1.9e-6, 255), (3.9e-6, 770), (5.9e-6, 512)]
        errors = measure.conversion_errors(codes, self.schedule, latency=1e-6, settle=50e-9)
        self.assertEqual([round(error, 6) for _, _, error in errors], [-1.0, 2.0, 0.0])
        self.assertAlmostEqual(measure.worst_error(errors), 2.0)

    def test_swapped_sign_is_caught(self):
        codes = [(1.9e-6, 768), (3.9e-6, 256), (5.9e-6, 512)]
        errors = measure.conversion_errors(codes, self.schedule, latency=1e-6, settle=50e-9)
        self.assertAlmostEqual(measure.worst_error(errors), 512.0)

    def test_worst_in_both_orders(self):
        first = [(0.1, 1, -3.5), (0.2, 2, 1.0)]
        self.assertEqual(measure.worst_error(first), 3.5)
        self.assertEqual(measure.worst_error(list(reversed(first))), 3.5)
        second = [(0.1, 1, 1.0), (0.2, 2, -3.5)]
        self.assertEqual(measure.worst_error(second), 3.5)

    def test_missing_input_fails(self):
        codes = [(1.9e-6, 256), (3.9e-6, 768)]
        with self.assertRaises(MeasureError):
            measure.conversion_errors(codes, self.schedule, latency=1e-6, settle=50e-9)

    def test_sample_on_a_step_fails(self):
        codes = [(3.02e-6, 768)]
        with self.assertRaises(MeasureError):
            measure.conversion_errors(codes, self.schedule, latency=1e-6, settle=50e-9)

    def test_no_conversions_fails(self):
        with self.assertRaises(MeasureError):
            measure.worst_error([])


class ModelDifferences(FileTestCase):
    ERRORS = [(-0.55, 43, 0.3), (0.07, 572, -0.2), (0.56, 990, 0.1)]

    def write_run(self, lines):
        return self.write("\n".join(lines) + "\n")

    def test_reads_codes_and_takes_the_signed_difference(self):
        path = self.write_run(["model input -0.550 code 44", "model input 0.070 code 572",
                               "model input 0.560 code 988", "model done"])
        model = measure.read_model_codes(path)
        differences = measure.model_differences(self.ERRORS, model)
        self.assertEqual([difference for *_, difference in differences], [1, 0, -2])
        self.assertEqual(measure.worst_difference(differences), 2)

    def test_worst_in_both_orders(self):
        low = (-0.55, 43, 44, 1)
        high = (0.56, 990, 987, -3)
        self.assertEqual(measure.worst_difference([low, high]), 3)
        self.assertEqual(measure.worst_difference([high, low]), 3)

    def test_missing_input_fails(self):
        path = self.write_run(["model input -0.550 code 44", "model input 0.560 code 988", "model done"])
        with self.assertRaises(MeasureError):
            measure.model_differences(self.ERRORS, measure.read_model_codes(path))

    def test_unfinished_run_fails(self):
        path = self.write_run(["model input -0.550 code 44"])
        with self.assertRaises(MeasureError):
            measure.read_model_codes(path)

    def test_garbled_line_fails(self):
        path = self.write_run(["model input -0.550 code x4", "model done"])
        with self.assertRaises(MeasureError):
            measure.read_model_codes(path)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_model_codes(os.path.join(os.path.dirname(self.write("")), "absent-model.log"))


class WakeTime(unittest.TestCase):
    def test_first_close_code(self):
        codes = [(1e-6, 990), (5e-6, 960), (6e-6, 992), (7e-6, 991), (9e-6, 990)]
        seconds, found = measure.wake_time(codes, release=4.5e-6, reference=990)
        self.assertTrue(found)
        self.assertAlmostEqual(seconds, 2.5e-6)

    def test_none_close_is_a_bound(self):
        codes = [(5e-6, 960), (7e-6, 970)]
        seconds, found = measure.wake_time(codes, release=4.5e-6, reference=990)
        self.assertFalse(found)
        self.assertAlmostEqual(seconds, 2.5e-6)

    def test_nothing_after_release_fails(self):
        with self.assertRaises(MeasureError):
            measure.wake_time([(1e-6, 990)], release=4.5e-6, reference=990)


class SettlingTime(unittest.TestCase):
    def exponential(self, sign, tau=7e-9):
        times = grid(200e-9, 0.05e-9)
        values = [0.9 + (sign * 0.5 * (1 - math.exp(-(t - 10e-9) / tau)) if t > 10e-9 else 0.0) for t in times]
        return times, values

    def test_known_exponential(self):
        times, values = self.exponential(+1)
        seconds, step = measure.settling_time(times, values, 10e-9, 190e-9, 1e-3)
        self.assertAlmostEqual(seconds, 7e-9 * math.log(1000), delta=0.2e-9)
        self.assertAlmostEqual(step, 0.5, delta=1e-6)

    def test_falling_step(self):
        times, values = self.exponential(-1)
        seconds, _ = measure.settling_time(times, values, 10e-9, 190e-9, 1e-3)
        self.assertAlmostEqual(seconds, 7e-9 * math.log(1000), delta=0.2e-9)

    def test_fraction_matters(self):
        times, values = self.exponential(+1)
        tight, _ = measure.settling_time(times, values, 10e-9, 190e-9, 1e-3)
        loose, _ = measure.settling_time(times, values, 10e-9, 190e-9, 2e-3)
        self.assertAlmostEqual(tight - loose, 7e-9 * math.log(2), delta=0.2e-9)

    def test_ringing_counts_last_exit(self):
        times = grid(200e-9, 0.05e-9)
        values = [1.0 - math.exp(-t / 5e-9) + (0.01 if 60e-9 < t < 61e-9 else 0.0) for t in times]
        seconds, _ = measure.settling_time(times, values, 0.0, 190e-9, 1e-3)
        self.assertAlmostEqual(seconds, 61e-9, delta=0.1e-9)

    def test_no_step_fails(self):
        times = grid(100e-9, 1e-9)
        with self.assertRaises(MeasureError):
            measure.settling_time(times, [0.9] * len(times), 10e-9, 90e-9, 1e-3)

    def test_window_outside_fails(self):
        times, values = self.exponential(+1)
        with self.assertRaises(MeasureError):
            measure.settling_time(times, values, 10e-9, 300e-9, 1e-3)


class CycleSettling(unittest.TestCase):
    period = 1 / 6e6
    start = 10e-9

    def cycle(self, shape):
        times = grid(self.start + self.period, 0.05e-9)
        values = [0.9 + (shape(t - self.start) if t > self.start else 0.0) for t in times]
        return times, values

    def measure(self, times, values):
        strobe = self.start + self.period / 2
        settled_at = self.start + self.period - 1e-9
        return measure.cycle_settling(times, values, self.start, strobe, settled_at, 1e-3)

    def test_settled_value_not_strobe_value(self):
        # Against the value at the strobe this exponential reads 68.7 ns.
        tau = 10.5e-9
        times, values = self.cycle(lambda t: 0.5 * (1 - math.exp(-t / tau)))
        seconds, step, error = self.measure(times, values)
        self.assertAlmostEqual(seconds, tau * math.log(1000), delta=0.1e-9)
        self.assertAlmostEqual(step, 0.5, delta=1e-6)
        self.assertAlmostEqual(error, -math.exp(-(self.period / 2) / tau), delta=1e-5)

    def test_falling_step_has_the_same_error_sign(self):
        tau = 10.5e-9
        times, values = self.cycle(lambda t: -0.5 * (1 - math.exp(-t / tau)))
        seconds, _, error = self.measure(times, values)
        self.assertAlmostEqual(seconds, tau * math.log(1000), delta=0.1e-9)
        self.assertLess(error, 0)

    def test_slow_tail_sets_the_time(self):
        # 0.3% of the step arrives with 60 ns, and the measure must follow it
        # to the settled value: about 62.5 ns, where the fast part alone
        # settles in 48 ns.
        def shape(t):
            return 1 - math.exp(-t / 7e-9) + 0.003 * (1 - math.exp(-t / 60e-9))
        times, values = self.cycle(shape)
        seconds, step, _ = self.measure(times, values)
        final = shape(self.period - 1e-9)
        low, high = 0.0, 150e-9
        for _ in range(60):
            middle = (low + high) / 2
            if final - shape(middle) > 1e-3 * step:
                low = middle
            else:
                high = middle
        self.assertAlmostEqual(seconds, low, delta=0.1e-9)
        self.assertGreater(seconds, 60e-9)

    def test_kick_after_the_strobe_is_left_out(self):
        tau = 7e-9
        kick = self.period / 2 + 5e-9

        def shape(t):
            return 0.5 * (1 - math.exp(-t / tau)) - (0.01 * math.exp(-(t - kick) / 5e-9) if t > kick else 0.0)
        times, values = self.cycle(shape)
        seconds, _, _ = self.measure(times, values)
        self.assertAlmostEqual(seconds, tau * math.log(1000), delta=0.1e-9)

    def test_unsettled_at_the_strobe_reads_the_strobe(self):
        tau = 20e-9
        times, values = self.cycle(lambda t: 0.5 * (1 - math.exp(-t / tau)))
        seconds, _, error = self.measure(times, values)
        self.assertAlmostEqual(seconds, self.period / 2, delta=0.1e-9)
        self.assertLess(error, -1e-3)

    def test_overshoot_is_positive(self):
        times, values = self.cycle(lambda t: 0.5 * (1 - math.exp(-t / 5e-9)) + 0.01 * math.exp(-t / 30e-9))
        _, _, error = self.measure(times, values)
        self.assertGreater(error, 0)

    def test_strobe_outside_the_cycle_fails(self):
        times, values = self.cycle(lambda t: 0.5 * (1 - math.exp(-t / 5e-9)))
        with self.assertRaises(MeasureError):
            measure.cycle_settling(times, values, self.start, self.start + self.period, self.start + 100e-9, 1e-3)


class Conduction(unittest.TestCase):
    def test_nmos_line_conducts_above_its_threshold(self):
        times, values = measure.conduction(([0.0, 1e-9], [0.0, 1.8]), 1.2)
        self.assertEqual(times, [0.0, 1e-9])
        self.assertAlmostEqual(values[0], -1.2)
        self.assertAlmostEqual(values[1], 0.6)

    def test_pmos_line_conducts_below_its_threshold(self):
        rising_gate = ([0.0, 1e-9, 2e-9], [0.0, 0.9, 1.8])
        times, values = measure.conduction(rising_gate, 0.45, pmos=True)
        self.assertAlmostEqual(values[0], 0.45)
        self.assertAlmostEqual(values[2], -1.35)
        turned_off = measure.crossings(times, values, 0.0, rising=False)
        self.assertEqual(len(turned_off), 1)
        self.assertAlmostEqual(turned_off[0], 0.5e-9, delta=1e-15)

    def test_empty_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.conduction(([], []), 1.0)


class EarlyMoves(unittest.TestCase):
    def line(self, falls, rises):
        times = grid(400e-9, 0.1e-9)
        values = []
        for t in times:
            value = 1.8
            for fall, rise in zip(falls, rises):
                if fall <= t < rise:
                    value = 0.0
            values.append(value)
        return times, values

    def test_top_plate_first_passes(self):
        top = self.line([100.5e-9], [104e-9])
        other = self.line([102e-9], [104.5e-9])
        count, lead = measure.early_moves([100e-9], [[top]], [other], 0.9, 10e-9)
        self.assertEqual(count, 0)
        self.assertAlmostEqual(lead, 1.5e-9, delta=0.11e-9)

    def test_early_line_is_counted(self):
        top = self.line([101.5e-9], [104e-9])
        other = self.line([100.5e-9], [104.5e-9])
        count, lead = measure.early_moves([100e-9], [[top]], [other], 0.9, 10e-9)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(lead, -1e-9, delta=0.11e-9)

    def test_switch_opens_with_its_last_device(self):
        nmos = self.line([100.5e-9], [104e-9])
        pmos = self.line([101.5e-9], [104e-9])
        other = self.line([101e-9], [104.5e-9])
        for devices in ([nmos, pmos], [pmos, nmos]):
            count, lead = measure.early_moves([100e-9], [devices], [other], 0.9, 10e-9)
            self.assertEqual(count, 1)
            self.assertAlmostEqual(lead, -0.5e-9, delta=0.11e-9)

    def test_top_plates_open_with_the_last_switch(self):
        first = self.line([100.5e-9], [104e-9])
        second = self.line([101.5e-9], [104e-9])
        other = self.line([101e-9], [104.5e-9])
        for switches in ([[first], [second]], [[second], [first]]):
            count, lead = measure.early_moves([100e-9], switches, [other], 0.9, 10e-9)
            self.assertEqual(count, 1)
            self.assertAlmostEqual(lead, -0.5e-9, delta=0.11e-9)

    def test_top_plate_device_closing_early_is_counted(self):
        top = self.line([101.5e-9], [104e-9])
        closing = self.line([0.0], [100.8e-9])
        other = self.line([102e-9], [104.5e-9])
        count, _ = measure.early_moves([100e-9], [[top], [closing]], [other], 0.9, 10e-9)
        self.assertEqual(count, 1)

    def test_move_outside_the_gap_is_counted(self):
        top = self.line([100.5e-9], [104e-9])
        other = self.line([150e-9], [300e-9])
        count, _ = measure.early_moves([100e-9], [[top]], [other], 0.9, 10e-9)
        self.assertEqual(count, 2)

    def test_no_top_plate_fails(self):
        top = self.line([], [])
        with self.assertRaises(MeasureError):
            measure.early_moves([100e-9], [[top]], [top], 0.9, 10e-9)


class SmallestGap(unittest.TestCase):
    def line(self, falls, rises):
        return EarlyMoves.line(self, falls, rises)

    def test_known_gap(self):
        first = self.line([100.5e-9, 300.5e-9], [104e-9, 303e-9])
        second = self.line([101e-9, 301e-9], [104.5e-9, 304e-9])
        gap = measure.smallest_gap([100e-9, 300e-9], [first, second], 0.9, 10e-9)
        self.assertAlmostEqual(gap, 2.0e-9, delta=0.11e-9)

    def test_smallest_in_both_orders(self):
        wide = self.line([100.5e-9], [106e-9])
        narrow = self.line([300.5e-9], [302e-9])
        for edges in ([100e-9, 300e-9], [300e-9, 100e-9]):
            gap = measure.smallest_gap(edges, [wide, narrow], 0.9, 10e-9)
            self.assertAlmostEqual(gap, 1.5e-9, delta=0.11e-9)

    def test_no_closing_fails(self):
        line = self.line([100.5e-9], [350e-9])
        with self.assertRaises(MeasureError):
            measure.smallest_gap([100e-9], [line], 0.9, 10e-9)


class ShortClearance(unittest.TestCase):
    def line(self, falls, rises):
        return EarlyMoves.line(self, falls, rises)

    def pulse(self, rises, falls):
        times, values = EarlyMoves.line(self, rises, falls)
        return times, [1.8 - value for value in values]

    def check(self, short, lines, edges=(100e-9,)):
        return measure.short_clearance(list(edges), short, lines, 0.9, 10e-9)

    def test_known_clearance(self):
        top_sum = self.line([101e-9], [106e-9])
        overlaps, clearance, pulses, width = self.check([self.pulse([102e-9], [104e-9])], [top_sum])
        self.assertEqual((overlaps, pulses), (0, 1))
        self.assertAlmostEqual(clearance, 1e-9, delta=0.11e-9)
        self.assertAlmostEqual(width, 2e-9, delta=0.11e-9)

    def test_smaller_side_in_both_orders(self):
        top_sum = self.line([101e-9], [106e-9])
        for rise, fall in ((102e-9, 104e-9), (103e-9, 105e-9)):
            overlaps, clearance, _, _ = self.check([self.pulse([rise], [fall])], [top_sum])
            self.assertEqual(overlaps, 0)
            self.assertAlmostEqual(clearance, 1e-9, delta=0.11e-9)

    def test_pulse_spans_both_devices(self):
        top_sum = self.line([101e-9], [106e-9])
        nmos = self.pulse([102e-9], [104e-9])
        pmos = self.pulse([102.5e-9], [104.6e-9])
        for devices in ([nmos, pmos], [pmos, nmos]):
            overlaps, clearance, _, width = self.check(devices, [top_sum])
            self.assertEqual(overlaps, 0)
            self.assertAlmostEqual(clearance, 1e-9, delta=0.11e-9)
            self.assertAlmostEqual(width, 2.6e-9, delta=0.11e-9)

    def test_late_device_overlaps(self):
        top_sum = self.line([101e-9], [106e-9])
        nmos = self.pulse([102e-9], [104e-9])
        pmos = self.pulse([102e-9], [106.5e-9])
        overlaps, clearance, _, _ = self.check([nmos, pmos], [top_sum])
        self.assertEqual(overlaps, 1)
        self.assertAlmostEqual(clearance, -0.5e-9, delta=0.11e-9)

    def test_shortest_pulse_in_both_orders(self):
        top_sum = self.line([101e-9, 301e-9], [108e-9, 308e-9])
        short = self.pulse([102e-9, 302e-9], [106e-9, 303.5e-9])
        for edges in ((100e-9, 300e-9), (300e-9, 100e-9)):
            _, _, pulses, width = self.check([short], [top_sum], edges)
            self.assertEqual(pulses, 2)
            self.assertAlmostEqual(width, 1.5e-9, delta=0.11e-9)

    def test_late_opening_and_early_closing_overlap(self):
        short = self.pulse([102e-9], [104e-9])
        for fall, rise, expected in ((103e-9, 106e-9, -1e-9), (101e-9, 103.5e-9, -0.5e-9)):
            top_sum = self.line([fall], [rise])
            overlaps, clearance, _, _ = self.check([short], [top_sum])
            self.assertEqual(overlaps, 1)
            self.assertAlmostEqual(clearance, expected, delta=0.11e-9)

    def test_line_held_on_overlaps(self):
        overlaps, _, _, _ = self.check([self.pulse([102e-9], [104e-9])], [self.line([], [])])
        self.assertEqual(overlaps, 1)

    def test_short_held_on_overlaps(self):
        top_sum = self.line([101e-9, 301e-9], [106e-9, 306e-9])
        pulsing = self.pulse([302e-9], [304e-9])
        stuck = self.pulse([0.0], [400e-9])
        overlaps, _, pulses, _ = self.check([pulsing, stuck], [top_sum], (100e-9, 300e-9))
        self.assertEqual((overlaps, pulses), (2, 1))

    def test_edge_without_pulse_is_skipped(self):
        top_sum = self.line([101e-9, 301e-9], [106e-9, 306e-9])
        short = self.pulse([102e-9], [104e-9])
        overlaps, clearance, pulses, _ = self.check([short], [top_sum], (100e-9, 300e-9))
        self.assertEqual((overlaps, pulses), (0, 1))
        self.assertAlmostEqual(clearance, 1e-9, delta=0.11e-9)

    def test_two_pulses_after_one_edge_fail(self):
        top_sum = self.line([101e-9], [108e-9])
        short = self.pulse([102e-9, 105e-9], [103e-9, 106e-9])
        with self.assertRaises(MeasureError):
            self.check([short], [top_sum])

    def test_missing_pulse_fails(self):
        top_sum = self.line([101e-9], [106e-9])
        with self.assertRaises(MeasureError):
            self.check([self.pulse([], [])], [top_sum])


if __name__ == "__main__":
    unittest.main(verbosity=2)
