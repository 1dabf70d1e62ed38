# Layout of the VGA TC-TI stage, drawn from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(__file__) or ".")
from kit import Drawing, load_library, snap, um  # noqa: E402,I001

SCHEMATIC = "ip/vga_stage.spice"
OUTPUT = os.path.join("build", "layout", "vga_stage.gds")

PORTS = ["inp", "inn", "outp", "outn", "cmsense", "cmref", "cmctrl", "cmbias",
         "g0", "g1", "g2", "g3", "ib", "vdd", "vss"]

# Series segments of the long resistors, so each fits the height of its row
SEGMENTS = {"rsp": 5, "rsn": 5, "rt": 4, "rq": 4, "rc": 4, "rx": 8, "rk": 3}

# Degeneration array, p side from the left edge to the switches. The n side
# is its mirror image, so every branch has its centroid on the centre line.
ARRAY_P = ["ru1a", "r31a", "r01b", "r31b", "r21a", "r11", "r21b", "r31c", "r01a", "r31d", "ru1b"]
ARRAY_N = [name[:2] + "2" + name[3:] for name in ARRAY_P][::-1]

# Tail and sink units in four rows, alternately SINK_ROW and its mirror image
# with the sides swapped, so the four devices share one centroid.
SINK_ROW = ["mtp", "mtn", "mfp", "mfn", "mfp", "mtp", "mtn", "mfn", "mtn", "mfp", "mtp"]
SWAP = {"mtp": "mtn", "mtn": "mtp", "mfp": "mfn", "mfn": "mfp"}
SINK_ROW_TURNED = [SWAP[name] for name in SINK_ROW[::-1]]

# The bias diode and the other single fingers on vbn sit at the ends of the
# middle rows, beside the units they set. The lone dummy balances the row.
SINK_ENDS = {1: ("mb", "msr"), 2: ("msx", "dummy")}

# Mirrors interdigitated 1:2 in one row, with the cascodes at the outer ends
# beside the load resistors' column
MIRROR_P = ["m3p", "m2p", "m3p"] * 8
MIRROR_N = ["m3n", "m2n", "m3n"] * 8


def sink_row(index):
    units = SINK_ROW if index % 2 == 0 else SINK_ROW_TURNED
    left, right = SINK_ENDS.get(index, (None, None))
    items = [["dummy"] + units + ["dummy"]]
    if left:
        items = [left] + items + [right]
    return dict(kind="nmos", height=16, dummy_l=4, tie_below=index % 2 == 0, items=items)


# Rows from bottom to top. A list is a group of abutted two-finger units that
# share source and gate, with a one-finger dummy at each end. "name/k" is one
# of k equal parts of a device, "dummy" a lone dummy of the row's length.
ROWS = [sink_row(index) for index in range(4)] + [
    dict(kind="nmos", height=15, dummy_l=0.3, tie_below=True,
         items=["rx", "mcd", "dummy", "m1n/2", "m1p/2", "dummy", "mkd",
                "rf", "rk"]),
    dict(kind="nmos", height=15, dummy_l=0.3, tie_below=True,
         items=["mcp", "mkp", "rt", "rq", "dummy", "m1p/2", "m1n/2", "dummy", "rc", "rct",
                "mkn", "mcn"]),
    dict(kind="nmos", height=30.4, tie_below=True,
         items=["rsp", "rlp", "rdummy"] + ARRAY_P + ["su", "s0", "s1", "s2", "s3"]
         + ARRAY_N + ["rdummy", "rln", "rsn"]),
    dict(kind="pmos", height=20, bar="below", well=("first", "last"),
         items=["map", ["dummy"] + MIRROR_P + ["dummy"], "mcr", "mq", "mcb", "mct",
                ["dummy"] + MIRROR_N + ["dummy"], "man"]),
]

SPACE = 1.2
SEGMENT_GAP = 1.0
STRAP = 0.29
TRACK = 0.5
TRACK_PITCH = 0.8
COLUMN = 0.5
COLUMN_PITCH = 1.0
POWER_COLUMN = 2.0
TIE_GAP = 0.6
ROW_GAP = 0.5


def value(text):
    return float(text.rstrip("u"))


def read_schematic(path):
    """Sizes and nets of every device, keyed by its name without the x."""
    devices = {}
    for line in open(path):
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        params = dict(field.split("=") for field in fields if "=" in field)
        name = fields[0][1:]
        if fields[4] == "rppd":
            devices[name] = dict(kind="rppd", nets=fields[1:3],
                                 w=value(params["w"]), l=value(params["l"]))
        else:
            drain, gate, source = fields[1:4]
            devices[name] = dict(kind=fields[5].split("_")[-1], nets=(drain, gate, source),
                                 w=value(params["w"]), l=value(params["l"]), ng=int(params.get("ng", 1)))
    return devices


class Landing:
    """A vertical piece of metal that a track of its net may cross: a Metal1
    strip, which takes a via stack there, or a Metal2 strap, which takes a Via2."""

    def __init__(self, net, x0, x1, y0, y1, layer):
        self.net, self.x0, self.x1, self.y0, self.y1, self.layer = net, x0, x1, y0, y1, layer


def mos_units(devices, row, entry):
    """Expand an entry into its units: (kind, finger, l, ng, drain, gate, source)."""
    kind = row["kind"]
    supply = "vdd" if kind == "pmos" else "vss"
    if isinstance(entry, list):
        real = [devices[name] for name in entry if name != "dummy"]
        finger = real[0]["w"] / real[0]["ng"]
        l = real[0]["l"]
        units = []
        for name in entry:
            if name == "dummy":
                units.append((kind, finger, l, 1, supply, supply, supply))
            else:
                drain, gate, source = devices[name]["nets"]
                units.append((kind, finger, l, 2, drain, gate, source))
        return units
    if entry == "dummy":
        return [(kind, row["height"], row["dummy_l"], 1, supply, supply, supply)]
    name, _, parts = entry.partition("/")
    device = devices[name]
    ng = device["ng"] // int(parts or 1)
    drain, gate, source = device["nets"]
    return [(device["kind"], device["w"] / device["ng"], device["l"], ng, drain, gate, source)]


def draw_mos(drawing, units, x, y, height, bar):
    """Abut the units from x, join their gates with one poly bar and return the
    landings and the x extent."""
    kind, finger, l = units[0][0], units[0][1], units[0][2]
    pitch = l + 0.38
    strips = []
    gates = []
    cursor = x
    for _, _, _, ng, drain, gate, source in units:
        gates.extend([gate] * ng)
        drawing.pcell(kind, {"w": um(finger * ng), "l": um(l), "ng": ng}, cursor, y)
        for k in range(ng + 1):
            net = source if k % 2 == 0 else drain
            if k == 0 and strips:
                if strips[-1] != net:
                    raise ValueError(f"abutted strips disagree: {strips[-1]} against {net}")
                continue
            strips.append(net)
        cursor += ng * pitch
    supply = "vdd" if kind == "pmos" else "vss"
    driven = [k for k, net in enumerate(gates) if net != supply] or list(range(len(gates)))
    gate = gates[driven[0]]
    full = abs(finger - height) < 0.01
    landings = []

    for k, net in enumerate(strips):
        centre = x + 0.15 + k * pitch
        x0, x1 = centre - STRAP / 2, centre + STRAP / 2
        if full:
            landings.append(Landing(net, x0, x1, y, y + finger, "metal1"))
        else:
            drawing.stack("metal1", "metal2", x0, y + finger - 0.5, x1, y + finger)
            drawing.box("metal2", x0, y + finger - 0.5, x1, y + height)
            landings.append(Landing(net, x0, x1, y + finger - 0.5, y + height, "metal2"))

    # gate bar, contacted over every finger but the end dummies
    fingers = len(strips) - 1
    centres = [x + 0.34 + k * pitch + l / 2 for k in range(fingers)]
    first = min(centres[driven[0]] - l / 2, centres[driven[0]] - 0.15)
    last = max(centres[driven[-1]] + l / 2, centres[driven[-1]] + 0.15)
    above = (y + finger + 0.18, y + finger + 0.54, y + finger + 0.215, y + finger + 0.505)
    below = (y - 0.54, y - 0.18, y - 0.505, y - 0.215)
    bar0, bar1, metal0, metal1 = below if bar == "below" else above
    drawing.box("gatpoly", first, bar0, last, bar1)
    for k in driven:
        drawing.box("cont", centres[k] - 0.08, (bar0 + bar1) / 2 - 0.08, centres[k] + 0.08, (bar0 + bar1) / 2 + 0.08)
    strap = x + 0.15 - 0.69
    drawing.box("metal1", strap - STRAP / 2, metal0, centres[driven[-1]] + 0.13, metal1)
    drawing.cuts("via1", strap - STRAP / 2, metal0, strap + STRAP / 2, metal1)
    low, high = min(metal0, y), max(metal1, y + height)
    drawing.box("metal2", strap - STRAP / 2, low, strap + STRAP / 2, high)
    landings.append(Landing(gate, strap - STRAP / 2, strap + STRAP / 2, y, y + height, "metal2"))

    # An end dummy's gate is tied to its own strips on the far side, so the
    # dummy has every terminal on the supply and LVS drops it.
    tie0, tie1, tiemetal0, tiemetal1 = above if bar == "below" else below
    for k in range(fingers):
        if k in driven:
            continue
        drawing.box("gatpoly", centres[k] - l / 2, tie0, centres[k] + l / 2, tie1)
        middle = (tie0 + tie1) / 2
        drawing.box("cont", centres[k] - 0.08, middle - 0.08, centres[k] + 0.08, middle + 0.08)
        left, right = x + 0.07 + k * pitch, x + 0.23 + (k + 1) * pitch
        drawing.box("metal1", left, tiemetal0, right, tiemetal1)
        edge = y + finger if bar == "below" else y
        for strip in (left, right - 0.16):
            drawing.box("metal1", strip, min(edge, tiemetal0), strip + 0.16, max(edge, tiemetal1))

    right = x + fingers * pitch + 0.3
    if kind == "pmos":
        right += 0.31
    return landings, (strap - STRAP / 2, right)


def draw_resistor(drawing, device, segments, x, y, height):
    """Series segments joined on Metal1, with a Metal2 strap from each end
    over the whole row: the first over its segment, the last over its own
    segment or, for a single segment, in the gap to its right."""
    width = device["w"]
    length = snap(device["l"] / segments)
    lefts = [x + k * (width + SEGMENT_GAP) for k in range(segments)]
    foot = (y - 0.43, y - 0.13)
    head = (y + length + 0.13, y + length + 0.43)
    for k, origin in enumerate(lefts):
        drawing.pcell("rppd", {"w": um(width), "l": um(length), "b": 0}, origin, y)
        if k + 1 < segments:
            joint = head if k % 2 == 0 else foot
            drawing.box("metal1", origin + 0.02, joint[0], lefts[k + 1] + width - 0.02, joint[1])

    reach = (y - 0.43, y + max(height, length + 0.43))
    last_end = head if segments % 2 else foot
    landings = []
    right = lefts[-1] + width + 0.2
    ends = ((device["nets"][0], lefts[0], foot), (device["nets"][1], lefts[-1], last_end))
    for index, (net, origin, (y0, y1)) in enumerate(ends):
        centre = origin + width / 2
        if index == 1 and segments == 1:
            centre = origin + width + SEGMENT_GAP / 2
            drawing.box("metal1", origin + 0.02, y0, centre + STRAP / 2, y1)
            right = centre + STRAP / 2
        drawing.cuts("via1", centre - STRAP / 2, y0 + 0.05, centre + STRAP / 2, y1 - 0.05)
        drawing.box("metal2", centre - STRAP / 2, reach[0], centre + STRAP / 2, reach[1])
        landings.append(Landing(net, centre - STRAP / 2, centre + STRAP / 2, y, y + height, "metal2"))
    return landings, (x - 0.2, right)


def item_width(devices, row, entry):
    """Width of an entry, from a trial drawing."""
    trial = Drawing("trial")
    _, (x0, x1) = draw_item(trial, devices, row, entry, 0.0, 0.0)
    return x1 - x0, -x0


def draw_item(drawing, devices, row, entry, x, y):
    height = row["height"]
    if entry == "rdummy":
        unit = devices["r11"]
        return draw_resistor(drawing, dict(unit, nets=("vss", "vss")), 1, x, y, height)
    name = entry.partition("/")[0] if isinstance(entry, str) else None
    if name in devices and devices[name]["kind"] == "rppd":
        return draw_resistor(drawing, devices[name], SEGMENTS.get(name, 1), x, y, height)
    units = mos_units(devices, row, entry)
    return draw_mos(drawing, units, x, y, height, row.get("bar", "above"))


def place_rows(drawing, devices):
    """Stack the rows with their ties and return each row's placement."""
    widths = []
    for row in ROWS:
        widths.append([item_width(devices, row, entry) for entry in row["items"]])

    placed = []
    y = 0.0
    for row, sizes in zip(ROWS, widths):
        resistors = any(isinstance(entry, str) and entry.partition("/")[0] in devices
                        and devices[entry.partition("/")[0]]["kind"] == "rppd" for entry in row["items"])
        margin = 0.61 if resistors else 0.54
        total = sum(width for width, _ in sizes) + SPACE * (len(sizes) - 1)
        x = -total / 2
        if row.get("tie_below"):
            tie = y + TIE_GAP
            y = tie + 0.78 + TIE_GAP + margin
        else:
            tie = None
            y += ROW_GAP + margin
        if "first" in row.get("well", ()):
            y += 2.6
        y = snap(y)
        landings = []
        for entry, (width, offset) in zip(row["items"], sizes):
            found, _ = draw_item(drawing, devices, row, entry, snap(x + offset), y)
            landings.extend(found)
            x += width + SPACE
        top = y + row["height"] + margin
        placed.append(dict(row=row, y=y, tie=tie, landings=landings, left=-total / 2, right=total / 2))
        y = top
        if "last" in row.get("well", ()):
            y += 1.9
    return placed


def plan_columns(placed, left, right):
    """A Metal4 column for every net in more than one row, and for every port."""
    rows_of = {}
    centres = {}
    for index, row in enumerate(placed):
        for landing in row["landings"]:
            rows_of.setdefault(landing.net, set()).add(index)
            centres.setdefault(landing.net, []).append((landing.x0 + landing.x1) / 2)
    columns = {}
    taken = []
    for net in sorted(rows_of, key=lambda net: -len(rows_of[net])):
        if net in ("vdd", "vss"):
            continue
        if len(rows_of[net]) < 2 and net not in PORTS:
            continue
        span = (min(rows_of[net]), max(rows_of[net]))
        ordered = sorted(centres[net])
        wanted = ordered[len(ordered) // 2]
        slots = sorted(range(int(left), int(right)), key=lambda slot: abs(slot - wanted))
        for slot in slots:
            if all(abs(slot - other) >= COLUMN_PITCH or span[1] < low or high < span[0]
                   for other, low, high in taken):
                break
        else:
            raise RuntimeError(f"no room for a column of {net}")
        taken.append((slot, span[0], span[1]))
        columns[net] = [(slot - COLUMN / 2, slot + COLUMN / 2)]
    return columns


def plan_tracks(row, columns, power):
    """Give each net of the row a track at a height every landing of it reaches."""
    nets = {}
    for landing in row["landings"]:
        nets.setdefault(landing.net, []).append(landing)
    base, height = row["y"], row["row"]["height"]
    slots = [snap(base + 0.3 + k * TRACK_PITCH) for k in range(int((height - 0.6 - TRACK) / TRACK_PITCH) + 1)]
    used = {slot: [] for slot in slots}
    tracks = []

    def span_of(net, landings):
        edges = [edge for landing in landings for edge in (landing.x0, landing.x1)]
        edges += [edge for column in columns.get(net, []) + power.get(net, []) for edge in column]
        return min(edges), max(edges)

    order = sorted(nets, key=lambda net: (-(span_of(net, nets[net])[1] - span_of(net, nets[net])[0])))
    for net in order:
        landings = nets[net]
        low = max(landing.y0 for landing in landings) + 0.25
        high = min(landing.y1 for landing in landings) - 0.25 - TRACK
        x0, x1 = span_of(net, landings)
        for slot in slots:
            if low <= slot <= high and all(x1 + 0.4 < a or b + 0.4 < x0 for a, b in used[slot]):
                used[slot].append((x0, x1))
                tracks.append((net, slot, x0, x1, landings))
                break
        else:
            raise RuntimeError(f"no room for a track of {net} in the row at y = {base}")
    return tracks


def main():
    if load_library() is None:
        sys.exit("no SG13_dev library: is PDK_ROOT set to the kit?")
    devices = read_schematic(SCHEMATIC)
    drawing = Drawing("vga_stage")
    placed = place_rows(drawing, devices)

    left = min(row["left"] for row in placed)
    right = max(row["right"] for row in placed)

    # Supply columns run over the outer devices, since nothing else in the
    # rows uses Metal4.
    inner = POWER_COLUMN + 0.6
    power = {
        "vss": [(left, left + POWER_COLUMN), (right - POWER_COLUMN, right)],
        "vdd": [(left + inner, left + inner + POWER_COLUMN), (right - inner - POWER_COLUMN, right - inner)],
    }
    columns = plan_columns(placed, left + 2 * inner, right - 2 * inner)

    # tracks and their vias
    heights = {}
    for row in placed:
        for net, y, x0, x1, landings in plan_tracks(row, columns, power):
            drawing.box("metal3", x0, y, x1, y + TRACK)
            for landing in landings:
                if landing.layer == "metal1":
                    drawing.stack("metal1", "metal3", landing.x0, y, landing.x1, y + TRACK)
                else:
                    drawing.cuts("via2", landing.x0 + 0.05, y + 0.05, landing.x1 - 0.05, y + TRACK - 0.05)
            for c0, c1 in columns.get(net, []) + power.get(net, []):
                drawing.cuts("via3", c0 + 0.05, y + 0.05, c1 - 0.05, y + TRACK - 0.05)
            heights.setdefault(net, []).append(y)

    # substrate ties under the rows that ask for them, and the well ties
    for row in placed:
        if row["tie"] is not None:
            x0, x1 = power["vss"][0][0], power["vss"][1][1]
            drawing.pcell("ptap1", {"w": um(x1 - x0), "l": "0.78u"}, x0, row["tie"])
            for c0, c1 in power["vss"]:
                drawing.stack("metal1", "metal4", c0, row["tie"] + 0.14, c1, row["tie"] + 0.64)
            heights.setdefault("vss", []).append(row["tie"])

    # one n-well over the PMOS rows, tied above and below
    wells = [row for row in placed if row["row"]["kind"] == "pmos"]
    x0 = min([power["vdd"][0][0]] + [row["left"] for row in wells]) - 0.5
    x1 = max([power["vdd"][1][1]] + [row["right"] for row in wells]) + 0.5
    well_low = wells[0]["y"] - 2.6
    well_high = wells[-1]["y"] + wells[-1]["row"]["height"] + 0.9
    for tie in (well_low, well_high):
        drawing.pcell("ntap1", {"w": um(x1 - x0), "l": "1u"}, x0, tie)
        for c0, c1 in power["vdd"]:
            drawing.stack("metal1", "metal4", c0, tie + 0.03, c1, tie + 0.97)
        heights.setdefault("vdd", []).append(tie)
    drawing.box("nwell", x0 - 0.5, well_low - 0.5, x1 + 0.5, well_high + 1.5)

    # columns and pins
    for net, spans in list(columns.items()) + list(power.items()):
        y0, y1 = min(heights[net]) - 0.3, max(heights[net]) + TRACK + 0.3
        if y1 - y0 < 2.0:
            y1 = y0 + 2.0
        for column in spans:
            drawing.box("metal4", column[0], y0, column[1], y1)
        if net in PORTS:
            drawing.pin(net, spans[0][0], y1 - 1.0, spans[0][1], y1)

    missing = [net for net in PORTS if net not in columns and net not in power]
    if missing:
        sys.exit(f"ports with no column: {missing}")
    drawing.write(OUTPUT)


if __name__ == "__main__":
    main()
