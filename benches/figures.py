#!/usr/bin/env python3
"""Figures that the tulvga benches compute from the files their decks write."""

import math
import os
import sys


# whole periods of the 5 MHz tone in a THD window
TONE_PERIODS = 2

# gain steps of the gain_step deck, 15 to 0 and back
GAIN_DOWN_S = 50e-9
GAIN_UP_S = 350e-9


class FigureError(Exception):
    pass


def read_columns(path, columns):
    """Rows of floats from an ngspice wrdata file with the given column count."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise FigureError(f"{path}:{number}: expected {columns} columns")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    return rows


def read_named(path):
    """'name = number' lines, as the decks echo them."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise FigureError(f"{path}:{number}: no '='")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number") from None
    return values


def worst(values, names):
    """The smallest of the named values; each one must be present and finite."""
    picked = []
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise FigureError(f"{name}: missing or not finite")
        picked.append(values[name])
    return min(picked)


def thd_dbc(times, samples, fundamental_hz, periods, harmonics=9):
    """THD of the last whole periods, from a DFT at each harmonic."""
    span = periods / fundamental_hz
    stop = times[-1]
    start = stop - span
    if start < times[0]:
        raise FigureError("record shorter than the periods asked for")
    points = 64 * harmonics * periods
    step = span / points
    uniform = []
    index = 0
    for k in range(points):
        t = start + k * step
        while times[index + 1] < t:
            index += 1
        t0, t1 = times[index], times[index + 1]
        y0, y1 = samples[index], samples[index + 1]
        uniform.append(y0 + (y1 - y0) * (t - t0) / (t1 - t0) if t1 > t0 else y0)

    def power(order):
        re = im = 0.0
        for k, y in enumerate(uniform):
            angle = 2 * math.pi * order * periods * k / points
            re += y * math.cos(angle)
            im += y * math.sin(angle)
        return re * re + im * im

    carrier = power(1)
    if carrier <= 0:
        raise FigureError("no fundamental")
    distortion = sum(power(order) for order in range(2, harmonics + 1))
    return 10 * math.log10(max(distortion, 1e-30) / carrier)


def zero_crossing(inputs, outputs):
    """Input at which the output crosses zero, by linear interpolation."""
    crossings = []
    for k in range(len(inputs) - 1):
        y0, y1 = outputs[k], outputs[k + 1]
        if y0 == 0:
            crossings.append(inputs[k])
        elif y0 * y1 < 0:
            crossings.append(inputs[k] - y0 * (inputs[k + 1] - inputs[k]) / (y1 - y0))
    if outputs[-1] == 0:
        crossings.append(inputs[-1])
    if len(crossings) != 1:
        raise FigureError(f"{len(crossings)} zero crossings, expected one")
    return crossings[0]


def dac_range_mv(low_code, high_code):
    """Smaller null input of the two end codes; they must have opposite signs."""
    null_low = zero_crossing(*zip(*low_code))
    null_high = zero_crossing(*zip(*high_code))
    if null_low * null_high >= 0:
        raise FigureError("end-code nulls do not have opposite signs")
    return 1000 * min(abs(null_low), abs(null_high))


def settling_ns(times, samples, start, stop, tolerance, window=40e-9):
    """Time from start until the record stays within tolerance of its mean over the last window before stop."""
    if not times[0] <= start < stop - window or stop > times[-1]:
        raise FigureError("settling span outside the record")
    tail = [y for t, y in zip(times, samples) if stop - window <= t <= stop]
    if not tail:
        raise FigureError("no samples in the final window")
    final = sum(tail) / len(tail)
    last = start
    for t, y in zip(times, samples):
        if start <= t <= stop and abs(y - final) > tolerance:
            last = t
    return 1e9 * (last - start)


def phase_margin_deg(frequencies, voltage_loop, current_loop):
    """Phase margin of the loop gain combined from voltage and current injection (Middlebrook)."""
    loop = [(tv * ti - 1) / (tv + ti + 2) for tv, ti in zip(voltage_loop, current_loop)]
    for k in range(len(loop) - 1):
        if abs(loop[k]) >= 1 > abs(loop[k + 1]):
            share = (math.log(abs(loop[k])) / (math.log(abs(loop[k])) - math.log(abs(loop[k + 1]))))
            phase0 = math.atan2(loop[k].imag, loop[k].real)
            phase1 = math.atan2(loop[k + 1].imag, loop[k + 1].real)
            if phase1 - phase0 > math.pi:
                phase1 -= 2 * math.pi
            elif phase0 - phase1 > math.pi:
                phase1 += 2 * math.pi
            phase = phase0 + share * (phase1 - phase0)
            return 180 + math.degrees(phase) if phase <= 0 else math.degrees(phase) - 180
    raise FigureError("loop gain does not cross unity")


def read_loop(path):
    """Frequency and the complex voltage and current loop gains from the dac_loop deck."""
    rows = read_columns(path, 6)
    frequencies = [row[0] for row in rows]
    voltage = [complex(row[1], row[2]) for row in rows]
    current = [complex(row[4], row[5]) for row in rows]
    return frequencies, voltage, current


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) != 2:
        raise FigureError("usage: figures.py stability|thd|cal|dac|gain_step|dac_loop")
    what = argv[1]
    if what == "stability":
        values = read_named(os.path.join(folder, "margins.txt"))
        print(f"fixed_pm_deg = {worst(values, ['fixed_pm_code0', 'fixed_pm_code15']):.2f}")
        print(f"vga_pm_deg = {worst(values, ['vga_pm_code0', 'vga_pm_code15']):.2f}")
    elif what in ("thd", "cal"):
        rows = read_columns(os.path.join(folder, "thd_wave.txt" if what == "thd" else "cal_tone.txt"), 2)
        times, samples = zip(*rows)
        print(f"thd_dbc = {thd_dbc(times, samples, 5e6, TONE_PERIODS):.2f}")
    elif what == "dac":
        low = read_columns(os.path.join(folder, "null_code0.txt"), 2)
        high = read_columns(os.path.join(folder, "null_code63.txt"), 2)
        print(f"range_mv = {dac_range_mv(low, high):.3f}")
    elif what == "gain_step":
        rows = read_columns(os.path.join(folder, "gain_step.txt"), 2)
        times, samples = zip(*rows)
        down = settling_ns(times, samples, GAIN_DOWN_S + 0.2e-9, GAIN_UP_S, 10e-3)
        up = settling_ns(times, samples, GAIN_UP_S + 0.2e-9, 2 * GAIN_UP_S - GAIN_DOWN_S, 10e-3)
        print(f"settle_down_ns = {down:.2f}")
        print(f"settle_up_ns = {up:.2f}")
        print(f"settle_ns = {max(down, up):.2f}")
    elif what == "dac_loop":
        margins = {}
        for code in (0, 15):
            margins[code] = phase_margin_deg(*read_loop(os.path.join(folder, f"loop_code{code}.txt")))
            print(f"pm_code{code}_deg = {margins[code]:.2f}")
        print(f"pm_deg = {min(margins.values()):.2f}")
    else:
        raise FigureError(f"unknown figure set {what}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
