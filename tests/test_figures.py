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

    def test_two_periods(self):
        self.assertAlmostEqual(figures.thd_dbc(*tone(0.01, jitter=True), 5e6, 2), -40.0, delta=0.2)


class CalThd(unittest.TestCase):
    def figure(self, folder):
        out = StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(out):
            figures.main(["figures.py", "cal"])
        return float(out.getvalue().split("thd_dbc = ")[1])

    def test_known_answer_from_a_run_folder(self):
        # the tone starts late, so only the record's last periods are clean
        times, samples = tone(0.02, periods=6)
        samples = [0.0 if t < 2 * 200e-9 else y for t, y in zip(times, samples)]
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "cal_tone.txt"), "w") as handle:
                for t, y in zip(times, samples):
                    handle.write(f"{t:.9e} {y:.9e}\n")
            self.assertAlmostEqual(self.figure(folder), -33.98, delta=0.1)

    def test_missing_tone_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(figures.FigureError):
                self.figure(folder)

    def test_garbled_tone_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "garbled_wave.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "cal_tone.txt"), "w") as handle:
                handle.write(text)
            with self.assertRaises(figures.FigureError):
                self.figure(folder)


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


def step_record(settle_ns, start=300e-9, stop=700e-9, size=0.3, final=0.02):
    """A record that jumps by size at start and decays linearly onto final by start + settle_ns."""
    times, samples = [], []
    for k in range(4001):
        t = 1100e-9 * k / 4000
        if t < start:
            y = 0.0
        elif t < start + settle_ns * 1e-9:
            y = final + size * (1 - (t - start) / (settle_ns * 1e-9))
        else:
            y = final
        times.append(t)
        samples.append(y)
    return times, samples


class Settling(unittest.TestCase):
    def test_known_time(self):
        # 300 mV falling linearly over 60 ns crosses 10 mV at 58 ns
        times, samples = step_record(60)
        self.assertAlmostEqual(figures.settling_ns(times, samples, 300e-9, 700e-9, 10e-3), 58.0, delta=0.6)

    def test_negative_step(self):
        times, samples = step_record(30, size=-0.3, final=-0.05)
        self.assertAlmostEqual(figures.settling_ns(times, samples, 300e-9, 700e-9, 10e-3), 29.0, delta=0.6)

    def test_worst_of_both_directions(self):
        for first, second in ((20, 80), (80, 20)):
            times, down = step_record(first, start=50e-9, stop=350e-9)
            _, up = step_record(second, start=350e-9, stop=650e-9)
            samples = [a if t < 350e-9 else b for t, a, b in zip(times, down, up)]
            with tempfile.TemporaryDirectory() as folder:
                with open(os.path.join(folder, "gain_step.txt"), "w") as handle:
                    for t, y in zip(times, samples):
                        handle.write(f"{t:.6e} {y:.6e}\n")
                out = StringIO()
                with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(out):
                    figures.main(["figures.py", "gain_step"])
                worst = float(out.getvalue().split("settle_ns = ")[1])
                self.assertAlmostEqual(worst, 77.0, delta=1.0)

    def test_span_outside_record_fails(self):
        times, samples = step_record(30)
        with self.assertRaises(figures.FigureError):
            figures.settling_ns(times, samples, 300e-9, 1200e-9, 10e-3)


def loop_rows(poles, gain=100.0, current_factor=1e6):
    """Voltage and current loop gains that combine to gain over the given poles."""
    rows = []
    for k in range(321):
        f = 10 ** (2 + k / 40)
        loop = gain
        for pole in poles:
            loop /= 1 + 1j * f / pole
        # Split loop into the pair Middlebrook's formula combines back: Ti = m Tv.
        m = current_factor
        a, b, c = m, -loop * (1 + m), -(1 + 2 * loop)
        tv = (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)
        rows.append((f, tv, m * tv))
    return rows


class PhaseMargin(unittest.TestCase):
    def margin(self, poles, current_factor=1e6):
        rows = loop_rows(poles, current_factor=current_factor)
        return figures.phase_margin_deg([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows])

    def test_two_poles(self):
        # 100 / ((1 + jf/1k)(1 + jf/100k)) crosses unity at 78.6 kHz, 52.6 degrees
        self.assertAlmostEqual(self.margin([1e3, 1e5]), 52.6, delta=0.3)

    def test_split_between_injections(self):
        self.assertAlmostEqual(self.margin([1e3, 1e5], current_factor=3.0), 52.6, delta=0.3)

    def test_three_poles_are_worse(self):
        self.assertLess(self.margin([1e3, 1e5, 2e5]), 40.0)

    def test_no_crossing_fails(self):
        rows = [(10 ** (2 + k / 40), 0.5 + 0j, 0.5 + 0j) for k in range(100)]
        with self.assertRaises(figures.FigureError):
            figures.phase_margin_deg(*zip(*rows))

    def test_worst_code_from_a_run_folder(self):
        for first, second in (([1e3, 1e5], [1e3, 3e4]), ([1e3, 3e4], [1e3, 1e5])):
            with tempfile.TemporaryDirectory() as folder:
                for code, poles in ((0, first), (15, second)):
                    with open(os.path.join(folder, f"loop_code{code}.txt"), "w") as handle:
                        for f, tv, ti in loop_rows(poles):
                            handle.write(f"{f:.8e} {tv.real:.10e} {tv.imag:.10e} {f:.8e} {ti.real:.10e} {ti.imag:.10e}\n")
                out = StringIO()
                with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(out):
                    figures.main(["figures.py", "dac_loop"])
                worst = float(out.getvalue().split("pm_deg = ")[-1])
                self.assertAlmostEqual(worst, self.margin([1e3, 3e4]), delta=0.05)
                self.assertLess(worst, 45.0)

    def test_garbled_loop_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_loop(os.path.join(CASES, "garbled_wave.txt"))

    def test_missing_loop_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), self.assertRaises(figures.FigureError):
                figures.main(["figures.py", "dac_loop"])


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
