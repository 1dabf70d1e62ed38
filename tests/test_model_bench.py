import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import measure  # noqa: E402


def single_pole(pole_hz, gain=10.0):
    frequencies = [1e5 * 10 ** (k / 40) for k in range(175)]
    return frequencies, [gain / complex(1.0, f / pole_hz) for f in frequencies]


def exponential_steps(tau_ns, first=0.2, second=0.05):
    times = [0.1 * k for k in range(5001)]
    values = []
    for time in times:
        if time <= 100.0:
            values.append(first)
        elif time <= 300.0:
            values.append(second + (first - second) * math.exp(-(time - 100.0) / tau_ns))
        else:
            values.append(first + (second - first) * math.exp(-(time - 300.0) / tau_ns))
    return times, values


def comparator_record(offset_v, delay_ns, supply=1.2):
    """A comparator deciding sign(sensed + offset) at each falling edge."""
    times = [0.05 * k for k in range(55001)]

    def sensed_at(time):
        if time < 100.0:
            return -10e-3
        if time < 200.0:
            return 10e-3
        return -5e-3 + 10e-3 * (time - 200.0) / 2500.0

    clock, decision, sensed = [], [], []
    state, pending = 0.0, None
    for time in times:
        phase = (time - 25.0) % 50.0
        low = time >= 25.0 and phase < 25.0
        clock.append(0.0 if low else supply)
        sensed.append(sensed_at(time))
        if time >= 25.0 and abs(phase) < 1e-9:
            pending = (time + delay_ns, supply if sensed_at(time) + offset_v > 0 else 0.0)
        if pending and time >= pending[0]:
            state, pending = pending[1], None
        decision.append(state)
    return times, clock, decision, sensed


class Printed(unittest.TestCase):
    def test_reads_the_last_value(self):
        text = "x = 1\nmid_cm_v = 7.8698e-01\nmid_cm_v = 8.0e-01\n"
        self.assertEqual(measure.printed(text, "mid_cm_v"), 0.8)

    def test_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.printed("other = 1\n", "mid_cm_v")

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.printed("mid_cm_v = 7.8e-01x\n", "mid_cm_v")


class Columns(unittest.TestCase):
    def test_wrong_count_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("1 2 3\n4 5\n")
        with self.assertRaises(measure.MeasureError):
            measure.columns(handle.name, 3)
        os.unlink(handle.name)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.columns(os.path.join(HERE, "cases", "no_such_file.txt"), 3)


class CornerFrequency(unittest.TestCase):
    def test_single_pole(self):
        frequencies, values = single_pole(10e6)
        self.assertAlmostEqual(measure.corner_frequency(frequencies, values, 1e6) / 1e6, 10.0, delta=0.2)

    def test_double_pole_reads_lower(self):
        frequencies, values = single_pole(60e6)
        values = [value / complex(1.0, f / 60e6) for f, value in zip(frequencies, values)]
        self.assertAlmostEqual(measure.corner_frequency(frequencies, values, 1e6) / 1e6,
                               60.0 * math.sqrt(math.sqrt(2.0) - 1.0), delta=0.5)

    def test_gain_at_a_frequency(self):
        frequencies, values = single_pole(10e6, gain=10.0)
        self.assertAlmostEqual(abs(measure.value_at(frequencies, values, 10e6)), 10.0 / math.sqrt(2.0),
                               delta=0.05)

    def test_flat_response_fails(self):
        frequencies = [1e5 * 10 ** (k / 40) for k in range(100)]
        with self.assertRaises(measure.MeasureError):
            measure.corner_frequency(frequencies, [complex(3.0, 0.0)] * 100, 1e6)


class Settling(unittest.TestCase):
    def test_falling_step(self):
        times, values = exponential_steps(4.0)
        self.assertAlmostEqual(measure.settling_time_constant(times, values, 100.0, 300.0), 4.0, delta=0.1)

    def test_rising_step(self):
        times, values = exponential_steps(8.0)
        self.assertAlmostEqual(measure.settling_time_constant(times, values, 300.0, 500.0), 8.0, delta=0.1)

    def test_no_step_fails(self):
        times, values = exponential_steps(4.0, first=0.1, second=0.1)
        with self.assertRaises(measure.MeasureError):
            measure.settling_time_constant(times, values, 100.0, 300.0)


class Comparator(unittest.TestCase):
    def test_positive_offset(self):
        offset, delay = measure.comparator_figures(*comparator_record(1.0e-3, 3.0), 1.2, 200.0)
        self.assertAlmostEqual(offset * 1e3, 1.0, delta=0.15)
        self.assertAlmostEqual(delay, 3.0, delta=0.1)

    def test_negative_offset(self):
        offset, delay = measure.comparator_figures(*comparator_record(-2.0e-3, 6.0), 1.2, 200.0)
        self.assertAlmostEqual(offset * 1e3, -2.0, delta=0.15)
        self.assertAlmostEqual(delay, 6.0, delta=0.1)

    def test_offset_past_the_ramp_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.comparator_figures(*comparator_record(-8.0e-3, 3.0), 1.2, 200.0)


class Kick(unittest.TestCase):
    def record(self, decay_ns, side="p"):
        """A 60 mV kick on one input at each falling edge, decaying with decay_ns."""
        times = [0.05 * k for k in range(20001)]
        clock, kick_p, kick_n = [], [], []
        for time in times:
            phase = (time - 25.0) % 50.0
            clock.append(0.0 if time >= 25.0 and phase < 25.0 else 1.2)
            kick = 0.06 * math.exp(-phase / decay_ns) if time >= 25.0 else 0.0
            kick_p.append(kick if side == "p" else 0.0)
            kick_n.append(kick if side == "n" else 0.0)
        return times, clock, kick_p, kick_n

    def test_settled_kick(self):
        peak, residue = measure.kick_figures(*self.record(1.0), 1.2)
        self.assertAlmostEqual(peak, 0.06, delta=0.001)
        self.assertLess(residue, 1e-6)

    def test_slow_kick_on_either_side(self):
        # 50 ns after the edge a 10 ns decay leaves 60 mV x exp(-5), on outp or outn
        for side in "pn":
            peak, residue = measure.kick_figures(*self.record(10.0, side), 1.2)
            self.assertAlmostEqual(residue * 1e3, 60.0 * math.exp(-5.0), delta=0.02)

    def test_no_clock_fails(self):
        times, clock, kick_p, kick_n = self.record(1.0)
        with self.assertRaises(measure.MeasureError):
            measure.kick_figures(times, [1.2] * len(times), kick_p, kick_n, 1.2)


class ModelFigures(unittest.TestCase):
    """The model testbench on parameter files with known answers."""

    def run_model(self, lines):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "params.txt")
            with open(path, "w") as handle:
                handle.write("".join(f"{line}\n" for line in lines))
            binary = os.path.join(work, "model_tb.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", binary,
                            os.path.join(ROOT, "benches", "model", "model_tb.sv"),
                            os.path.join(ROOT, "model", "tulvga_model.sv")], check=True)
            run = subprocess.run(["vvp", "-n", binary, f"+tulvga_params={path}", "+vdd=1.2"],
                                 capture_output=True, text=True, check=True)
            return run.stdout

    def known(self, bit4_ua=32.0):
        lines = [f"gain_db_{code} {20.0 + 20.0 * math.log10((code + 1) / 16.0)}" for code in range(16)]
        lines += [f"pole_mhz_{code} 10" for code in range(16)]
        lines += [f"dac_bit_ua_{bit} {2.0 * 2 ** bit}" for bit in range(6)]
        lines += ["dac_bit_ua_4 %g" % bit4_ua, "load_ohm 1000", "dac_zero_ua -63"]
        return lines

    def test_gain_bandwidth_and_step(self):
        output = self.run_model(self.known())
        # read at the 1 MHz tone, a tenth of the pole
        pole_loss_db = 10.0 * math.log10(1.01)
        self.assertAlmostEqual(measure.printed(output, "gain_code15_db"), 20.0 - pole_loss_db, delta=0.005)
        self.assertAlmostEqual(measure.printed(output, "gain_code7_db"),
                               20.0 + 20.0 * math.log10(0.5) - pole_loss_db, delta=0.005)
        self.assertAlmostEqual(measure.printed(output, "bw_mhz"), 10.0, delta=0.2)
        # one LSB is 2 uA through 1 kohm, over a gain of 10
        self.assertAlmostEqual(measure.printed(output, "dac_step_uv"), 200.0, delta=2.0)
        self.assertAlmostEqual(measure.printed(output, "dac_mid_step_uv"), 200.0, delta=2.0)
        self.assertLess(measure.printed(output, "dac_dnl_lsb"), 0.01)

    def test_half_weight_bit(self):
        output = self.run_model(self.known(bit4_ua=16.0))
        # code 31 to 32 moves by 64 - 46 = 18 uA against a mean of 110/63 uA a code
        self.assertAlmostEqual(measure.printed(output, "dac_dnl_lsb"), 18.0 / (110.0 / 63.0) - 1.0, delta=0.05)
        self.assertAlmostEqual(measure.printed(output, "dac_mid_step_uv"), 18.0 * 1000.0 / 10.0, delta=20.0)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(subprocess.CalledProcessError):
            self.run_model(["gain_dB_15 20"])


if __name__ == "__main__":
    unittest.main()
