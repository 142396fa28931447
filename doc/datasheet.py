"""Tables and plots of the datasheet from one signoff run of each configuration: make datasheet."""

import csv
import json
import pathlib
import re
import sys
import tomllib

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CELLS = ["biltrac_bias", "biltrac_ccii", "biltrac_wake", "biltrac_zmirror", "biltrac_buffer"]
SHORT = {"biltrac_bias": "bias cell", "biltrac_ccii": "core", "biltrac_wake": "wake cell",
         "biltrac_zmirror": "Z mirror", "biltrac_buffer": "buffer"}
# the model bench's figures are the model's, not the transistors': what each one is, of the cells it ran
MODEL_FIGURES = {"model.wakeup_us": "model, parameters from block runs: {}",
                 "model.err_pct": "model against the channel: {}"}


def rows(configuration):
    """Every [[spec]] row of a configuration and its included limits, in order."""
    text = tomllib.loads((ROOT / configuration).read_text())
    found = []
    if "include" in text:
        found += rows(text["include"])
    return found + text.get("spec", [])


def values(run):
    table = {}
    with open(run / "spec" / "values.csv", newline="") as file:
        for line in csv.DictReader(file):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return table


def netlists(run):
    """The netlist column of values.csv for each row: 'schematic' where signoff ran one of the bench's
    cells from its schematic, 'configured' (kind models) or 'layout' (kind analog) where it ran every
    cell from the netlist that the configuration gives."""
    table = {}
    with open(run / "spec" / "values.csv", newline="") as file:
        for line in csv.DictReader(file):
            table.setdefault(line["row"], set()).add(line.get("netlist") or "")
    return table


def deck_cells(deck):
    """The project's cells that a deck instantiates, through its includes and the hand-written top level."""
    definitions, top, files = {}, [], []

    def read(path):
        if path in files or not path.is_file():
            return
        files.append(path)
        inside = None
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword in (".include", ".inc", ".lib") and len(words) > 1:
                read((path.parent / words[1].strip("'\"")).resolve())
            elif keyword == ".subckt" and len(words) > 1:
                inside = words[1].lower()
                definitions.setdefault(inside, [])
            elif keyword == ".ends":
                inside = None
            elif keyword[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    (definitions[inside] if inside else top).append(names[-1].lower())

    read(deck.resolve())
    found, queue, seen = [], list(top), set()
    while queue:
        name = queue.pop(0)
        if name in seen:
            continue
        seen.add(name)
        if name in CELLS:
            found.append(name)
        else:
            queue += definitions.get(name, [])
    return [cell for cell in CELLS if cell in found]


def bench_cells(configuration, name):
    """The project's cells that a bench of a configuration holds: a deck's instances, or a command's cell."""
    text = tomllib.loads((ROOT / configuration).read_text())
    for bench in text.get("bench", []):
        if bench["name"] == name:
            if "deck" in bench:
                return deck_cells(ROOT / bench["deck"])
            cells = bench.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
    raise SystemExit(f"{configuration} has no bench {name}")


def drawn_cells(configuration):
    """The cells of a configuration that it simulates from their extracted layout."""
    text = tomllib.loads((ROOT / configuration).read_text())
    library = text.get("library", {})
    drawn = {cell for cell in library.get("cells", []) if "layout" in library or "extracted" in library}
    drawn |= {cell["name"] for cell in text.get("cell", []) if "layout" in cell or "extracted" in cell}
    return drawn, set(library.get("cells", []))


def source(configuration, figure, netlist):
    """Where a row's figures come from, from the bench's cells and the netlist column of its run."""
    cells = bench_cells(configuration, figure.split(".")[0])
    drawn, listed = drawn_cells(configuration)
    extracted = [cell for cell in cells if cell in drawn]
    if "schematic" in netlist and not [cell for cell in cells if cell in listed and cell not in drawn]:
        extracted = []  # a run on the schematics alone (signoff sim --schematic)
    plain = [SHORT[cell] for cell in cells if cell not in extracted]
    whole = len(cells) == len(CELLS)
    if whole and extracted:
        words = "extracted " + " and ".join(SHORT[cell] for cell in extracted) + ", other cells as schematics"
    elif whole:
        words = "every cell as schematic"
    elif extracted:
        words = ("extracted " + " and ".join(SHORT[cell] for cell in extracted)
                 + (f", {' and '.join(plain)} as schematic" if plain else " alone"))
    else:
        words = ("schematic of the " if len(plain) == 1 else "schematics of the ") + " and ".join(plain) + " alone"
    if figure in MODEL_FIGURES:
        return MODEL_FIGURES[figure].format(words)
    return "channel, " + words if whole else words


def number(value):
    return f"{value:.3g}" if abs(value) >= 0.01 or value == 0 else f"{value:.2e}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def row_table(configurations, runs, low=False):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 9 9 9 9 6 14 28", "",
             "   * - Row", "     - Min", "     - Typical", "     - Max", "     - Limit", "     - Unit",
             "     - From", "     - Worst at"]
    for configuration, run in zip(configurations, runs):
        measured, netlist = values(run), netlists(run)
        for row in rows(configuration):
            if ("_low" in row["name"]) != low:
                continue
            found = measured.get(row["name"], [])
            origin = source(configuration, row["figure"], netlist.get(row["name"], set()))
            if not found:
                cells = ["not measured"] * 3
                worst = "no value in this run"
            else:
                numbers = [value for _, value in found]
                typical = [value for where, value in found if where.startswith("tt ") or where == "tt"]
                cells = [number(min(numbers)), number(typical[0]) if len(typical) == 1 else
                         (f"{number(min(typical))} to {number(max(typical))}" if typical else "-"), number(max(numbers))]
                pick = max if "max" in row else min
                worst = pick(found, key=lambda item: item[1])[0]
            lines += [f"   * - {row['name']}", *[f"     - {cell}" for cell in cells], f"     - {limit(row)}",
                      f"     - {row.get('unit', '')}", f"     - {origin}", f"     - {worst}"]
    return "\n".join(lines) + "\n"


def folder(where):
    """Run folder of a values.csv place: 'ss_cold ix=2e-06 vy=0.8' -> 'ss_cold_ix_2e-06_vy_0.8'."""
    words = where.split()
    return "_".join([words[0], *[part for word in words[1:] for part in word.split("=")]])


def worst_place(run, name, pick):
    return folder(pick(values(run)[name], key=lambda item: item[1])[0])


def plot_wakeup(run, picture):
    place = worst_place(run, "wakeup_model", max)
    base = run / "spec" / "model" / place
    transistors = measure.read_table(base / "wakeup" / "wakeup.txt", 2)
    model = measure.read_table(base / "model_wakeup.txt", 5)
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    axis.plot(transistors[:, 0] * 1e6, transistors[:, 1] * 1e3, label="transistors, extracted core", linewidth=1)
    axis.plot(model[:, 0] * 1e6, model[:, 1] * 1e3, label="model", linewidth=1, linestyle="--")
    final = transistors[-1, 1] * 1e3
    for edge in (0.99, 1.01):
        axis.axhline(final * edge, color="grey", linewidth=0.5)
    axis.set_ylim(0, 1.6 * final)
    axis.set_xlim(0, 3)
    axis.set_xlabel("time (us), EN rises at 0.2 us")
    axis.set_ylabel("OUT (mV)")
    axis.set_title(f"wake-up, {place.replace('_ix_', ', IX ').replace('_vy_', ' A, VY ')} V", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def plot_transfer(run, picture):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for table in sorted((run / "spec" / "transfer").glob("*/transfer.txt")):
        data = numpy.loadtxt(table, ndmin=2)
        resistance = float((table.parent / "transfer_nominal.txt").read_text().split()[0])
        current, out = data[:, 0], data[:, 1]
        name = re.sub(r"_range_1(\.0)?", ", low range", table.parent.name)
        style = "--" if "range_1" in table.parent.name else "-"
        top.plot(current * 1e6, out, marker="o", markersize=3, linewidth=1, linestyle=style, label=name)
        bottom.plot(current * 1e6, 100 * (out / (current * resistance) - 1), marker="o", markersize=3,
                    linewidth=1, linestyle=style, label=name)
    top.set_ylabel("OUT (V)")
    top.set_yscale("log")
    bottom.set_ylabel("OUT / (IX x nominal) - 1 (%)")
    bottom.set_xlabel("IX (uA)")
    bottom.set_xscale("log")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def plot_loop(run, picture):
    place = worst_place(run, "pm_loop", min)
    base = run / "spec" / "loop" / place
    frequency, gain = measure.loop_gain(base / "loop_voltage.txt", base / "loop_current.txt")
    margin, crossover = measure.phase_margin(frequency, gain)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), linewidth=1)
    bottom.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(-gain))), linewidth=1)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of -T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"Y-to-X loop, {place}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def figure_section(run, row, plot, picture, caption, what):
    """A figure drawn at the point that a row picks, or, where the run gave the row no value, a sentence
    that says so; an older picture is removed, so that none from another run stands in the datasheet."""
    if values(run).get(row):
        plot(run, picture)
        return f".. figure:: {picture.name}\n\n" + "".join(f"   {line}\n" for line in caption)
    picture.unlink(missing_ok=True)
    return (f"No plot of {what} is shown: it is drawn at the point that {row} picks, and this run gave\n"
            f"{row} no value (see Not signed off).\n")


def length(text):
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def device_area(netlist):
    """Sum of gate, resistor and capacitor areas in um2 of one netlist."""
    total = 0.0
    for line in pathlib.Path(netlist).read_text().splitlines():
        size = dict(re.findall(r"\b([wl])=([0-9.eE+-]+u?)", line))
        if "w" in size and "l" in size:
            total += length(size["w"]) * length(size["l"]) * 1e12
    return total


def area_table(ccii_run):
    report = json.loads((ccii_run / "report.json").read_text())
    drawn = float(report["figures"]["biltrac_ccii.area_um2"])
    ratio = drawn / device_area(ROOT / "build" / "spice" / "biltrac_ccii.spice")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Area (um2)", "     - From"]
    total = 0.0
    for cell in CELLS:
        if cell == "biltrac_ccii":
            area, source = drawn, "layout, bounding box"
        else:
            area, source = ratio * device_area(ROOT / "build" / "spice" / f"{cell}.spice"), "estimate"
        total += area
        lines += [f"   * - {cell}", f"     - {area:.0f}", f"     - {source}"]
    lines += ["   * - channel", f"     - {total:.0f}", "     - sum, an estimate"]
    note = (f"The estimate scales each schematic cell's device area (gates, resistors and capacitors) by "
            f"{ratio:.2f}, the ratio of layout to device area of the drawn core.")
    return "\n".join(lines) + "\n\n" + note + "\n"


def open_items():
    lines = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            lines.append(f"* ``{key}``: {reason.strip()}")
    return "\n".join(lines) + "\n"


def main(biltrac_run, ccii_run, label):
    biltrac_run, ccii_run = pathlib.Path(biltrac_run), pathlib.Path(ccii_run)
    header = (f".. generated by make datasheet from the signoff runs in {biltrac_run} and {ccii_run}"
              f" ({label}); do not edit\n\n")
    open_header = ".. generated by make datasheet from signoff/pending; do not edit\n\n"
    (ROOT / "doc" / "datasheet_open.rst").write_text(open_header + open_items())
    configurations, runs = ["signoff/biltrac.toml", "signoff/ccii.toml"], [biltrac_run, ccii_run]
    (ROOT / "doc" / "datasheet_rows.rst").write_text(header + row_table(configurations, runs))
    (ROOT / "doc" / "datasheet_rows_low.rst").write_text(header + row_table(configurations, runs, low=True))
    (ROOT / "doc" / "datasheet_area.rst").write_text(header + area_table(ccii_run))
    wakeup = figure_section(biltrac_run, "wakeup_model", plot_wakeup, ROOT / "doc" / "datasheet_wakeup.png",
                            ["Wake-up at the point where the model's wake-up is longest: OUT of the transistor channel",
                             "with the extracted core, and of the model with its parameters from that corner's block",
                             "runs. The grey lines are the 1 % band."], "the wake-up")
    (ROOT / "doc" / "datasheet_wakeup.rst").write_text(header + wakeup)
    plot_transfer(biltrac_run, ROOT / "doc" / "datasheet_transfer.png")
    loop = figure_section(biltrac_run, "pm_loop", plot_loop, ROOT / "doc" / "datasheet_loop.png",
                          ["Gain and phase of the Y-to-X loop with 5 pF at X at the point of least phase margin,",
                           "from the loop bench's two injections at the X to XS joint."], "the Y-to-X loop")
    (ROOT / "doc" / "datasheet_loop.rst").write_text(header + loop)


if __name__ == "__main__":
    main(*sys.argv[1:])
