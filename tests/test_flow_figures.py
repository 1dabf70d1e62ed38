import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def table(rows):
    lines = ["Group                                    Slack", "-" * 46]
    lines += [f"{group:<30}{slack:>16.4f}" for group, slack in rows.items()]
    return lines + [""]


def figures_log(setup, hold, unit="1ns", antennas=(0, 0)):
    """A figures.tcl log with the clk group's slack at each corner."""
    lines = ["figures: units", f" time {unit}", " capacitance 1pF"]
    for corner in ("slow", "fast"):
        lines += [f"figures: setup {corner}"] + table({"clk": setup[corner]})
        lines += [f"figures: hold {corner}"] + table({"clk": hold[corner]})
    lines += [
        "figures: antennas",
        f"[INFO ANT-0002] Found {antennas[0]} net violations.",
        f"[INFO ANT-0001] Found {antennas[1]} pin violations.",
        "figures: end",
    ]
    return "\n".join(lines) + "\n"


EVEN = {"slow": 5.0, "fast": 5.0}


class KnownAnswer(unittest.TestCase):
    def test_typed_reports(self):
        result = flow_figures.figures(case("flow_route_drc.txt"), case("flow_figures.txt"))
        self.assertEqual(result["route_drc"], 3)
        self.assertEqual(result["antenna_nets"], 1)
        self.assertEqual(result["violations"], 4)
        self.assertAlmostEqual(result["setup_slack_ns"], 12.3456, delta=1e-6)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.0875, delta=1e-6)

    def test_negative_slack_keeps_its_sign(self):
        result = flow_figures.figures("", figures_log({"slow": -0.042, "fast": 3.0}, {"slow": 0.2, "fast": -0.015}))
        self.assertAlmostEqual(result["setup_slack_ns"], -0.042, delta=1e-6)
        self.assertAlmostEqual(result["hold_slack_ns"], -0.015, delta=1e-6)

    def test_picoseconds_are_converted(self):
        result = flow_figures.figures("", figures_log({"slow": 1500.0, "fast": 2500.0}, EVEN, unit="1ps"))
        self.assertAlmostEqual(result["setup_slack_ns"], 1.5, delta=1e-9)

    def test_clean_route_report_is_empty(self):
        self.assertEqual(flow_figures.route_drc_count(""), 0)

    def test_main_prints_the_three_figures(self):
        out = StringIO()
        with redirect_stdout(out), redirect_stderr(StringIO()):
            status = flow_figures.main(
                [os.path.join(CASES, "flow_route_drc.txt"), os.path.join(CASES, "flow_figures.txt")]
            )
        self.assertEqual(status, 0)
        self.assertEqual(
            out.getvalue().splitlines(),
            ["violations = 4", "setup_slack_ns = 12.3456", "hold_slack_ns = 0.0875"],
        )


class WorstCorner(unittest.TestCase):
    def test_setup_slow_worse(self):
        result = flow_figures.figures("", figures_log({"slow": 2.0, "fast": 7.0}, EVEN))
        self.assertAlmostEqual(result["setup_slack_ns"], 2.0, delta=1e-9)

    def test_setup_fast_worse(self):
        result = flow_figures.figures("", figures_log({"slow": 7.0, "fast": 2.0}, EVEN))
        self.assertAlmostEqual(result["setup_slack_ns"], 2.0, delta=1e-9)

    def test_hold_slow_worse(self):
        result = flow_figures.figures("", figures_log(EVEN, {"slow": 0.05, "fast": 0.3}))
        self.assertAlmostEqual(result["hold_slack_ns"], 0.05, delta=1e-9)

    def test_hold_fast_worse(self):
        result = flow_figures.figures("", figures_log(EVEN, {"slow": 0.3, "fast": 0.05}))
        self.assertAlmostEqual(result["hold_slack_ns"], 0.05, delta=1e-9)

    def test_worst_path_group(self):
        lines = table({"asynchronous": 0.4, "clk": 0.1}) + table({"asynchronous": 0.1, "clk": 0.4})
        self.assertAlmostEqual(flow_figures.worst_slack(lines[:4], 1.0, "hold"), 0.1, delta=1e-9)
        self.assertAlmostEqual(flow_figures.worst_slack(lines[5:], 1.0, "hold"), 0.1, delta=1e-9)


class BadInput(unittest.TestCase):
    def assertFails(self, drc, log):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.figures(drc, log)

    def test_garbled_slack(self):
        self.assertFails("", case("flow_figures_garbled.txt"))

    def test_missing_corner(self):
        log = figures_log(EVEN, EVEN).replace("figures: hold fast", "figures: hold typical")
        self.assertFails("", log)

    def test_no_paths(self):
        log = figures_log(EVEN, EVEN)
        start = log.index("figures: setup fast")
        end = log.index("figures: hold fast")
        self.assertFails("", log[:start] + "figures: setup fast\nNo paths found.\n" + log[end:])

    def test_stopped_early(self):
        self.assertFails("", figures_log(EVEN, EVEN).replace("figures: end\n", ""))

    def test_unknown_time_unit(self):
        self.assertFails("", figures_log(EVEN, EVEN, unit="1us"))

    def test_antenna_counts_missing(self):
        log = figures_log(EVEN, EVEN).replace("[INFO ANT-0001] Found 0 pin violations.\n", "")
        self.assertFails("", log)

    def test_route_report_cut_short(self):
        self.assertFails(case("flow_route_drc_cut.txt"), figures_log(EVEN, EVEN))

    def test_route_report_garbled(self):
        self.assertFails("violations: 0\n", figures_log(EVEN, EVEN))

    def test_missing_report_exits_non_zero(self):
        out = StringIO()
        with redirect_stdout(out), redirect_stderr(StringIO()):
            status = flow_figures.main(
                [os.path.join(CASES, "no_such_report.rpt"), os.path.join(CASES, "flow_figures.txt")]
            )
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
