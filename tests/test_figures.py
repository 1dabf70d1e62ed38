import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from io import StringIO
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(third, points=4000, periods=6, jitter=False):
    times, samples = [], []
    for k in range(points):
        t = periods * 200e-9 * k / (points - 1)
        if jitter and k % 3 == 1:
            t += 0.2 * periods * 200e-9 / points
        w = 2 * math.pi * 5e6 * t
        times.append(t)
        samples.append(0.2 * math.sin(w) + third * 0.2 * math.sin(3 * w + 0.3))
    return times, samples


class Thd(unittest.TestCase):
    def test_known_third_harmonic(self):
        self.assertAlmostEqual(figures.thd_dbc(*tone(0.01), 5e6, 4), -40.0, delta=0.1)

    def test_twice_the_harmonic_reads_6_db_higher(self):
        self.assertAlmostEqual(figures.thd_dbc(*tone(0.02), 5e6, 4), -33.98, delta=0.1)

    def test_uneven_time_steps(self):
        self.assertAlmostEqual(figures.thd_dbc(*tone(0.01, jitter=True), 5e6, 4), -40.0, delta=0.2)

    def test_short_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.thd_dbc(*tone(0.01, periods=2), 5e6, 4)


class Null(unittest.TestCase):
    def sweep(self, null, gain=63.0):
        inputs = [-0.05 + 0.0005 * k for k in range(201)]
        return [(x, gain * (x - null)) for x in inputs]

    def test_known_nulls(self):
        self.assertAlmostEqual(figures.dac_range_mv(self.sweep(0.012), self.sweep(-0.015)), 12.0, delta=1e-6)

    def test_both_orders_pick_the_smaller(self):
        self.assertAlmostEqual(figures.dac_range_mv(self.sweep(-0.015), self.sweep(0.012)), 12.0, delta=1e-6)
        self.assertAlmostEqual(figures.dac_range_mv(self.sweep(0.015), self.sweep(-0.012)), 12.0, delta=1e-6)

    def test_same_sign_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.dac_range_mv(self.sweep(0.012), self.sweep(0.015))

    def test_no_crossing_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.dac_range_mv(self.sweep(0.2), self.sweep(-0.015))


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(figures.worst({"a": 50.0, "b": 62.0}, ["a", "b"]), 50.0)
        self.assertEqual(figures.worst({"a": 62.0, "b": 50.0}, ["a", "b"]), 50.0)

    def test_missing_or_nan_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.worst({"a": 50.0}, ["a", "b"])
        with self.assertRaises(figures.FigureError):
            figures.worst({"a": 50.0, "b": float("nan")}, ["a", "b"])


class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_columns(os.path.join(CASES, "absent.txt"), 2)

    def test_garbled_wave_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_columns(os.path.join(CASES, "garbled_wave.txt"), 2)

    def test_garbled_margins_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.read_named(os.path.join(CASES, "garbled_margins.txt"))

    def test_stability_figures_from_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "margins.txt"), "w") as handle:
                handle.write("fixed_pm_code15 = 71.5\nfixed_pm_code0 = 64.0\n"
                             "vga_pm_code15 = 55.0\nvga_pm_code0 = 58.25\n")
            out = StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(out):
                figures.main(["figures.py", "stability"])
            self.assertEqual(out.getvalue().split("\n")[:2], ["fixed_pm_deg = 64.00", "vga_pm_deg = 55.00"])


if __name__ == "__main__":
    unittest.main()
