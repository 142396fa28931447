"""The model bench: block runs give the model's parameters, then one wake-up runs in the model and on the transistors.

Run by signoff as a command bench at one corner and point (SIGNOFF_* in the environment). By hand,
'extract FOLDER IX' prints the parameters from the tables of earlier block runs in a run folder, and
'table FOLDER' writes the burst testbench's table from the run folders of the four ends of the range.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_table, settling_time  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CX = 5e-12
EN_AT = 200e-9
BAND = 0.01

# the model's inputs, in the order of model/biltrac.sv, with the block run that gives each
PARAMETERS = [
    ("t_ready", "bias"), ("t_release", "conveyor"), ("x_rest", "conveyor"), ("x_dip", "conveyor"),
    ("t_dip", "conveyor"), ("x_spike", "conveyor"), ("t_spike", "conveyor"), ("i_slew", "conveyor"),
    ("x_tail", "conveyor"), ("t_windup", "conveyor"),
    ("t_loop", "conveyor"), ("gain_error", "conveyor"), ("offset", "conveyor"), ("rx", "conveyor, two IX"),
    ("rs", "zmirror"), ("t_s", "zmirror"), ("slew", "buffer"), ("t_buffer", "buffer"),
    ("offset_buffer", "buffer"),
]


def rising_time(time, value, level):
    """First time the value rises through the level, interpolated."""
    above = numpy.nonzero(value >= level)[0]
    if not len(above) or above[0] == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    index = above[0]
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    return float(numpy.interp(at, time, value))


def reference(table):
    """EN to RDY, each through half of VDD."""
    data = read_table(table, 6)
    time, enable, ready = data[:, 0], data[:, 1], data[:, 3]
    supply = enable[-1]
    delay = rising_time(time, ready, supply / 2) - rising_time(time, enable, supply / 2)
    if delay <= 0:
        raise MeasureError(f"RDY rose {-delay:g} s before EN")
    return {"t_ready": delay}


def tail_fit(time, error, start, stop):
    """Exponential through the error between two times, as (amplitude at start, time constant)."""
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 5:
        raise MeasureError("the tail holds fewer than 5 points")
    part = error[window]
    if not (numpy.all(part > 0) or numpy.all(part < 0)):
        raise MeasureError("the tail changes sign")
    slope, intercept = numpy.polyfit(time[window] - start, numpy.log(numpy.abs(part)), 1)
    if slope >= 0:
        raise MeasureError("the tail does not decay")
    return math.copysign(math.exp(intercept), part[0]), -1 / slope


def tail(time, error, dip, upper, lower):
    """Exponential through X's error from its last exit above upper to its first entry below lower, as
    (amplitude at the windup extreme, time constant)."""
    index = numpy.arange(len(time))
    outside = numpy.nonzero((index >= dip) & (numpy.abs(error) > upper))[0]
    start = outside[-1] if len(outside) else dip
    inside = numpy.nonzero((index > start) & (numpy.abs(error) < lower))[0]
    if not len(inside):
        raise MeasureError("X does not settle before the Y step")
    amplitude, constant = tail_fit(time, error, time[start], time[inside[0]])
    return amplitude * math.exp((time[start] - time[dip]) / constant), constant


def spike_and_windup(error):
    """Indices of the spike and of the windup extreme in X's error after release.

    The largest excursion is one of the two. An opposite excursion after it, larger than one before it,
    is the windup, and the largest the spike; otherwise the largest is the windup and the one before, the spike.
    With neither, the spike is the release itself.
    """
    largest = int(numpy.argmax(numpy.abs(error)))
    sign = math.copysign(1, error[largest])
    before = int(numpy.argmax(-sign * error[:largest + 1]))
    after = largest + int(numpy.argmax(-sign * error[largest:]))
    height_before, height_after = max(-sign * error[before], 0), max(-sign * error[after], 0)
    if height_after > height_before and height_after > 0.1 * abs(error[largest]):
        return largest, after
    if height_before > 0:
        return before, largest
    return 0, largest


def conveyor(table, ix, y_step=0.01, y_at=3.5e-6):
    """Release, windup, loop and static figures of the conveyor block run."""
    data = read_table(table, 12)
    time, enable, x, y, c, ready, iz = data[:, 0], *data[:, 1::2].T
    supply = enable[-1]
    settled = y_at - 10e-9
    final = value_at(time, x, settled)
    released = rising_time(time, c, value_at(time, c, settled) / 2)
    figures = {"t_release": released - rising_time(time, ready, supply / 2)}

    # from release to the Y step: X against its final level
    span = (time >= released) & (time < settled)
    t, error = time[span], x[span] - final
    figures["x_rest"] = float(error[0])
    spike, dip = spike_and_windup(error)
    figures["x_spike"], figures["t_spike"] = float(error[spike]), float(t[spike] - t[0])
    figures["x_dip"], figures["t_dip"] = float(error[dip]), float(t[dip] - t[0])

    # the way back from the windup: its fastest return, then its tail
    rest = slice(dip, None)
    sign = math.copysign(1, error[dip])
    figures["i_slew"] = max(CX * float(numpy.max(-sign * numpy.gradient(error[rest], t[rest]))), 1e-9)

    # the tail, fitted once from X's last exit from a tenth of the windup to a hundredth, then again over
    # the decade around the level whose slope carries 1 % of IX, which decides the settling
    amplitude, constant = tail(t, error, dip, 0.1 * abs(error[dip]), max(0.01 * abs(error[dip]), 1e-4))
    level = 0.01 * ix * constant / CX
    upper = min(3 * level, 0.1 * abs(error[dip]))
    amplitude, constant = tail(t, error, dip, upper, max(min(level / 3, upper / 10), 2e-5))
    if abs(amplitude) > abs(error[dip]):
        amplitude = math.copysign(abs(error[dip]), amplitude)
    figures["x_tail"], figures["t_windup"] = amplitude, constant

    # loop: 63 % of the Y step
    before = value_at(time, x, y_at - 10e-9)
    after = float(x[-1])
    if abs(after - before - y_step) > 0.2 * y_step:
        raise MeasureError(f"X moved {after - before:g} V for a {y_step:g} V step of Y")
    late = time > y_at
    figures["t_loop"] = rising_time(time[late], (x[late] - before) / (after - before), 1 - math.exp(-1)) - y_at

    # static, before the Y step; VX - VY holds rX IX, which one point cannot tell from the offset
    figures["offset"] = final - value_at(time, y, settled)
    figures["gain_error"] = value_at(time, iz, settled) / ix - 1
    figures["rx"] = 0.0
    return figures


def zmirror(table, ix, step_at=1e-6):
    """S / IZ, and the time S takes to 63 % of its step."""
    data = read_table(table, 2)
    time, s = data[:, 0], data[:, 1]
    before, after = value_at(time, s, step_at - 10e-9), float(s[-1])
    if after - before <= 0:
        raise MeasureError("S does not rise with IZ")
    late = time > step_at
    return {"rs": (after - before) / ix,
            "t_s": rising_time(time[late], (s[late] - before) / (after - before), 1 - math.exp(-1)) - step_at}


def buffer(table, step_at=1e-6):
    """Slew rate of OUT, its time constant from a tenth of the step to a hundredth, and OUT - INP."""
    data = read_table(table, 4)
    time, inp, out = data[:, 0], data[:, 1], data[:, 3]
    before, after = value_at(time, out, step_at - 10e-9), float(out[-1])
    height = after - before
    if height <= 0:
        raise MeasureError("OUT does not rise with its input")
    late = time > step_at
    t, share = time[late], (out[late] - before) / height
    slew = float(numpy.max(numpy.gradient(out[late], t)))
    ninety = rising_time(t, share, 0.9)
    settled = numpy.nonzero((t > ninety) & (numpy.abs(share - 1) < 0.01))[0]
    if not len(settled):
        raise MeasureError("OUT does not come within 1 % of its step")
    return {"slew": slew, "t_buffer": (t[settled[0]] - ninety) / math.log(10),
            "offset_buffer": after - float(inp[-1])}


def extract(folder, ix):
    folder = pathlib.Path(folder)
    figures = reference(folder / "bias" / "bias.txt")
    figures.update(conveyor(folder / "conveyor" / "conveyor.txt", ix))
    figures.update(zmirror(folder / "zmirror" / "zmirror.txt", ix))
    figures.update(buffer(folder / "buffer" / "buffer.txt"))
    missing = [name for name, _ in PARAMETERS if name not in figures]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing)}")
    return figures


def deck(source, header, netlist, parameters):
    """A bench deck with the corner's header and netlist in place of cells.inc, and the point's parameters."""
    lines = pathlib.Path(source).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'biltrac.spice'}"]
    for line in lines[1:]:
        if re.match(r"\.include\s+\S*cells\.inc\s*$", line):
            continue
        if line.startswith(".param "):
            kept = [word for word in line.split()[1:] if word.split("=")[0] not in parameters]
            line = ".param " + " ".join(kept) if kept else ""
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(name, source, table, environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {kit / model}.osdi\n" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    header = pathlib.Path(environment["SIGNOFF_HEADER"])
    given = set(re.findall(r"^\.param\s+(\w+)=", header.read_text(), re.MULTILINE))
    (folder / "run.sp").write_text(deck(source, header, environment["SIGNOFF_NETLIST"], given))
    (folder / table).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder)
    log = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or not (folder / table).is_file():
        raise MeasureError(f"the {name} run failed: " + (errors[0] if errors else f"exit {result.returncode}"))
    return folder / table


def model_wakeup(figures, ix, vy, folder):
    binary = ROOT / "build" / "model" / "wakeup" / "Vwakeup_tb"
    if not binary.is_file():
        raise MeasureError(f"{binary} is not built (make model)")
    trace = pathlib.Path(folder) / "model_wakeup.txt"
    trace.unlink(missing_ok=True)
    arguments = [f"+ix={ix:.9g}", f"+vy={vy:.9g}", f"+trace={trace}"]
    arguments += [f"+{name}={figures[name]:.9g}" for name, _ in PARAMETERS]
    result = subprocess.run([str(binary), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or not trace.is_file():
        raise MeasureError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    data = read_table(trace, 5)
    return settling_time(data[:, 0], data[:, 1], EN_AT, BAND)


def table(folder):
    """One row for each end of the range, from run folders named as signoff names them (CORNER_ix_IX_vy_VY)."""
    rows = []
    for run in sorted(pathlib.Path(folder).iterdir()):
        found = re.fullmatch(r"(\w+?)_ix_([0-9.e+-]+)_vy_([0-9.]+)", run.name)
        if found and run.is_dir():
            ix, vy = float(found.group(2)), float(found.group(3))
            figures = extract(run, ix)
            rows.append((ix, vy, [figures[name] for name, _ in PARAMETERS]))
    rows.sort(key=lambda row: (row[0], row[1]))
    if len(rows) != 4 or len({row[0] for row in rows}) != 2 or len({row[1] for row in rows}) != 2:
        raise MeasureError(f"{folder}: needs runs at two IX and two VY, found {len(rows)} runs")

    # rX as the chord of VX - VY between the two IX at each VY, the offset as what is left at 0 A
    offset, rx = [name for name, _ in PARAMETERS].index("offset"), [name for name, _ in PARAMETERS].index("rx")
    for low, high in ((rows[0], rows[2]), (rows[1], rows[3])):
        chord = (high[2][offset] - low[2][offset]) / (high[0] - low[0])
        for row in (low, high):
            row[2][rx] = chord
            row[2][offset] -= chord * row[0]
    lines = [f"# generated by make model-params from the model bench's block runs in {folder}; do not edit",
             "# ix vy " + " ".join(name for name, _ in PARAMETERS)]
    lines += [" ".join(f"{value:.9g}" for value in (ix, vy, *values)) for ix, vy, values in rows]
    return "\n".join(lines) + "\n"


def main(arguments):
    try:
        if arguments[:1] == ["extract"] and len(arguments) == 3:
            for name, value in extract(arguments[1], float(arguments[2])).items():
                print(f"{name} {value:.6g}")
            return 0
        if arguments[:1] == ["table"] and len(arguments) == 2:
            print(table(arguments[1]), end="")
            return 0
        if arguments:
            raise MeasureError("usage: model.py (under signoff) | extract FOLDER IX | table FOLDER")
        environment = os.environ
        ix, vy = float(environment["SIGNOFF_IX"]), float(environment["SIGNOFF_VY"])
        folder = pathlib.Path(environment["SIGNOFF_DIR"])
        for name in ("bias", "conveyor", "zmirror", "buffer"):
            simulate(name, ROOT / "benches" / "model" / f"{name}.sp", f"{name}.txt", environment)
        figures = extract(folder, ix)
        for name, run in PARAMETERS:
            print(f"parameter {name} {figures[name]:.6g} ({run} run)")

        wakeup = read_table(simulate("wakeup", ROOT / "benches" / "wakeup.sp", "wakeup.txt", environment), 2)
        transistors = settling_time(wakeup[:, 0], wakeup[:, 1], EN_AT, BAND)
        model = model_wakeup(figures, ix, vy, folder)
        print(f"transistors: {transistors * 1e6:.4f} us")
        print(f"wakeup_us = {model * 1e6:.6g}")
        print(f"err_pct = {100 * abs(model / transistors - 1):.6g}")
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
