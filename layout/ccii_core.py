import re
from collections import namedtuple

import pya

CELL = "biltrac_ccii"
NETLIST = f"build/spice/{CELL}.spice"
OUTPUT = f"build/gds/{CELL}.gds"

# rows from the bottom up: name, well net (None on the substrate), tap net, parts from left to right
# A device named n times is drawn as n equal segments. Where the fingers do not split evenly, + and -
# take the larger and smaller share; in the crossed pair this keeps both centroids in the middle.
# Dummies are tied to the tap net of their row. In the pair that is its own well cs, because a
# dummy on VDD would forward-bias its junctions into that well.
ROWS = [
    ("outputs", None, "VSS", ["dummy", "M8+", "M9+", "M7+", "M7-", "M9-", "M8-", "dummy"]),
    ("output cascodes", None, "VSS", ["dummy", "M8c+", "M9c+", "M9cc", "M9c-", "M8c-", "dummy"]),
    ("mirror and bias", None, "VSS", ["dummy", "M5", "M3", "M5", "M4", "M5", "M14", "M5", "dummy",
                                      "MB6", "MB7", "MZK", "MZF", "MB5", "MN1", "MN2", "MN3", "dummy"]),
    ("pair lower", "cs", "cs", ["dummy", "M2+", "M1-", "M1+", "M2-", "dummy"]),
    ("pair upper", "cs", "cs", ["dummy", "M1+", "M2-", "M2+", "M1-", "dummy"]),
    ("pair resistors", None, None, ["R1", "R2", "R2", "R1"]),
    ("cancellation mirror", "VDD", "VDD", ["dummy", "M11", "M11", "M15", "M11", "M11", "dummy"]),
    ("cancellation cascodes and second stage", "VDD", "VDD", ["dummy", "M11c", "M11c", "M15c", "M11c", "M11c", "dummy",
                                                             "M6", "MS6", "MB8A", "MP1", "MP2", "MP3", "dummy"]),
    ("z cascodes and tail", "VDD", "VDD", ["dummy", "M12c+", "M13c+", "M12cc", "MB8", "M13c-", "M12c-", "dummy",
                                          "MB1", "M10", "MB3", "dummy"]),
    ("z sources", "VDD", "VDD", ["dummy", "MB4", "M12+", "M13+", "MB2", "M13-", "M12-", "MFB", "dummy"]),
    ("follower", "fz", "fz", ["MF"]),
    ("loop resistors", None, None, ["RZ", "RS6"]),
]

# long resistors that the PCell folds into series segments
FOLDS = {"RZ": 16, "RS6": 5}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [("Via1", 0.19), ("Via2", 0.19), ("Via3", 0.19), ("Via4", 0.19), ("TopVia1", 0.42)]
TEXT = 25

GRID = 0.005
DEVICE_GAP = 0.6
TRACK = 0.34
RAIL = 0.6
PITCH = 0.8
SPINE = 0.4
SPINE_RAIL = 1.0
SPINE_SPACE = 0.6
ROW_SPACE = 1.5
WELL_SPACE = 2.5


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    number, suffix = re.fullmatch(r"([-+.0-9eE]+?)([fpnumk]?)", text).groups()
    return float(number) * scale.get(suffix, 1.0)


def read_netlist(path):
    ports, devices = [], {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
        elif words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            sizes = {key: value(number) for key, number in (word.split("=") for word in words if "=" in word)}
            devices[words[0][1:]] = {"model": plain[-1], "nets": plain[:-1], **sizes}
    return ports, devices


def snap(x):
    return round(round(x / GRID) * GRID, 4)


def um(x):
    return f"{snap(x * 1e6):g}u"


# a terminal of a drawn device: a strip or resistor head reached from above (up) or a gate bar from below
Pin = namedtuple("Pin", "net x low high up width")


# drawing helpers, each on a target cell

def rect(cell, layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# a straight wire whose ends reach half its width past the two points
def segment(cell, layer, x1, y1, x2, y2, width):
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# a via stack from METALS[low] up to METALS[high], with a landing pad on every metal
def via(cell, x, y, low, high):
    pads = {0: 0.29, 4: 0.62, 5: 1.64}
    for level in range(low, high):
        cut, size = CUTS[level]
        square(cell, cut, x, y, size)
    for level in range(low, high + 1):
        square(cell, METALS[level], x, y, pads.get(level, 0.4))


def label(cell, metal, text, x, y):
    layer = layout.layer(LAYERS[metal][0], TEXT)
    cell.shapes(layer).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# a kit PCell whose bounding box (or its shapes on the align layer) starts at x, its origin at height y
def place(cell, pcell_name, params, x, y, align=None):
    device = layout.create_cell(pcell_name, "SG13_dev", params)
    edge = device.dbbox() if align is None else device.dbbox_per_layer(layout.layer(*LAYERS[align]))
    offset = snap(x - edge.left)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(offset, snap(y)))))
    return device, offset


# what a PCell drew on a layer, as boxes where it stands, from left to right
def shapes_of(device, layer, x, y):
    region = pya.Region(device.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    boxes = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each_merged()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


# devices

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
ports, devices = read_netlist(NETLIST)

counts = {}
for row in ROWS:
    for entry in row[3]:
        counts[entry.rstrip("+-")] = counts.get(entry.rstrip("+-"), 0) + 1
drawn = set(counts) - {"dummy"} | {"CC"}
if set(devices) != drawn:
    raise SystemExit(f"the rows miss {sorted(set(devices) - drawn)} and hold {sorted(drawn - set(devices))}")


def fingers_of(entry):
    name = entry.rstrip("+-")
    fingers, parts = int(devices[name]["ng"]), counts[name]
    if entry.endswith("+"):
        return -(-fingers // parts)
    if entry.endswith("-"):
        return fingers // parts
    if fingers % parts:
        raise SystemExit(f"{name}: {fingers} fingers do not split into {parts} equal segments")
    return fingers // parts


for name, size in devices.items():
    if size["model"].startswith("sg13"):
        entries = [entry for row in ROWS for entry in row[3] if entry.rstrip("+-") == name]
        if sum(fingers_of(entry) for entry in entries) != size["ng"]:
            raise SystemExit(f"{name}: its segments in the rows do not add up to {int(size['ng'])} fingers")


# a MOS segment, its gates joined below by a contacted poly bar
def mos(cell, kind, fingers, finger_width, length, x, nets):
    params = {"w": um(finger_width * fingers), "l": um(length), "ng": fingers}
    device, offset = place(cell, kind, params, x, 0)
    strips = shapes_of(device, "Metal1", offset, 0)
    gates = shapes_of(device, "GatPoly", offset, 0)
    drain, gate, source = nets
    left, right = gates[0].left, gates[-1].right
    rect(cell, "GatPoly", left, -0.56, right, -0.18)
    for finger in gates:
        square(cell, "Cont", finger.center().x, -0.41, 0.16)
    rect(cell, "Metal1", min(left, strips[0].left), -0.54, max(right, strips[-1].right), -0.28)

    pins, joined = [], False
    for index, strip in enumerate(strips):
        net = drain if index % 2 else source
        if net == gate and not joined:
            rect(cell, "Metal1", strip.left, -0.28, strip.right, strip.bottom)
            joined = True
        pins.append(Pin(net, strip.center().x, strip.bottom, strip.top, True, strip.width()))
    if not joined:
        pins.append(Pin(gate, (left + right) / 2, -0.54, -0.28, False, 0.3))
    return device.dbbox().moved(offset, 0), pins


# an rppd standing on y = 0, folded by its PCell into series segments
def resistor(cell, name, folds, length, x, ends):
    width = devices[name]["w"]
    params = {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u", "NumberOfSegments": folds,
              "SegmentConnection": "Serial", "SegmentSpacing": um(width + 1.2e-6)}
    device, offset = place(cell, "rppd", params, x, 0)
    heads = [box for box in shapes_of(device, "Metal1", offset, 0) if box.width() < width * 1e6 + 0.5]
    pins = [Pin(net, head.center().x, head.bottom, head.top, head.bottom > 0, 0.3)
            for net, head in zip(ends, (heads[0], heads[-1]))]
    return device.dbbox().moved(offset, 0), pins


# nets of the index-th of a resistor's segments in series, bottom end first
def series_ends(name, index):
    first, second = devices[name]["nets"][:2]
    nodes = [first] + [f"{name}_{step}" for step in range(1, counts[name])] + [second]
    return (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])


# rows

drawn_segments = {}


# one row in its own cell, the devices standing on y = 0
def build_row(name, well, tap, entries):
    cell = layout.create_cell("row_" + name.replace(" ", "_"))
    boxes, pins, x = [], [], 0.0
    for index, entry in enumerate(entries):
        device_name = entry.rstrip("+-")
        if device_name == "dummy":
            neighbour = entries[index + 1] if index == 0 else entries[index - 1]
            size = devices[neighbour.rstrip("+-")]
            kind = "pmosHV" if size["model"].endswith("pmos") else "nmosHV"
            box, found = mos(cell, kind, 1, size["w"] / size["ng"], size["l"], x, (tap, tap, tap))
        elif devices[device_name]["model"] == "rppd":
            size = devices[device_name]
            occurrence = drawn_segments.get(device_name, 0)
            drawn_segments[device_name] = occurrence + 1
            folds = FOLDS.get(device_name, 1)
            length = size["l"] / counts[device_name] / folds
            box, found = resistor(cell, device_name, folds, length, x, series_ends(device_name, occurrence))
        else:
            size = devices[device_name]
            kind = "pmosHV" if size["model"].endswith("pmos") else "nmosHV"
            drain, gate, source, body = size["nets"]
            if body != (well or "VSS"):
                raise SystemExit(f"{device_name}: body {body} is not the well of row {name}")
            box, found = mos(cell, kind, fingers_of(entry), size["w"] / size["ng"], size["l"], x, (drain, gate, source))
        boxes.append(box)
        pins += found
        x = box.right + DEVICE_GAP

    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    device_top = max(box.top for box in boxes)

    # tracks above for drains, sources and upper resistor ends, below for gates and lower ends
    upper = list(dict.fromkeys(pin.net for pin in pins if pin.up and pin.net != tap))
    lower = list(dict.fromkeys(pin.net for pin in pins if not pin.up))
    start = max([pin.low for pin in pins if pin.up], default=0) + 0.45
    bottom = min([pin.low for pin in pins if not pin.up], default=0) - 0.6
    heights = {(net, True): start + PITCH * index for index, net in enumerate(upper)}
    heights |= {(net, False): bottom - PITCH * index for index, net in enumerate(lower)}
    tracks = []
    for (net, up), y in heights.items():
        reached = [pin for pin in pins if pin.net == net and pin.up == up]
        for pin in reached:
            if not pin.low + 0.145 <= y <= pin.high - 0.145:
                rect(cell, "Metal1", pin.x - pin.width / 2, pin.high if up else pin.low, pin.x + pin.width / 2, y)
            via(cell, pin.x, y, 0, 1)
        xs = [pin.x for pin in reached]
        segment(cell, "Metal2", min(xs), y, max(xs), y, TRACK)
        tracks.append((net, y, min(xs) - TRACK / 2, max(xs) + TRACK / 2, TRACK))

    # tap along the top, which is also the rail of its net
    if tap:
        pins_top = max([device_top] + [pin.high for pin in pins if pin.up] + [heights[net, True] + TRACK / 2 for net in upper])
        tap_y = pins_top + (1.0 if well else 0.6)
        tap_kind = "ntap1" if well else "ptap1"
        device, offset = place(cell, tap_kind, {"w": um((right - left) * 1e-6), "l": "1u"}, left, tap_y, "Activ")
        metal = shapes_of(device, "Metal1", offset, tap_y)[0]
        for pin in pins:
            if pin.net == tap and pin.up:
                rect(cell, "Metal1", pin.x - pin.width / 2, pin.high, pin.x + pin.width / 2, metal.bottom + 0.1)
        rail_y = metal.center().y
        segment(cell, "Metal2", metal.left, rail_y, metal.right, rail_y, RAIL)
        steps = max(1, int((metal.width() - 1.0) // 3.0))
        for step in range(steps + 1):
            via(cell, metal.left + 0.5 + step * (metal.width() - 1.0) / steps, rail_y, 0, 1)
        tracks.append((tap, rail_y, metal.left, metal.right, RAIL))
        if well:
            rect(cell, "NWell", left, min(box.bottom for box in boxes), right, device.dbbox().top + tap_y)
        rect(cell, "ThickGateOx", left, -0.9, right, device_top)
    return cell, tracks


# rows stacked from the bottom, right of the spine

built = [(row, *build_row(*row)) for row in ROWS]

tracks_of = {}
for _, _, tracks in built:
    for net, *_ in tracks:
        tracks_of[net] = tracks_of.get(net, 0) + 1
cap_nets = devices["CC"]["nets"]
# Y takes the first column, with the VSS rail between it and the rest: beside X its 11 fF, fed
# from 10 kOhm, closed a positive loop around the Y-to-X loop below 1 kHz
first_seen = ["Y", "VSS", "VDD"] + ports + list(tracks_of)
spine_nets = [net for net in dict.fromkeys(first_seen) if tracks_of.get(net, 0) > 1 or net in ports or net in cap_nets]

columns, x = {}, 0.0
for net in spine_nets:
    width = SPINE_RAIL if net in ("VDD", "VSS") else SPINE
    columns[net] = (x + width / 2, width)
    x += width + SPINE_SPACE
row_x = snap(x + 2.0)

placed, y = [], 0.0
for (name, well, tap, entries), cell, tracks in built:
    box = cell.dbbox()
    if placed:
        y += ROW_SPACE if well == placed[-1][1] else WELL_SPACE
    base = snap(y - box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(row_x, base))))
    placed.append((name, well, cell, base, [(net, track_y + base, left + row_x, right + row_x, width) for net, track_y, left, right, width in tracks]))
    y = base + box.top

# wells of neighbouring rows on the same net are joined
nwell = layout.layer(*LAYERS["NWell"])
for (_, well, cell, base, _), (_, next_well, next_cell, next_base, _) in zip(placed, placed[1:]):
    if well and well == next_well:
        lower = pya.Region(cell.begin_shapes_rec(nwell)).bbox().to_dtype(layout.dbu).moved(row_x, base)
        upper = pya.Region(next_cell.begin_shapes_rec(nwell)).bbox().to_dtype(layout.dbu).moved(row_x, next_base)
        rect(top, "NWell", max(lower.left, upper.left), lower.top - 0.1, min(lower.right, upper.right), upper.bottom + 0.1)

# miller capacitor beside the pair, its plates taken out on Metal4
pair_bottom = min(base + cell.dbbox().bottom for name, _, cell, base, _ in placed if name.startswith("pair"))
capacitor = devices["CC"]
cap_height = capacitor["l"] * 1e6 + 1.2
beside = [row_x + cell.dbbox().right for name, _, cell, base, _ in placed
          if base + cell.dbbox().bottom < pair_bottom + cap_height + 2 and base + cell.dbbox().top > pair_bottom - 2]
cap_x, cap_y = snap(max(beside) + 8.0), snap(pair_bottom + 0.6)
device, offset = place(top, "cmim", {"w": um(capacitor["w"]), "l": um(capacitor["l"])}, cap_x - 0.6, cap_y)
plate, bottom_plate = devices["CC"]["nets"]
cap_lines = {bottom_plate: cap_y + 3.0, plate: cap_y + 9.0}
rect(top, "Metal5", cap_x - 4.0, cap_y + 2.0, cap_x, cap_y + 4.0)
via(top, cap_x - 3.3, cap_y + 3.0, 3, 4)
rect(top, "TopMetal1", cap_x - 6.0, cap_y + 8.0, cap_x + 2.0, cap_y + 10.0)
via(top, cap_x - 5.2, cap_y + 9.0, 3, 5)
for net, line_y in cap_lines.items():
    end = cap_x - 3.3 if net == bottom_plate else cap_x - 5.2
    segment(top, "Metal4", columns[net][0], line_y, end, line_y, 0.4)
    via(top, columns[net][0], line_y, 2, 3)

# spine: one Metal3 column a net, ports running up to the top edge
top_edge = max(base + cell.dbbox().top for _, _, cell, base, _ in placed) + 2.0
for net, (column_x, width) in columns.items():
    ends = [track[1] for *_, tracks in placed for track in tracks if track[0] == net]
    ends += [cap_lines[net]] if net in cap_lines else []
    ends += [top_edge] if net in ports else []
    segment(top, "Metal3", column_x, min(ends), column_x, max(ends), width)
    for *_, tracks in placed:
        for track_net, track_y, left, right, track_width in tracks:
            if track_net == net:
                segment(top, "Metal2", column_x, track_y, left + 0.2, track_y, track_width)
                via(top, column_x, track_y, 1, 2)

# port labels on metal in the top cell; XS leaves on Metal4, apart from X
for net in ports:
    column_x = columns[net][0]
    if net == "XS":
        via(top, column_x, top_edge, 2, 3)
        label(top, "Metal4", net, column_x, top_edge)
    else:
        label(top, "Metal3", net, column_x, top_edge)

layout.write(OUTPUT)
