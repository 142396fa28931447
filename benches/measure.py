"""Figures of the Biltrac benches, computed from the tables that the decks write with wrdata."""

import math
import pathlib
import sys

import numpy


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """A wrdata table: each vector as a pair of columns (scale, value), complex ones as scale, real, imaginary."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns of {data.shape[0]} rows, not {columns} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    return data


def complex_table(path, vectors):
    """Frequency and the complex vectors of an .ac wrdata table (wrdata repeats the frequency before each)."""
    data = read_table(path, 3 * vectors)
    frequency = data[:, 0]
    values = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
    return frequency, values


def loop_gain(voltage_table, current_table):
    """Middlebrook's two injections at one break: T = (Tv Ti - 1) / (Tv + Ti + 2).

    The voltage run holds the return side (a) and the forward side (b), with b = a + v injected,
    so Tv = -a / b. The current run holds the current that leaves the injection node into the return
    side, for 1 A injected, so Ti = i / (1 - i).
    """
    frequency, (returned, forward) = complex_table(voltage_table, 2)
    frequency_i, (current,) = complex_table(current_table, 1)
    if len(frequency) != len(frequency_i) or not numpy.allclose(frequency, frequency_i, rtol=1e-9):
        raise MeasureError("the two injection runs have different frequencies")
    voltage_gain = -returned / forward
    current_gain = current / (1 - current)
    return frequency, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover in Hz, at the first fall of |T| through 1."""
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise from above 0")
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it never crosses 1 from above")
    below = numpy.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    # interpolate in log frequency and dB between the two points around the crossing
    low, high = index - 1, index
    span = math.log10(magnitude[high]) - math.log10(magnitude[low])
    share = -math.log10(magnitude[low]) / span
    crossover = 10 ** (math.log10(frequency[low]) + share * (math.log10(frequency[high]) - math.log10(frequency[low])))
    return 180 + phase[low] + share * (phase[high] - phase[low]), crossover


def settling_time(time, value, start, band):
    """Time from start to the last exit of the band (a share of the final value) around the final value."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient needs rising times")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the run")
    final = value[-1]
    if final == 0:
        raise MeasureError("the final value is 0, so the band has no size")
    outside = numpy.nonzero((numpy.abs(value - final) > band * abs(final)) & (time >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the value is still outside the band at the end of the run")
    # the crossing back into the band, between the last point outside and the next one
    edge = final + math.copysign(band * abs(final), value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return time[last] + share * (time[last + 1] - time[last]) - start


def worst(values, key=abs):
    """The value furthest from zero, whichever comes first."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=key)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main(arguments):
    command = arguments[0] if arguments else ""
    try:
        if command == "loop" and len(arguments) == 4:
            frequency, gain = loop_gain(arguments[2], arguments[3])
            margin, crossover = phase_margin(frequency, gain)
            emit(f"{arguments[1]}pm_deg", margin)
            emit(f"{arguments[1]}fc_mhz", crossover / 1e6)
        elif command == "settle" and len(arguments) == 5:
            data = read_table(arguments[2], 2)
            emit(arguments[1], settling_time(data[:, 0], data[:, 1], float(arguments[3]), float(arguments[4])) * 1e6)
        else:
            raise MeasureError("usage: measure.py loop PREFIX VOLTAGE_TABLE CURRENT_TABLE | settle NAME TABLE START BAND")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
