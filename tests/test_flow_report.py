"""Routed logic report tests"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402
from scratch_files import FileTestCase  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def split_paths(text):
    """A report's header and its path blocks."""
    blocks = text.split("Startpoint:")
    return blocks[0], ["Startpoint:" + block for block in blocks[1:]]


# Two cells of a Liberty file, their tables cut to 2 x 2: buf_strong drives
# 2 kohm and buf_weak 8 kohm (delay slope in ns/pF).
LIBERTY = """library ("sample") {
    cell ("buf_strong") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.0, 0.1");
                    values("0.10, 0.30", \\
                           "0.20, 0.40");
                }
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.0, 0.1");
                    values("0.10, 0.25", \\
                           "0.20, 0.35");
                }
            }
        }
    }
    cell ("buf_weak") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.0, 0.1");
                    values("0.10, 0.90", \\
                           "0.20, 1.00");
                }
            }
        }
    }
}
"""


class PathSlacks(unittest.TestCase):
    def test_setup_sample(self):
        paths = flow_report.path_slacks(case("setup_slow.rpt"))
        self.assertEqual([path[1] for path in paths], ["q", "r", "f0"])
        self.assertEqual([path[2] for path in paths], [-0.310, 2.329, 4.543])

    def test_hold_sample(self):
        paths = flow_report.path_slacks(case("hold_slow.rpt"))
        self.assertEqual(min(path[2] for path in paths), 0.115)

    def test_garbled_slack_fails(self):
        text = case("setup_slow.rpt").replace("-0.310   slack (VIOLATED)", "-0.3x0   slack (VIOLATED)")
        with self.assertRaises(ReportError):
            flow_report.path_slacks(text)

    def test_wrong_sign_fails(self):
        text = case("setup_slow.rpt").replace("-0.310   slack (VIOLATED)", "0.310   slack (VIOLATED)")
        with self.assertRaises(ReportError):
            flow_report.path_slacks(text)

    def test_violation_rounded_to_zero_stays_negative(self):
        text = case("setup_slow.rpt").replace("-0.310   slack (VIOLATED)", "-0.000   slack (VIOLATED)")
        self.assertLess(flow_report.path_slacks(text)[0][2], 0)

    def test_missing_slack_line_fails(self):
        header, blocks = split_paths(case("setup_slow.rpt"))
        cut = blocks[0].replace("slack (VIOLATED)", "")
        with self.assertRaises(ReportError):
            flow_report.path_slacks(header + cut + "".join(blocks[1:]))

    def test_no_paths_fails(self):
        with self.assertRaises(ReportError):
            flow_report.path_slacks("No paths found.\n")
        with self.assertRaises(ReportError):
            flow_report.path_slacks("")


class WorstPath(FileTestCase):
    suffix = ".rpt"

    def test_both_orders(self):
        header, blocks = split_paths(case("setup_slow.rpt"))
        for order in (blocks, blocks[::-1]):
            path = self.write(header + "".join(order))
            slack, corner, start, end = flow_report.worst_path({"slow": path})
            self.assertEqual((slack, corner, end), (-0.310, "slow", "q"))

    def test_worst_corner_in_both_orders(self):
        setup = self.write(case("setup_slow.rpt"))
        hold = self.write(case("hold_slow.rpt"))
        self.assertEqual(flow_report.worst_path({"slow": setup, "fast": hold})[:2], (-0.310, "slow"))
        self.assertEqual(flow_report.worst_path({"slow": hold, "fast": setup})[:2], (-0.310, "fast"))

    def test_missing_report_fails(self):
        setup = self.write(case("setup_slow.rpt"))
        with self.assertRaises(ReportError):
            flow_report.worst_path({"slow": setup, "fast": setup + ".missing"})
        with self.assertRaises(ReportError):
            flow_report.worst_path({})


class RouteReports(unittest.TestCase):
    def test_router_count(self):
        log = case("route.log")
        self.assertEqual(flow_report.final_router_count(log), 0)
        self.assertEqual(flow_report.final_router_count(log.replace("violations = 0.", "violations = 3.")), 3)

    def test_router_count_missing_fails(self):
        with self.assertRaises(ReportError):
            flow_report.final_router_count("[INFO DRT-0198] Complete detail routing.\n")

    def test_drc_report(self):
        self.assertEqual(flow_report.drc_count(""), 0)
        self.assertEqual(flow_report.drc_count(case("route_drc.rpt")), 2)

    def test_antenna_count(self):
        log = case("route.log")
        self.assertEqual(flow_report.antenna_count(log, ""), 0)
        self.assertEqual(flow_report.antenna_count(log.replace("Found 0 net", "Found 4 net"), "Net: _0412_\n"), 4)

    def test_antenna_report_disagrees_fails(self):
        log = case("route.log")
        with self.assertRaises(ReportError):
            flow_report.antenna_count(log, "Net: _0412_\n")
        with self.assertRaises(ReportError):
            flow_report.antenna_count(log.replace("Found 0 net", "Found 4 net"), "")

    def test_antenna_missing_fails(self):
        with self.assertRaises(ReportError):
            flow_report.antenna_count("", "")


class Drive(unittest.TestCase):
    def test_known_slopes(self):
        self.assertAlmostEqual(flow_report.drive_resistance(LIBERTY, "buf_strong"), 2.0, places=6)
        self.assertAlmostEqual(flow_report.drive_resistance(LIBERTY, "buf_weak"), 8.0, places=6)

    def test_weakest_in_both_orders(self):
        for drivers in ({"a": "buf_strong", "b": "buf_weak"}, {"a": "buf_weak", "b": "buf_strong"}):
            kohm, port, cell = flow_report.weakest_driver(drivers, LIBERTY)
            self.assertEqual(cell, "buf_weak")
            self.assertEqual(drivers[port], "buf_weak")
            self.assertAlmostEqual(kohm, 8.0, places=6)

    def test_unknown_cell_fails(self):
        with self.assertRaises(ReportError):
            flow_report.drive_resistance(LIBERTY, "buf_missing")

    def test_cell_without_tables_fails(self):
        with self.assertRaises(ReportError):
            flow_report.drive_resistance('cell ("tie") { pin ("HI") { direction : "output"; } }', "tie")

    def test_drivers(self):
        drivers = flow_report.read_drivers(case("drivers.txt"))
        self.assertEqual(drivers["control[0]"], "sky130_fd_sc_hd__buf_4")
        self.assertEqual(len(drivers), 3)

    def test_port_without_driver_fails(self):
        with self.assertRaises(ReportError):
            flow_report.read_drivers("valid none -\n")
        with self.assertRaises(ReportError):
            flow_report.read_drivers("valid\n")
        with self.assertRaises(ReportError):
            flow_report.read_drivers("")


class ResistorSlope(unittest.TestCase):
    def test_known_values(self):
        self.assertAlmostEqual(flow_report.resistor_slope("6.8k"), 4.7134, places=3)
        self.assertAlmostEqual(flow_report.resistor_slope("2200"), 1.5249, places=3)
        self.assertAlmostEqual(flow_report.resistor_slope("1meg"), 693.147, places=2)

    def test_garbled_or_zero_fails(self):
        for value in ("6.8q", "", "0", "-2k"):
            with self.assertRaises(flow_report.ReportError):
                flow_report.resistor_slope(value)


class Figures(FileTestCase):
    """The whole reading, on the samples, with buf_strong as the least driver."""

    def run_main(self, drivers_text, drc_text="", checks=("4k",)):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        for name in ("setup_slow.rpt", "hold_slow.rpt"):
            with open(os.path.join(folder.name, name), "w") as handle:
                handle.write(case(name))
        liberty = self.write(LIBERTY)
        arguments = [
            "--timing", folder.name, "--corners", "slow",
            "--drc", self.write(drc_text),
            "--route-log", self.write(case("route.log")),
            "--antenna", self.write(""),
            "--drivers", self.write(drivers_text),
        ]
        for ohms in checks:
            arguments += ["--drive-check", f"{liberty}={ohms}"]
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = flow_report.main(arguments)
        return status, output.getvalue()

    def test_figures(self):
        status, output = self.run_main("code[0] buf_strong u1/X\n")
        self.assertEqual(status, 0)
        self.assertIn("setup_slack_ns = -0.3100", output)
        self.assertIn("hold_slack_ns = 0.1150", output)
        self.assertIn("route_violations = 0", output)

    def test_weak_driver_fails(self):
        # 4k is 2.77 kohm of slope, so buf_weak's 8.0 misses by 5.23
        status, output = self.run_main("code[0] buf_strong u1/X\nvalid buf_weak u2/X\n")
        self.assertEqual(status, 1)
        self.assertIn("output_drive_margin_kohm = -5.2274", output)

    def test_worst_check_in_both_orders(self):
        # 10k passes buf_weak (6.93 against 8.0 fails), 20k passes it; either order fails
        for checks in (("10k", "20k"), ("20k", "10k")):
            status, output = self.run_main("valid buf_weak u2/X\n", checks=checks)
            self.assertEqual(status, 1)
            self.assertIn("output_drive_margin_kohm = -1.0685", output)

    def test_strong_driver_passes_every_check(self):
        status, output = self.run_main("code[0] buf_strong u1/X\n", checks=("4k", "20k"))
        self.assertEqual(status, 0)
        self.assertIn("output_drive_margin_kohm = 0.7726", output)

    def test_garbled_check_fails(self):
        status, _ = self.run_main("code[0] buf_strong u1/X\n", checks=("4q",))
        self.assertEqual(status, 1)

    def test_report_and_log_disagree_fails(self):
        status, _ = self.run_main("code[0] buf_strong u1/X\n", case("route_drc.rpt"))
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
