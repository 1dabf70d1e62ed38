"""tulvga model bench: figures read from the block decks' output"""

import math
import os
import re
import sys


sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures import FigureError as MeasureError  # noqa: E402
from figures import read_columns as columns  # noqa: E402,F401


def printed(text, name):
    """The value ngspice printed as 'name = value'."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{name} not printed")
    try:
        return float(found[-1])
    except ValueError as error:
        raise MeasureError(f"{name} unreadable: {found[-1]}") from error


def response(path):
    """Frequencies and complex values of one wrdata vector."""
    rows = columns(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def value_at(frequencies, values, frequency):
    """Complex value at a frequency, interpolated on a log axis."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasureError(f"{frequency:g} Hz outside the sweep")


def corner_frequency(frequencies, values, reference):
    """First frequency above reference where |value| falls to |value(reference)|/sqrt(2)."""
    level = abs(value_at(frequencies, values, reference)) / math.sqrt(2.0)
    for index in range(len(frequencies) - 1):
        if frequencies[index + 1] <= reference:
            continue
        above, below = abs(values[index]), abs(values[index + 1])
        if above >= level > below:
            share = (above - level) / (above - below)
            return math.exp(math.log(frequencies[index])
                            + share * math.log(frequencies[index + 1] / frequencies[index]))
    raise MeasureError("no -3 dB point in the sweep")


def settling_time_constant(times, values, step_at, end_at):
    """Time constant of a step at step_at, from its last 10% crossing before end_at."""
    before = [value for time, value in zip(times, values) if time <= step_at]
    window = [(time, value) for time, value in zip(times, values) if step_at < time <= end_at]
    if not before or len(window) < 10:
        raise MeasureError("step outside the record")
    tail = [value for time, value in window if time >= end_at - 0.1 * (end_at - step_at)]
    final = sum(tail) / len(tail)
    size = final - before[-1]
    if abs(size) < 1e-6:
        raise MeasureError("no step")
    last = None
    for time, value in window:
        if abs(value - final) > 0.1 * abs(size):
            last = time
    if last is None:
        raise MeasureError("step already settled at its first sample")
    return (last - step_at) / math.log(10.0)


def comparator_figures(times, clock, decision, sensed, supply, ramp_from):
    """Offset (the input where the decisions turn to 1 on the ramp) and delay.

    The delay runs from the first falling clock edge that decides a 1 to dec
    crossing half the supply. The offset is the sign the model adds to the
    input, so a comparator that needs a positive input to decide 1 gives a
    negative figure.
    """
    half = supply / 2.0
    falls = [times[index] for index in range(1, len(times))
             if clock[index - 1] >= half > clock[index]]
    if len(falls) < 4:
        raise MeasureError("too few clock edges")

    def at(series, time):
        for index in range(1, len(times)):
            if times[index] >= time:
                return series[index - 1] + (series[index] - series[index - 1]) * (
                    (time - times[index - 1]) / (times[index] - times[index - 1]))
        raise MeasureError("time outside the record")

    def decided(fall, period):
        return at(decision, min(fall + 0.45 * period, times[-1])) > half

    period = falls[1] - falls[0]
    first_one = next((fall for fall in falls if fall < ramp_from and decided(fall, period)), None)
    if first_one is None:
        raise MeasureError("no decision of 1 before the ramp")
    rise = next((times[index] for index in range(1, len(times))
                 if times[index] > first_one and decision[index - 1] < half <= decision[index]), None)
    if rise is None or rise > first_one + period:
        raise MeasureError("dec never rose after the first decision of 1")

    ramp = [fall for fall in falls if fall > ramp_from]
    if not ramp or decided(ramp[0], period):
        raise MeasureError("the ramp starts above the offset")
    for previous, fall in zip(ramp, ramp[1:]):
        if decided(fall, period):
            threshold = (at(sensed, previous) + at(sensed, fall)) / 2.0
            return -threshold, rise - first_one
    raise MeasureError("the decisions never turned to 1 on the ramp")


def kick_figures(times, clock, kick_p, kick_n, supply):
    """Largest kick on either input, and the largest differential kick left
    at the falling clock edges that follow the first decision."""
    half = supply / 2.0
    falls = [index for index in range(1, len(times)) if clock[index - 1] >= half > clock[index]]
    if len(falls) < 3:
        raise MeasureError("too few clock edges")
    peak = max(max(abs(value) for value in kick_p), max(abs(value) for value in kick_n))
    residue = max(abs(kick_p[index - 1] - kick_n[index - 1]) for index in falls[1:])
    return peak, residue
