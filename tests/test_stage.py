"""Residue stage testbench tests"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
import stage  # noqa: E402
import stage_pattern as pattern  # noqa: E402


def settled_values(hold_gain=1.001, hold_offset=0.001, radix_a=1.92, dac_a=0.57, offset_a=0.004,
                   radix_b=1.935, dac_b=0.58, offset_b=-0.002):
    """Settled residues of the three conversions for a stage with known figures."""
    values = {}
    for index, (volts, decision_a, decision_b, decision_last) in enumerate(pattern.CONVERSIONS):
        first = radix_a * (volts + hold_offset) - decision_a * dac_a
        second = radix_b * first - decision_b * dac_b + offset_b
        values[stage.HOLDS[index]] = hold_gain * volts + hold_offset
        values[stage.AMPLIFY_A[index]] = first
        values[stage.AMPLIFY_B[index]] = second
        if index < len(stage.AMPLIFY_LAST):
            values[stage.AMPLIFY_LAST[index]] = radix_a * second - decision_last * dac_a + offset_a
    return values


class StageFigures(unittest.TestCase):
    def test_known_stage(self):
        print("stage figures of a known stage")
        figures = stage.stage_figures(settled_values())
        expected = {"hold_gain": 1.001, "input_offset": 0.001, "radix_a": 1.92, "dac_a": 0.57,
                    "threshold_a": 0.004, "radix_b": 1.935, "dac_b": 0.58, "threshold_b": -0.002}
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=1e-9, msg=name)

    def test_banks_are_not_swapped(self):
        figures = stage.stage_figures(settled_values(radix_a=1.90, radix_b=1.95, offset_a=0.01, offset_b=-0.01))
        self.assertAlmostEqual(figures["radix_a"], 1.90, delta=1e-9)
        self.assertAlmostEqual(figures["radix_b"], 1.95, delta=1e-9)
        self.assertGreater(figures["threshold_a"], 0)
        self.assertLess(figures["threshold_b"], 0)

    def test_input_offset_is_not_a_bank_offset(self):
        # An offset taken at sampling passes through bank A amplified by its
        # radix and shifts no threshold of its own.
        figures = stage.stage_figures(settled_values(hold_offset=0.005, offset_a=0.0, offset_b=0.0))
        self.assertAlmostEqual(figures["input_offset"], 0.005, delta=1e-9)
        self.assertAlmostEqual(figures["threshold_a"], 0.0, delta=1e-9)
        self.assertAlmostEqual(figures["threshold_b"], 0.0, delta=1e-9)

    def test_dac_sign_is_kept(self):
        figures = stage.stage_figures(settled_values(dac_a=-0.57))
        self.assertAlmostEqual(figures["dac_a"], -0.57, delta=1e-9)

    def test_missing_cycle_fails(self):
        values = settled_values()
        del values[stage.AMPLIFY_B[1]]
        with self.assertRaises(measure.MeasureError):
            stage.stage_figures(values)

    def test_equal_residues_fail(self):
        values = settled_values()
        values[stage.AMPLIFY_A[2]] = values[stage.AMPLIFY_A[1]]
        with self.assertRaises(measure.MeasureError):
            stage.stage_figures(values)


class Stimulus(unittest.TestCase):
    def test_committed_stimuli_are_current(self):
        print("regenerating the stage and wake-up stimuli")
        folder = os.path.dirname(pattern.__file__)
        with tempfile.TemporaryDirectory() as scratch:
            for name, (sequence, time_step) in pattern.STIMULI.items():
                path = os.path.join(scratch, name)
                pattern.write(path, sequence(), time_step)
                with open(path) as handle, open(os.path.join(folder, name)) as committed:
                    self.assertEqual(committed.read(), handle.read(), msg=name)

    def test_run_covers_every_cycle_read(self):
        print("checking the cycles that bench/stage.py reads")
        sequence = pattern.cycles()
        read = stage.HOLDS + stage.AMPLIFY_A + stage.AMPLIFY_B + stage.AMPLIFY_LAST + stage.SETTLED_CYCLES
        for cycle in read:
            self.assertLess(cycle + 1, len(sequence), msg=f"cycle {cycle}")
            self.assertLess(stage.settled_at(cycle), pattern.stop_time(sequence), msg=f"cycle {cycle}")

    def test_cycles_read_have_their_configurations(self):
        sequence = pattern.cycles()
        for index, (_, decision_a, decision_b, decision_last) in enumerate(pattern.CONVERSIONS):
            self.assertEqual(sequence[stage.HOLDS[index]].controls, pattern.HOLD)
            self.assertEqual(sequence[stage.AMPLIFY_A[index]].controls, pattern.amplify_a(decision_a))
            self.assertEqual(sequence[stage.AMPLIFY_B[index]].controls, pattern.amplify_b(decision_b))
            if index < len(stage.AMPLIFY_LAST):
                self.assertEqual(sequence[stage.AMPLIFY_LAST[index]].controls, pattern.amplify_a(decision_last))
        self.assertEqual(sequence[-1].controls, pattern.IDLE)

    def test_reset_ends_before_the_first_sample(self):
        sequence = pattern.cycles()
        self.assertTrue(sequence[0].reset)
        self.assertFalse(any(cycle.reset for cycle in sequence[pattern.IDLE_CYCLES:]))
        self.assertEqual(sequence[pattern.IDLE_CYCLES].controls, pattern.SAMPLE)

    def test_wake_conversions_match(self):
        # The first conversion after release repeats exactly in the second.
        sequence = pattern.wake_cycles()
        first = pattern.POWER_DOWN_CYCLES + 2
        self.assertTrue(all(cycle.power_down for cycle in sequence[:pattern.POWER_DOWN_CYCLES]))
        self.assertFalse(any(cycle.power_down for cycle in sequence[pattern.POWER_DOWN_CYCLES:]))
        length = pattern.CONVERSION_CYCLES
        self.assertEqual(sequence[first:first + length], sequence[first + length:first + 2 * length])
        self.assertFalse(sequence[first].reset)

    def test_controls_move_after_each_edge(self):
        # Every control moves once, CONTROL_DELAY after the edge of the cycle
        # whose configuration it then holds.
        print("checking the control edges against the cycles")
        sequence = pattern.cycles()
        for name in pattern.CONTROLS:
            points = pattern.level_points(sequence, lambda cycle: name in cycle.controls)
            self.assertEqual(points[0], (0.0, int(name in sequence[0].controls)))
            for (start, before), (end, after) in zip(points[1::2], points[2::2]):
                cycle = round((start - pattern.CONTROL_DELAY - pattern.FIRST_EDGE) / pattern.PERIOD)
                self.assertAlmostEqual(start, pattern.edge(cycle) + pattern.CONTROL_DELAY, delta=1e-15)
                self.assertAlmostEqual(end - start, pattern.CONTROL_RAMP, delta=1e-15)
                self.assertEqual(before, int(name in sequence[cycle - 1].controls), msg=f"{name} cycle {cycle}")
                self.assertEqual(after, int(name in sequence[cycle].controls), msg=f"{name} cycle {cycle}")
                self.assertNotEqual(before, after)

    def test_a_line_that_stays_on_does_not_move(self):
        # b_top_vcm is on in the sample and the hold, so its control holds
        # still and the clock generator alone opens it in the gap.
        sequence = pattern.cycles()
        first, hold = pattern.IDLE_CYCLES, pattern.IDLE_CYCLES + 1
        self.assertIn("b_top_vcm", sequence[first].controls)
        self.assertIn("b_top_vcm", sequence[hold].controls)
        points = pattern.level_points(sequence, lambda cycle: "b_top_vcm" in cycle.controls)
        self.assertFalse([time for time, _ in points if pattern.edge(first) < time < pattern.edge(hold + 1)])

    def test_requests_follow_reset_and_power_down(self):
        sequence = pattern.wake_cycles()
        release = pattern.edge(pattern.POWER_DOWN_CYCLES) + pattern.CONTROL_DELAY
        points = pattern.level_points(sequence, lambda cycle: cycle.power_down)
        self.assertEqual(points, [(0.0, 1), (release, 1), (release + pattern.CONTROL_RAMP, 0)])
        points = pattern.level_points(sequence, lambda cycle: cycle.reset)
        end = pattern.edge(pattern.POWER_DOWN_CYCLES + 2) + pattern.CONTROL_DELAY
        self.assertEqual(points, [(0.0, 1), (end, 1), (end + pattern.CONTROL_RAMP, 0)])

    def test_every_control_of_the_clock_generator_is_driven(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = os.path.join(scratch, "stimulus.spice")
            pattern.write(path, pattern.cycles(), 1e-9)
            with open(path) as handle:
                text = handle.read()
        for name in [f"ctl_{control}" for control in pattern.CONTROLS] + ["pd_request", "cmfb_request"]:
            self.assertIn(f" logic_{name} {name} {pattern.CONTROL_DRIVE}\n", text, msg=name)
        self.assertNotIn("vline_", text)


if __name__ == "__main__":
    unittest.main()
