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


def read_value(path):
    """A file that holds one number."""
    return read_values(path, 1)[0]


def read_values(path, count):
    """A file that holds exactly count numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words] if len(words) == count else [math.nan]
    except ValueError:
        values = [math.nan]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: not {count} number{'s' if count > 1 else ''}")
    return values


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
    # poles only take phase away, so a negative-feedback loop starts between 0 and -180 degrees
    if not -180 < phase[0] <= 5:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, so the loop is not"
                           " negative feedback there")
    # interpolate in log frequency and dB between the two points around the crossing
    low, high = index - 1, index
    span = math.log10(magnitude[high]) - math.log10(magnitude[low])
    share = -math.log10(magnitude[low]) / span
    crossover = 10 ** (math.log10(frequency[low]) + share * (math.log10(frequency[high]) - math.log10(frequency[low])))
    margin = 180 + phase[low] + share * (phase[high] - phase[low])
    if not 0 < margin < 180:
        raise MeasureError(f"a phase margin of {margin:.1f} deg at {crossover:.3g} Hz lies outside 0 to 180 deg")
    return margin, crossover


def settling_time(time, value, start, band, tail=0.05):
    """Time from start to the last exit of the band (a share of the final value) around the final value.

    The final value is the mean over the last share tail of the run after start, which must lie in the band.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient needs rising times")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the run")
    ending = time >= time[-1] - tail * (time[-1] - start)
    final = value[ending].mean()
    if final == 0:
        raise MeasureError("the final value is 0, so the band has no size")
    outside = (numpy.abs(value - final) > band * abs(final)) & (time >= start)
    if numpy.any(outside[ending]):
        raise MeasureError("the value is still outside the band at the end of the run")
    if not numpy.any(outside):
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    # the crossing back into the band, between the last point outside and the next one
    edge = final + math.copysign(band * abs(final), value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return time[last] + share * (time[last + 1] - time[last]) - start


def transfer_errors(currents, outputs, resistance=10e3, reference=50e-6):
    """Worst error of OUT against IX x R, and worst departure of OUT/IX from its value at the reference current, in %."""
    currents, outputs = numpy.asarray(currents, float), numpy.asarray(outputs, float)
    if len(currents) < 2 or len(currents) != len(outputs) or numpy.any(currents <= 0):
        raise MeasureError("the transfer needs two or more positive currents, each with its output")
    matches = numpy.nonzero(numpy.isclose(currents, reference, rtol=1e-6))[0]
    if len(matches) != 1:
        raise MeasureError(f"the transfer has no single point at {reference:g} A")
    gain = outputs / currents
    error = worst(100 * (gain / resistance - 1))
    linearity = worst(100 * (gain / gain[matches[0]] - 1))
    return abs(error), abs(linearity)


def started(time, current, windows, within, least, share=0.9):
    """1 if the current ends at least at the least current and reaches the share of its final value within the time
    given from the opening of every window (start, end), else 0."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient needs rising times")
    if within <= 0:
        raise MeasureError("the start-up time allowed must be positive")
    if least <= 0:
        raise MeasureError("the least final current must be positive")
    final = current[-1]
    if final < least:
        return 0
    for start, end in windows:
        if not time[0] <= start < end <= time[-1]:
            raise MeasureError(f"the window {start:g} to {end:g} s lies outside the run")
        inside = (time >= start) & (time <= min(end, start + within))
        if not numpy.any(current[inside] >= share * final):
            return 0
    return 1


def largest_while(value, flag, threshold):
    """The largest value over the samples where the flag is at or above the threshold."""
    value, flag = numpy.asarray(value, float), numpy.asarray(flag, float)
    raised = flag >= threshold
    if not numpy.any(raised):
        raise MeasureError("the flag never rises")
    return value[raised].max()


def enabled_windows(time, enable, supply, share=0.9):
    """The spans in which the supply is up to its share of its final value and enable is above half of it."""
    time, enable, supply = (numpy.asarray(values, float) for values in (time, enable, supply))
    level = supply[-1]
    if level <= 0:
        raise MeasureError("the supply ends at 0 V")
    on = (supply >= share * level) & (enable >= 0.5 * supply)
    edges = numpy.diff(on.astype(int))
    starts = list(time[1:][edges == 1]) + ([time[0]] if on[0] else [])
    ends = list(time[1:][edges == -1]) + ([time[-1]] if on[-1] else [])
    windows = list(zip(sorted(starts), sorted(ends)))
    if not windows:
        raise MeasureError("enable is never high with the supply up")
    return windows


def ready_time(time, enable, ready):
    """Time from EN rising through half its final level to RDY rising through the same level, and
    whether RDY rose at all; a RDY that never rises gives the run's length after EN, a lower bound."""
    time, enable, ready = (numpy.asarray(vector, float) for vector in (time, enable, ready))
    if len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient needs rising times")
    half = enable[-1] / 2
    if half <= 0:
        raise MeasureError("EN never rises")

    def rising(vector):
        above = numpy.nonzero(vector >= half)[0]
        if not len(above):
            return None
        if above[0] == 0:
            raise MeasureError("a signal starts above half of VDD")
        index = above[0]
        share = (half - vector[index - 1]) / (vector[index] - vector[index - 1])
        return time[index - 1] + share * (time[index] - time[index - 1])

    enabled, raised = rising(enable), rising(ready)
    if raised is None:
        return time[-1] - enabled, False
    if raised <= enabled:
        raise MeasureError("RDY rises before EN")
    return raised - enabled, True


def end_error_pct(end, static):
    """How far OUT at the end of a run lies from its static value of the same run, in percent of the latter."""
    end, static = float(end), float(static)
    if not math.isfinite(end):
        raise MeasureError(f"the output at the end is {end:g} V")
    if not (math.isfinite(static) and static > 0):
        raise MeasureError(f"the static output is {static:g} V")
    return 100 * abs(end / static - 1)


def worst(values):
    """The value furthest from zero; of two equally far, the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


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
        elif command == "ready" and len(arguments) == 2:
            data = read_table(arguments[1], 4)
            delay, rose = ready_time(data[:, 0], data[:, 1], data[:, 3])
            if not rose:
                print("note: RDY did not rise within the run, so ready_us is the run's length after EN")
            emit("ready_us", delay * 1e6)
        elif command == "transfer" and len(arguments) in (2, 3):
            data = read_table(arguments[1], 2)
            nominal = {}
            if len(arguments) == 3:
                resistance, reference = read_values(arguments[2], 2)
                if resistance <= 0 or reference <= 0:
                    raise MeasureError(f"{arguments[2]}: the resistance and the reference current must be positive")
                nominal = {"resistance": resistance, "reference": reference}
            error, linearity = transfer_errors(data[:, 0], data[:, 1], **nominal)
            emit("err_pct", error)
            emit("lin_pct", linearity)
        elif command == "startup" and len(arguments) == 5:
            data = read_table(arguments[1], 12)
            time, current, enable, supply, x, out, ready = data[:, 0], *data[:, 1::2].T
            static = read_value(arguments[2])
            windows = enabled_windows(time, enable, supply)
            emit("started", started(time, current, windows, float(arguments[3]) * 1e-6, float(arguments[4]) * 1e-6))
            emit("windows", len(windows))
            if numpy.any(ready >= 0.5 * supply[-1]):
                emit("x_over_vdd_mv", largest_while(x - supply, ready, 0.5 * supply[-1]) * 1e3)
            else:
                print("note: RDY never rose, so X has no level after RDY to compare with VDD")
            emit("out_end_pct", end_error_pct(out[-1], static))
        else:
            raise MeasureError("usage: measure.py loop PREFIX VOLTAGE_TABLE CURRENT_TABLE | settle NAME TABLE START BAND"
                               " | ready TABLE | transfer TABLE [NOMINAL] | startup TABLE STATIC_VALUE WITHIN_US LEAST_UA")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
