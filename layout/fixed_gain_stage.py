# Layout of the fixed-gain TC-TI stage, drawn from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, load_library, snap, um  # noqa: E402

# Device sizes in um
# MOS: (w, l, fingers); rppd: (w, l, segments); cmim: (w, l)
SIZES = {
    "mb": (8, 2, 1),
    "m1p": (240, 0.5, 24),
    "m1n": (240, 0.5, 24),
    "mtp": (288, 2, 36),
    "mtn": (288, 2, 36),
    "mfp": (160, 2, 20),
    "mfn": (160, 2, 20),
    "mkp": (32, 0.4, 4),
    "mkn": (32, 0.4, 4),
    "m2p": (168, 0.3, 14),
    "m3p": (168, 0.3, 14),
    "m2n": (168, 0.3, 14),
    "m3n": (168, 0.3, 14),
    "mcp": (16, 2, 4),
    "mcn": (16, 2, 4),
    "mct": (16, 1, 1),
    "mcd": (2, 2, 1),
    "mr": (4.8, 0.3, 1),
    "ms": (8, 2, 1),
    "mq": (4.8, 0.3, 1),
    "mkd": (8, 2, 1),
    "mcb": (4.8, 0.3, 1),
    "rb": (0.5, 12, 1),
    "rf": (0.5, 100, 4),
    "rtp": (4, 2.5, 1),
    "rtn": (4, 2.5, 1),
    "rs": (4, 12.5, 2),
    "rdp": (4.8, 2, 1),
    "rop": (4.8, 2, 1),
    "rdn": (4.8, 2, 1),
    "ron": (4.8, 2, 1),
    "rlp": (1, 41, 1),
    "rln": (1, 41, 1),
    "rsp": (0.5, 205, 5),
    "rsn": (0.5, 205, 5),
    "rfp": (2, 2.2, 1),
    "rfn": (2, 2.2, 1),
    "rrr": (0.5, 8, 1),
    "rgr": (0.5, 22.8, 2),
    "rs2": (0.5, 12, 1),
    "rrq": (0.5, 8, 1),
    "rk": (0.5, 38, 2),
    "rkd": (0.5, 12, 1),
    "rrc": (0.5, 8, 1),
    "rct": (0.5, 9.5, 1),
    "cs": (52, 52),
}

# Connections as in the schematic: MOS (drain, gate, source), resistor (a, b),
# capacitor (top plate, bottom plate)
NETS = {
    "mb": ("ib", "vbn", "bs"),
    "m1p": ("dp", "inp", "sp"),
    "m1n": ("dn", "inn", "sn"),
    "mtp": ("sp", "vbn", "tsp"),
    "mtn": ("sn", "vbn", "tsn"),
    "mfp": ("fp", "vbn", "fsp"),
    "mfn": ("fn", "vbn", "fsn"),
    "mkp": ("outp", "kg", "fp"),
    "mkn": ("outn", "kg", "fn"),
    "m2p": ("dp", "dp", "ap"),
    "m3p": ("outp", "dp", "bp"),
    "m2n": ("dn", "dn", "an"),
    "m3n": ("outn", "dn", "bn"),
    "mcp": ("outp", "cd", "vss"),
    "mcn": ("outn", "cd", "vss"),
    "mct": ("cd", "cmctrl", "ct"),
    "mcd": ("cd", "cd", "vss"),
    "mr": ("cmref", "gr", "ar"),
    "ms": ("gr", "vbn", "rs"),
    "mq": ("kg", "gr", "aq"),
    "mkd": ("kd", "kd", "ks"),
    "mcb": ("cmbias", "gr", "ac"),
    "rb": ("bs", "vss"),
    "rf": ("ib", "vbn"),
    "rtp": ("tsp", "vss"),
    "rtn": ("tsn", "vss"),
    "rs": ("sp", "sn"),
    "rdp": ("vdd", "ap"),
    "rop": ("vdd", "bp"),
    "rdn": ("vdd", "an"),
    "ron": ("vdd", "bn"),
    "rlp": ("outp", "vss"),
    "rln": ("outn", "vss"),
    "rsp": ("outp", "cmsense"),
    "rsn": ("outn", "cmsense"),
    "rfp": ("fsp", "vss"),
    "rfn": ("fsn", "vss"),
    "rrr": ("vdd", "ar"),
    "rgr": ("cmref", "gr"),
    "rs2": ("rs", "vss"),
    "rrq": ("vdd", "aq"),
    "rk": ("kg", "kd"),
    "rkd": ("ks", "vss"),
    "rrc": ("vdd", "ac"),
    "rct": ("vdd", "ct"),
    "cs": ("sp", "sn"),
}

PORTS = ["inp", "inn", "outp", "outn", "cmsense", "cmref", "cmctrl",
         "cmbias", "ib", "vdd", "vss"]

# Rows from bottom to top. An entry is a device name, "name/k" for one of
# k equal parts of its fingers or segments, or "dummy". A capacitor is
# centred in its row. A resistor's first net is at its bottom end, and
# "name^" swaps its ends. MOS drains and gates face up and sources down,
# except in the PMOS row, whose sources face the resistors above. Where a
# row is shared_below, its straps come down on Metal4 over the lower row's
# Metal2 straps, so the two rows share one track per net.
ROWS = [
    dict(kind="rppd", dummy=(0.5, 12),
         devices=["dummy", "rfp^", "rtp^", "rb^", "rs2^", "rkd^", "rtn^", "rfn^", "dummy"]),
    dict(kind="nmos", dummy=(8, 2), shared_below=True,
         devices=["dummy", "mfp", "mb", "ms", "mcd", "mkd", "mfn", "dummy"]),
    dict(kind="nmos", dummy=(8, 2),
         devices=["dummy", "mtp/2", "mtn/2", "mtn/2", "mtp/2", "dummy"]),
    dict(kind="nmos", dummy=(10, 0.5),
         devices=["dummy", "m1n/4", "m1p/4", "m1p/4", "m1n/4", "dummy"]),
    dict(kind="nmos", dummy=(10, 0.5),
         devices=["mcp", "mkp", "dummy", "m1p/4", "m1n/4", "m1n/4", "m1p/4", "dummy", "mkn", "mcn"]),
    dict(kind="rppd", dummy=(0.5, 41),
         devices=["dummy", "rf", "rs", "rsp", "rlp", "cs", "rln", "rsn", "rgr", "rk", "dummy"]),
    dict(kind="pmos", dummy=(12, 0.3), gate_below=True,
         devices=["dummy"] + ["m3p/7", "m2p/7"] * 7 + ["dummy", "mr", "mq", "mct", "mcb", "dummy"]
         + ["m2n/7", "m3n/7"] * 7 + ["dummy"]),
    dict(kind="rppd", dummy=(0.5, 8), shared_below=True,
         devices=["dummy", "rdp^", "rop^", "rrr^", "rrq^", "rct^", "rrc^", "ron^", "rdn^", "dummy"]),
]

# Bands are numbered from the one below the first row; these hold substrate ties
TIE_BANDS = {0, 1, 2, 3, 4, 5}

# Nets routed on their own Metal4 column over the devices, mirrored about
# the centre, rather than in the channel on the left. These carry branch
# current, so their columns are wide enough for two cuts at each track.
LOCAL_COLUMNS = {"inp": -2, "inn": 2, "sp": -6, "sn": 6, "fp": -21, "fn": 21,
                 "dp": -28.5, "dn": 28.5, "outp": -32.5, "outn": 32.5}

WIDE_NETS = {"vdd", "vss"}

# Nets of the two halves, whose tracks may share a slot
MIRRORED = {"outp": "outn", "dp": "dn", "sp": "sn", "fp": "fn", "ap": "an", "bp": "bn",
            "tsp": "tsn", "fsp": "fsn", "inp": "inn"}
MIRRORED.update({n: p for p, n in MIRRORED.items()})

DEVICE_GAP = 1.2
RESISTOR_GAP = 1.0
BAND_MARGIN = 0.8
STRAP = 0.29
STUB = 1.0
TRACK = 0.5
WIDE_TRACK = 1.0
COLUMN = 0.6
LOCAL_COLUMN = 1.0
WIDE_COLUMN = 2.0

class Terminal:
    """Where a strap leaves a device: its x span, the y it starts from, its net."""

    def __init__(self, x0, x1, y, net, side, layer):
        self.x0, self.x1, self.y, self.net, self.side = x0, x1, y, net, side
        self.layer = layer
        self.pad = None
        self.strap = layer


class Row:
    def __init__(self, spec):
        self.spec = spec
        self.kind = spec["kind"]
        self.terminals = []
        self.extent = None
        self.ties = []


def mos_terminals(drawing, cell, x, y, nets, gate_below, kind):
    """Strap every drain and source strip and join the gates with a poly bar."""
    drain, gate, source = nets
    strips = [s for s in drawing.shapes_of(cell, "metal1") if abs(s[1]) < 0.001]
    centres = sorted({round((s[0] + s[2]) / 2, 3) for s in strips})
    polys = sorted({(s[0], s[2]) for s in drawing.shapes_of(cell, "gatpoly")})
    finger = max(s[3] for s in strips)
    terminals = []
    for i, cx in enumerate(centres):
        is_source = i % 2 == 0
        net = source if is_source else drain
        up = not is_source if kind == "nmos" else is_source
        x0, x1 = x + cx - STRAP / 2, x + cx + STRAP / 2

        # Widen the strip and add Metal2 only at the end the strap leaves
        # from. Full-length straps coupled drain to source, and the wide
        # Metal1 coupled drain to gate.
        stub = min(finger, STUB)
        end0, end1 = (y + finger - stub, y + finger) if up else (y, y + stub)
        drawing.box("metal1", x0, end0, x1, end1)
        drawing.box("metal2", x0, end0, x1, end1)
        drawing.cuts("via1", x0, end0 + 0.05, x1, end1 - 0.05)
        terminals.append(Terminal(x0, x1, y + finger if up else y, net,
                                  "up" if up else "down", "metal2"))

    # gate bar
    if gate_below:
        bar0, bar1, metal0, metal1 = -0.54, -0.18, -0.505, -0.215
    else:
        bar0, bar1, metal0, metal1 = finger + 0.18, finger + 0.54, finger + 0.215, finger + 0.505
    drawing.box("gatpoly", x + polys[0][0], y + bar0, x + polys[-1][1], y + bar1)
    middle = y + (bar0 + bar1) / 2
    for p0, p1 in polys:
        cx = x + (p0 + p1) / 2
        drawing.box("cont", cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
    strap = x + centres[0] - 0.69
    drawing.box("metal1", strap - STRAP / 2, y + metal0,
                x + (polys[-1][0] + polys[-1][1]) / 2 + 0.13, y + metal1)
    drawing.cuts("via1", strap - STRAP / 2, y + metal0, strap + STRAP / 2, y + metal1)
    drawing.box("metal2", strap - STRAP / 2, y + metal0, strap + STRAP / 2, y + metal1)
    terminals.append(Terminal(strap - STRAP / 2, strap + STRAP / 2,
                              y + (metal0 if gate_below else metal1), gate,
                              "down" if gate_below else "up", "metal2"))
    extent = (strap - STRAP / 2, y + min(bar0, -0.18),
              x + centres[-1] + 0.3, y + max(finger + 0.18, bar1))
    return terminals, extent


def resistor_terminals(drawing, w, l, segments, nets, x, y):
    """Draw a resistor as series segments joined on Metal1."""
    pitch = w + RESISTOR_GAP
    length = snap(l / segments)
    pads = []
    for i in range(segments):
        drawing.pcell("rppd", {"w": um(w), "l": um(length), "b": 0}, x + i * pitch, y)
        pads.append((x + i * pitch + 0.02, x + i * pitch + w - 0.02))
    bottom = (y - 0.43, y - 0.13)
    top = (y + length + 0.13, y + length + 0.43)
    for i in range(segments - 1):
        y0, y1 = top if i % 2 == 0 else bottom
        drawing.box("metal1", pads[i][0], y0, pads[i + 1][1], y1)

    ends = [(pads[0], False, nets[0]), (pads[-1], segments % 2 == 1, nets[1])]
    terminals = []
    for (x0, x1), at_top, net in ends:
        y0, y1 = top if at_top else bottom
        middle = (x0 + x1) / 2
        x0, x1 = min(x0, middle - STRAP / 2), max(x1, middle + STRAP / 2)
        drawing.box("metal1", x0, y0, x1, y1)
        terminal = Terminal(x0, x1, y1 if at_top else y0, net, "up" if at_top else "down", "metal1")
        terminal.pad = (y0, y1)
        terminals.append(terminal)
    extent = (x - 0.2, y - 0.61, x + (segments - 1) * pitch + w + 0.2, y + length + 0.61)
    return terminals, extent


def capacitor_terminals(drawing, w, l, nets, x, y):
    """Bring both plates of the MIM down to Metal4 below it."""
    top_net, bottom_net = nets
    drawing.mim(w, l, x, y, x + 4, x + w - 8)
    terminals = [Terminal(x + 4, x + 8, y - 4.4, bottom_net, "down", "metal4"),
                 Terminal(x + w - 8, x + w - 4, y - 5.2, top_net, "down", "metal4")]
    return terminals, (x - 0.6, y - 5.2, x + w + 0.6, y + l + 0.6)


def parse(entry):
    swapped = entry.endswith("^")
    name, _, parts = entry.rstrip("^").partition("/")
    return name, int(parts or 1), swapped


def part_size(name, parts):
    w, l, count = SIZES[name]
    if count % parts:
        raise ValueError(f"{name}: {count} fingers or segments do not split into {parts}")
    return w / parts, l, count // parts


def place_row(drawing, row, y, centre):
    """Place a row's devices left to right about centre, their origins at y."""
    spec = row.spec
    kind = row.kind
    dummy_net = "vdd" if kind == "pmos" else "vss"

    def footprint(name, parts):
        if len(SIZES.get(name, ())) == 2:
            return SIZES[name][0] + 1.2
        if kind == "rppd":
            w, l, count = (spec["dummy"][0], 0, 1) if name == "dummy" else part_size(name, parts)
            return count * w + (count - 1) * RESISTOR_GAP + 0.4
        w, l, count = (spec["dummy"][0], spec["dummy"][1], 1) if name == "dummy" else part_size(name, parts)
        return 0.9 + count * (l + 0.38) + 0.3

    gap = DEVICE_GAP if kind != "rppd" else 1.5 * RESISTOR_GAP
    entries = [parse(entry) for entry in spec["devices"]]
    widths = [footprint(name, parts) for name, parts, _ in entries]
    capacitors = [i for i, (name, _, _) in enumerate(entries) if len(SIZES.get(name, ())) == 2]
    if capacitors:
        first = capacitors[0]
        x = centre - widths[first] / 2 - sum(widths[:first]) - gap * first
    else:
        x = centre - (sum(widths) + gap * (len(entries) - 1)) / 2
    x = snap(x)
    extents = []
    for name, parts, swapped in entries:
        if len(SIZES.get(name, ())) == 2:
            w, l = SIZES[name]
            terminals, extent = capacitor_terminals(drawing, w, l, NETS[name], x + 0.6, y + 5.2)
        elif kind in ("nmos", "pmos"):
            if name == "dummy":
                finger, l = spec["dummy"]
                params = {"w": um(finger), "l": um(l), "ng": 1}
                nets = (dummy_net,) * 3
            else:
                w, l, count = part_size(name, parts)
                params = {"w": um(w), "l": um(l), "ng": count}
                nets = NETS[name]
            cell = drawing.pcell(kind, params, x + 0.9, y)
            terminals, extent = mos_terminals(drawing, cell, x + 0.9, y, nets,
                                              spec.get("gate_below", False), kind)
        else:
            if name == "dummy":
                w, l = spec["dummy"]
                count = 1
                nets = (dummy_net, dummy_net)
            else:
                w, l, count = SIZES[name]
                nets = NETS[name][::-1] if swapped else NETS[name]
            terminals, extent = resistor_terminals(drawing, w, l, count, nets, x + 0.2, y)
        row.terminals.extend(terminals)
        extents.append(extent)
        x = snap(extent[2] + gap)

    left = min(e[0] for e in extents)
    right = max(e[2] for e in extents)
    bottom = min(e[1] for e in extents)
    top = max(e[3] for e in extents)

    # n-well ties above and below the PMOS devices, one well around all
    if kind == "pmos":
        low = y - 2.2
        high = top + 1.0
        for tie_y in (low, high):
            drawing.pcell("ntap1", {"w": um(right - left), "l": "1u"}, left, tie_y)
            row.ties.append(("vdd", left, tie_y + 0.25, tie_y + 0.75))
        drawing.box("nwell", left - 0.6, low - 0.6, right + 0.6, high + 1.6)
        bottom, top = low - 0.6, high + 1.6
    row.extent = (left, bottom, right, top)


def draw_strap(drawing, terminal, track_y, width):
    """Run a vertical strap from a device terminal to its track."""
    x0, x1 = terminal.x0, terminal.x1
    layer = terminal.layer
    net = terminal.net
    if terminal.side == "up":
        y0, y1 = terminal.y, track_y + width / 2
    else:
        y0, y1 = track_y - width / 2, terminal.y
    if layer == "metal1":
        # resistor end: the strap covers the contact pad
        pad0, pad1 = terminal.pad
        y0, y1 = min(y0, pad0), max(y1, pad1)
        drawing.cuts("via1", x0 + 0.05, pad0 + 0.05, x1 - 0.05, pad1 - 0.05)
        layer = "metal2"
        if terminal.strap == "metal4":
            drawing.box("metal2", x0, pad0 - 0.1, x1, pad1 + 0.1)
            drawing.cuts("via2", x0 + 0.05, pad0 + 0.05, x1 - 0.05, pad1 - 0.05)
            drawing.box("metal3", x0, pad0 - 0.1, x1, pad1 + 0.1)
            drawing.cuts("via3", x0 + 0.05, pad0 + 0.05, x1 - 0.05, pad1 - 0.05)
            layer = "metal4"
    elif layer == "metal2" and terminal.strap == "metal4":
        # step up to Metal4 at the strip's end
        if terminal.side == "up":
            end0, end1 = terminal.y - 0.6, terminal.y
        else:
            end0, end1 = terminal.y, terminal.y + 0.6
        drawing.cuts("via2", x0 + 0.05, end0 + 0.05, x1 - 0.05, end1 - 0.05)
        drawing.box("metal3", x0, end0, x1, end1)
        drawing.cuts("via3", x0 + 0.05, end0 + 0.05, x1 - 0.05, end1 - 0.05)
        y0, y1 = min(y0, end0), max(y1, end1)
        layer = "metal4"
    drawing.box(layer, x0, y0, x1, y1)
    via = "via2" if layer == "metal2" else "via3"
    drawing.cuts(via, x0 + 0.05, track_y - width / 2 + 0.05, x1 - 0.05, track_y + width / 2 - 0.05)


def build(drawing, offsets, centres):
    """Place every row at its offset and centre, and return the rows."""
    rows = []
    for spec, y, centre in zip(ROWS, offsets, centres):
        row = Row(spec)
        place_row(drawing, row, y, centre)
        rows.append(row)
    return rows


def plan_bands(rows):
    """List each band's tracks, bottom to top, with the terminals on each."""
    bands = []
    for index in range(len(rows) + 1):
        lower = rows[index - 1] if index > 0 else None
        upper = rows[index] if index < len(rows) else None
        shared = upper is not None and upper.spec.get("shared_below", False)
        sites = []
        if lower:
            for terminal in lower.terminals:
                if terminal.side == "up":
                    terminal.strap = "metal4" if terminal.layer == "metal4" else "metal2"
                    sites.append((terminal, "shared" if shared else "below"))
        if upper:
            for terminal in upper.terminals:
                if terminal.side == "down":
                    terminal.strap = "metal4" if shared or terminal.layer == "metal4" else "metal2"
                    sites.append((terminal, "shared" if shared else "above"))
        tracks = {}
        for terminal, group in sites:
            tracks.setdefault((terminal.net, group), []).append(terminal)
        bands.append(dict(tie=index in TIE_BANDS, tracks=list(tracks.items())))
    return bands


def plan_columns(bands, rows):
    """Give a Metal4 column to every net with more than one track, and to every port."""
    count = {}
    for band in bands:
        for (net, _), _ in band["tracks"]:
            count[net] = count.get(net, 0) + 1
    nets = [net for net in count if count[net] > 1 or net in PORTS]
    nets += [net for net in PORTS if net not in nets]
    channel = sorted((net for net in nets if net not in LOCAL_COLUMNS),
                     key=lambda net: (net not in WIDE_NETS, net != "vss", nets.index(net)))
    columns = {}
    x = min(row.extent[0] for row in rows) - 2.0
    for net in channel:
        width = WIDE_COLUMN if net in WIDE_NETS else COLUMN
        columns[net] = (x - width, x)
        x -= width + 0.6
    for net, offset in LOCAL_COLUMNS.items():
        if net in nets:
            columns[net] = (offset - LOCAL_COLUMN / 2, offset + LOCAL_COLUMN / 2)
    return columns


def track_span(net, terminals, columns):
    x0 = min(t.x0 for t in terminals)
    x1 = max(t.x1 for t in terminals)
    if net in columns:
        x0, x1 = min(x0, columns[net][0]), max(x1, columns[net][1])
    return x0, x1


def plan_slots(band, columns):
    """Stack a band's tracks; the two halves' nets share a slot where they do not overlap."""
    slots = []
    for (net, group), terminals in band["tracks"]:
        span = track_span(net, terminals, columns)
        partner = MIRRORED.get(net)
        for slot in slots:
            other = slot[0]
            if (len(slot) == 1 and other[0] == partner and other[1] == group
                    and (span[1] + 1.0 < other[3][0] or other[3][1] + 1.0 < span[0])):
                slot.append((net, group, terminals, span))
                break
        else:
            slots.append([(net, group, terminals, span)])
    return slots


def band_height(slots, tie):
    height = 2 * BAND_MARGIN
    if tie:
        height += 0.78 + 0.6
    for slot in slots:
        height += max(WIDE_TRACK if net in WIDE_NETS else TRACK for net, _, _, _ in slot) + 0.4
    return height


def main():
    if load_library() is None:
        sys.exit("the SG13_dev PCell library did not load")
    output = os.path.join("build", "layout", "fixed_gain_stage.gds")

    # The footprints in place_row are estimates, so a row of many devices
    # drifts off the centre line. A first pass measures the drift and the
    # rows are then placed to cancel it, except those centred on their MIM.
    trial = Drawing("fixed_gain_stage")
    rows = build(trial, [0.0] * len(ROWS), [0.0] * len(ROWS))
    centres = []
    for row in rows:
        has_capacitor = any(len(SIZES.get(parse(entry)[0], ())) == 2 for entry in row.spec["devices"])
        centres.append(0.0 if has_capacitor else snap(-(row.extent[0] + row.extent[2]) / 2))

    # second pass, for the row heights; x does not change after it
    trial = Drawing("fixed_gain_stage")
    rows = build(trial, [0.0] * len(ROWS), centres)
    bands = plan_bands(rows)
    columns = plan_columns(bands, rows)
    offsets = []
    cursor = 0.0
    for row, band in zip(rows, bands):
        cursor += band_height(plan_slots(band, columns), band["tie"])
        offsets.append(cursor - row.extent[1])
        cursor += row.extent[3] - row.extent[1]

    drawing = Drawing("fixed_gain_stage")
    rows = build(drawing, offsets, centres)
    bands = plan_bands(rows)

    # tracks, bottom to top
    cursor = 0.0
    tracks = []
    ties = []
    for index, band in enumerate(bands):
        if index > 0:
            cursor = rows[index - 1].extent[3]
        y = cursor + BAND_MARGIN
        if band["tie"]:
            ties.append((y, index))
            y += 0.78 + 0.6
        for slot in plan_slots(band, columns):
            width = max(WIDE_TRACK if net in WIDE_NETS else TRACK for net, _, _, _ in slot)
            track_y = y + width / 2
            for net, _, terminals, span in slot:
                for terminal in terminals:
                    draw_strap(drawing, terminal, track_y, width)
                tracks.append(dict(net=net, y=track_y, width=width, span=span))
            y += width + 0.4

    for track in tracks:
        net = track["net"]
        x0, x1 = track["span"]
        if net in columns:
            c0, c1 = columns[net]
            drawing.cuts("via3", c0 + 0.05, track["y"] - track["width"] / 2 + 0.05,
                         c1 - 0.05, track["y"] + track["width"] / 2 - 0.05)
        drawing.box("metal3", x0, track["y"] - track["width"] / 2, x1, track["y"] + track["width"] / 2)

    # substrate and well ties, joined to their columns on Metal1
    strips = []
    for y, index in ties:
        neighbours = [rows[i].extent for i in (index - 1, index) if 0 <= i < len(rows)]
        x0 = min(e[0] for e in neighbours)
        x1 = max(e[2] for e in neighbours)
        drawing.pcell("ptap1", {"w": um(x1 - x0), "l": "0.78u"}, x0, y)
        strips.append(("vss", x0, y + 0.14, y + 0.64))
    for row in rows:
        strips.extend(row.ties)
    for net, x0, y0, y1 in strips:
        c0, c1 = columns[net]
        drawing.box("metal1", c0, y0, x0 + 1.0, y1)
        drawing.cuts("via1", c0 + 0.05, y0 + 0.05, c1 - 0.05, y1 - 0.05)
        drawing.box("metal2", c0, y0, c1, y1)
        drawing.cuts("via2", c0 + 0.05, y0 + 0.05, c1 - 0.05, y1 - 0.05)
        drawing.box("metal3", c0, y0, c1, y1)
        drawing.cuts("via3", c0 + 0.05, y0 + 0.05, c1 - 0.05, y1 - 0.05)

    # columns and port labels
    for net, (c0, c1) in columns.items():
        ys = [t["y"] for t in tracks if t["net"] == net] + [s[2] for s in strips if s[0] == net]
        y0, y1 = min(ys) - 1.0, max(ys) + 1.0
        drawing.box("metal4", c0, y0, c1, y1)
        if net in PORTS:
            drawing.pin(net, c0, y1 - 1.0, c1, y1)

    drawing.write(output)


if __name__ == "__main__":
    main()
