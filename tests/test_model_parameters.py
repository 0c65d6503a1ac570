"""Tests of the model parameter runs"""

import math
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import model_parameters as parameters  # noqa: E402


class OpenLoopTest(unittest.TestCase):

    def closed(self, radix, dac, sampling, gain):
        # Bank A's fitted slope runs from the sampled input, through the hold
        hold = sampling / (1 + 1 / gain)
        return {"hold_gain": hold, "input_offset": 1e-3,
                "radix_a": hold * radix / (1 + radix / gain), "radix_b": (radix + 0.01) / (1 + (radix + 0.01) / gain),
                "dac_a": dac / (1 + radix / gain), "dac_b": dac / (1 + (radix + 0.01) / gain),
                "threshold_a": 2e-3, "threshold_b": -3e-3}

    def test_round_trip(self):
        print("closed-loop figures of a known stage give back its radix, DAC step and sampling gain")
        gain = 1000.0
        result = parameters.open_loop(self.closed(1.93, 0.5766, 0.9995, gain), gain)
        self.assertAlmostEqual(result["radix_a"], 1.93, places=12)
        self.assertAlmostEqual(result["radix_b"], 1.94, places=12)
        self.assertAlmostEqual(result["dac_a"], 0.5766, places=12)
        self.assertAlmostEqual(result["dac_b"], 0.5766, places=12)
        self.assertAlmostEqual(result["sampling_gain"], 0.9995, places=12)
        self.assertEqual((result["input_offset"], result["threshold_a"], result["threshold_b"]), (1e-3, 2e-3, -3e-3))

    def test_finite_gain_raises_radix(self):
        print("the open-loop radix lies above the closed-loop one by about G^2/A")
        figures = self.closed(1.93, 0.5766, 1.0, 500.0)
        result = parameters.open_loop(figures, 500.0)
        self.assertAlmostEqual(result["radix_a"] - figures["radix_a"] / figures["hold_gain"], 1.93 ** 2 / 500, delta=1e-4)

    def test_dead_amplifier_fails(self):
        print("an OTA gain below 10 fails")
        with self.assertRaises(parameters.ParameterError):
            parameters.open_loop(self.closed(1.93, 0.5766, 1.0, 1000.0), 2.0)


class FitTest(unittest.TestCase):

    def test_cubic(self):
        print("a known cubic through the sampled levels gives back a1 and a3")
        held = [1e-3 + 0.999 * v + 2e-3 * v * v - 2e-4 * v ** 3 for v in parameters.LEVELS]
        a1, a3 = parameters.cubic_fit(parameters.LEVELS, held)
        self.assertAlmostEqual(a1, 0.999, places=9)
        self.assertAlmostEqual(a3, -2e-4, places=9)

    def test_sign_of_compression(self):
        print("a held level that falls short at the top of the range gives a negative a3")
        held = [v - (0.01 if v >= 0.6 else 0.0) for v in parameters.LEVELS]
        self.assertLess(parameters.cubic_fit(parameters.LEVELS, held)[1], 0)

    def test_too_few_levels_fail(self):
        print("four levels are too few")
        with self.assertRaises(parameters.ParameterError):
            parameters.cubic_fit([0, 1, 2, 3], [0, 1, 2, 3])

    def test_repeated_levels_fail(self):
        print("five levels of which only two differ make a singular fit")
        with self.assertRaises(parameters.ParameterError):
            parameters.cubic_fit([0, 0, 0, 1, 1], [0, 0, 0, 1, 1])


class SettlingTest(unittest.TestCase):

    def test_worst_in_both_orders(self):
        print("the strobe error of largest magnitude is taken, in either order, with its sign turned")
        self.assertEqual(parameters.worst_settling([1e-5, -3e-5, 2e-5]), 3e-5)
        self.assertEqual(parameters.worst_settling([2e-5, -3e-5, 1e-5]), 3e-5)
        self.assertEqual(parameters.worst_settling([-1e-5, 4e-5]), -4e-5)
        self.assertEqual(parameters.worst_settling([4e-5, -1e-5]), -4e-5)

    def test_no_cycles_fail(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.worst_settling([])


class NoiseTest(unittest.TestCase):

    def test_sampled_alone(self):
        print("with no residue noise the input noise is the sampled noise")
        self.assertAlmostEqual(parameters.input_noise(100e-6, 0.0), 100e-6, places=15)

    def test_residue_share(self):
        print("residue noise reaches the input divided by G per residue, summed in power")
        gain = 27 / 14
        share = (1 - gain ** -20) / (gain ** 2 - 1)
        self.assertAlmostEqual(parameters.residue_noise_share(), share, places=12)
        expected = math.sqrt(100e-6 ** 2 + 400e-6 ** 2 * share)
        self.assertAlmostEqual(parameters.input_noise(100e-6, 400e-6), expected, places=15)
        self.assertAlmostEqual(parameters.input_noise(0.0, 400e-6), 400e-6 / gain * math.sqrt((1 - gain ** -20) / (1 - gain ** -2)), places=12)

    def test_negative_noise_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.input_noise(-1e-6, 1e-6)


class LogTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_values(self):
        print("every 'name = number' line of a log is read")
        path = self.write("note\namplify_gain_db = 71.5\namplify_gain_db = 69.7\nother = 3\n")
        self.assertEqual(parameters.log_values(path, "amplify_gain_db"), [71.5, 69.7])

    def test_missing_and_garbled_fail(self):
        print("a missing log, a missing value, an empty value and a non-finite value fail")
        with self.assertRaises(parameters.ParameterError):
            parameters.log_values("/nonexistent/run.log", "offset_mv")
        for text in ("offset = 1\n", "offset_mv = \n", "offset_mv = abc\n", "offset_mv = nan\n"):
            with self.assertRaises(parameters.ParameterError):
                parameters.log_values(self.write(text), "offset_mv")

    def test_missing_stage_file_fails(self):
        print("a stage deck that wrote nothing fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(parameters.ParameterError):
                parameters.stage_measurements(folder)
            with self.assertRaises(parameters.ParameterError):
                parameters.held_levels(folder)


class DeckTest(unittest.TestCase):

    def test_decks(self):
        print("every deck includes the run's header and netlist first, no cell file, and .noise runs without KLU")
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(".subckt residue_stage a b\nX0 xota_cmfb a b nfet\n.ends\n")
            environment = {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"), "SIGNOFF_NETLIST": netlist}
            with mock.patch.dict(os.environ, environment):
                parameters.write_decks(folder)
            for name in parameters.DECKS:
                with open(os.path.join(folder, f"parameters_{name}.sp")) as handle:
                    lines = handle.read().splitlines()
                self.assertTrue(lines[0].startswith("neeradix model parameters"))
                self.assertEqual(lines[1:3], [f".include {environment['SIGNOFF_HEADER']}", f".include {netlist}"])
                self.assertFalse([line for line in lines if "circuits/" in line])
                self.assertFalse([line for line in lines if "xota.cmfb" in line or "CMFB_NODE" in line])
            with open(os.path.join(folder, "parameters_noise.sp")) as handle:
                noise = handle.read()
            self.assertFalse(re.search(r"^\s*\.options?\b.*\bklu\b", noise, re.IGNORECASE | re.MULTILINE))
            self.assertIn("xstage.xota_cmfb", noise)
            with open(os.path.join(folder, "parameters_comparator.sp")) as handle:
                comparator = handle.read()
            self.assertIn('echo "offset_mv', comparator)
            self.assertNotIn("decision_ns", comparator)

    def test_missing_line_fails(self):
        print("a bench whose stimulus line is gone fails the deck assembly")
        with self.assertRaises(parameters.ParameterError):
            parameters.replace_once(["* title", ".tran 1n 1u"], ".include stage_pattern.spice", "x")

    def test_plusargs_format(self):
        print("plusargs are reals, and the seed an integer")
        self.assertEqual(parameters.format_value("seed", 3.0), "3")
        self.assertEqual(float(parameters.format_value("radix_a", 1.92704961234)), 1.92704961)


if __name__ == "__main__":
    unittest.main()
