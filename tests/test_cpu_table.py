"""CPU table tests"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import cpu_table  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class BenchMinutes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def test_known_minutes_of_decks_and_commands(self):
        print("two deck runs of 60 and 30 s, one command run of 2 min 30 s")
        write(f"{self.spec}/loop/tt/ngspice.cpu", "50.0 10.0\n")
        write(f"{self.spec}/loop/slow/ngspice.cpu", "Command exited with non-zero status 1\n20.5 9.5\n")
        write(f"{self.spec}/converter/tt/bench.cpu", "0m0.01s 0m0.00s\n2m20.00s 0m10.00s\n")
        table = cpu_table.bench_minutes(self.spec)
        self.assertAlmostEqual(table["loop"][0], 1.5, places=9)
        self.assertEqual(table["loop"][1], 2)
        self.assertAlmostEqual(table["converter"][0], 2.5, places=9)

    def test_command_record_counts_once(self):
        # The command's own record already holds the simulations it ran.
        write(f"{self.spec}/timing/fast/bench.cpu", "0m0.00s 0m0.00s\n1m0.00s 0m0.00s\n")
        write(f"{self.spec}/timing/fast/ngspice.cpu", "55.0 1.0\n")
        self.assertAlmostEqual(cpu_table.bench_minutes(self.spec)["timing"][0], 1.0, places=9)

    def test_several_simulations_add_up(self):
        write(f"{self.spec}/comparator/tt/ngspice.cpu", "30.0 0.0\n60.0 0.0\n")
        self.assertAlmostEqual(cpu_table.bench_minutes(self.spec)["comparator"][0], 1.5, places=9)

    def test_run_without_record_fails(self):
        write(f"{self.spec}/loop/tt/ngspice.cpu", "1.0 1.0\n")
        os.makedirs(f"{self.spec}/loop/slow")
        with self.assertRaises(cpu_table.RecordError):
            cpu_table.bench_minutes(self.spec)

    def test_garbled_records_fail(self):
        for name, text in (("ngspice.cpu", "1.0 one\n"), ("ngspice.cpu", "\n"),
                           ("bench.cpu", "0m1.00s 0m0.00s\n"), ("bench.cpu", "0m0.00s 0m0.00s\n1.0 2.0\n")):
            with self.subTest(name=name, text=text), tempfile.TemporaryDirectory() as spec:
                write(f"{spec}/loop/tt/{name}", text)
                with self.assertRaises(cpu_table.RecordError):
                    cpu_table.bench_minutes(spec)

    def test_missing_folder_fails(self):
        with self.assertRaises(cpu_table.RecordError):
            cpu_table.bench_minutes(os.path.join(self.spec, "absent"))
        with self.assertRaises(cpu_table.RecordError):
            cpu_table.bench_minutes(self.spec)


class TotalMinutes(unittest.TestCase):
    def test_known_total_after_a_failure_line(self):
        with tempfile.NamedTemporaryFile("w", suffix=".time", delete=False) as handle:
            handle.write("Command exited with non-zero status 1\n600.0 5400.0 600.0\n")
        try:
            self.assertAlmostEqual(cpu_table.total_minutes(handle.name), 100.0, places=9)
        finally:
            os.unlink(handle.name)

    def test_garbled_total_fails(self):
        for text in ("", "600.0 5400.0\n", "a b c\n"):
            with self.subTest(text=text), tempfile.NamedTemporaryFile("w", delete=False) as handle:
                handle.write(text)
            try:
                with self.assertRaises(cpu_table.RecordError):
                    cpu_table.total_minutes(handle.name)
            finally:
                os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
