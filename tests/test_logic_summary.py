"""Logic testbench summary tests"""

import os
import subprocess
import sys
import tempfile
import unittest

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench", "logic")
sys.path.insert(0, BENCH)
import summary  # noqa: E402
from summary import SummaryError  # noqa: E402

MODEL_LOG = """neeradix_adc: ota_gain 2818 sampling_gain 0.9995
PASS: typical stage, DC ramp within 2.5 LSB of the ideal transfer
FAIL: power-on with pd low from time zero calibrates and converts
typical stage, DC ramp: 129 inputs, worst error 1.556 LSB at 0.2479 V, mean error -0.040 LSB
failures = 2
model testbench done
"""

RESET_LOG = """unknown output at 83 ns, model with pd low: code
unknown_outputs = 3
failures = 0
reset testbench done
"""


class ReadRun(unittest.TestCase):

    def test_known_counts(self):
        self.assertEqual(summary.read_run(MODEL_LOG, "typical"), {"failures": 2})
        self.assertEqual(summary.read_run(RESET_LOG, "reset", ("failures", "unknown_outputs")),
                         {"failures": 0, "unknown_outputs": 3})

    def test_unfinished_run_fails(self):
        with self.assertRaises(SummaryError):
            summary.read_run(MODEL_LOG.replace("model testbench done\n", ""), "typical")

    def test_missing_figure_fails(self):
        with self.assertRaises(SummaryError):
            summary.read_run(MODEL_LOG.replace("failures = 2\n", ""), "typical")
        with self.assertRaises(SummaryError):
            summary.read_run(RESET_LOG.replace("unknown_outputs = 3\n", ""), "reset", ("failures", "unknown_outputs"))

    def test_garbled_figure_fails(self):
        for value in ("x", "-1", "2.5", ""):
            with self.subTest(value=value), self.assertRaises(SummaryError):
                summary.read_run(MODEL_LOG.replace("failures = 2", f"failures = {value}"), "typical")

    def test_repeated_figure_fails(self):
        with self.assertRaises(SummaryError):
            summary.read_run(MODEL_LOG + "failures = 0\n", "typical")

    def test_simulator_error_fails(self):
        for line in ("VVP ERROR: %cmp/u operand width mismatch", "FATAL: model_tb.sv:336: unknown case",
                     "bench/logic/model_tb.sv:12: error: Unable to bind wire"):
            with self.subTest(line=line), self.assertRaises(SummaryError):
                summary.read_run(line + "\n" + MODEL_LOG, "typical")


class Total(unittest.TestCase):

    def test_sums_in_both_orders(self):
        first = {"failures": 2}
        second = {"failures": 5, "unknown_outputs": 7}
        expected = {"failures": 7, "unknown_outputs": 7}
        self.assertEqual(summary.total({"a": first, "b": second}), expected)
        self.assertEqual(summary.total({"b": second, "a": first}), expected)

    def test_no_runs_is_zero(self):
        self.assertEqual(summary.total({}), {"failures": 0, "unknown_outputs": 0})


class Command(unittest.TestCase):

    def run_summary(self, folder, *runs):
        return subprocess.run([sys.executable, os.path.join(BENCH, "summary.py"), folder, *runs],
                              capture_output=True, text=True)

    def test_prints_totals(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in (("typical", MODEL_LOG), ("reset", RESET_LOG)):
                with open(os.path.join(folder, f"{name}.log"), "w") as log:
                    log.write(text)
            result = self.run_summary(folder, "typical", "reset:reset")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("failures = 2\n", result.stdout)
        self.assertIn("unknown_outputs = 3\n", result.stdout)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_summary(folder, "typical")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
