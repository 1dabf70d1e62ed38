# Layout of the CMFB amplifier, drawn from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, load_library, snap, um  # noqa: E402

# One finger each: kind, w, l, then drain, gate, source
FINGERS = {
    "md": ("nmos", 4, 2, "ib", "ib", "vss"),
    "mt": ("nmos", 4, 2, "tail", "ib", "vss"),
    "mir": ("nmos", 4, 0.5, "dm", "ref", "tail"),
    "mis": ("nmos", 4, 0.5, "ctrl", "sense", "tail"),
    "mld": ("pmos", 3, 0.3, "dm", "dm", "vdd"),
    "mlo": ("pmos", 3, 0.3, "ctrl", "dm", "vdd"),
}

# Groups left to right, each with its own dummy size (w, l)
GROUPS = [
    ("nmos", (4, 2), ["dummy", "md", "mt", "md", "dummy"]),
    ("nmos", (4, 0.5), ["dummy", "mir", "mis", "mis", "mir", "dummy"]),
    ("pmos", (3, 0.3), ["dummy", "mld", "mlo", "mlo", "mld", "dummy"]),
]

# Metal3 tracks above the devices, numbered up from the gate bars, and below
# them. Two nets on one level never overlap in x.
ABOVE = {"dm": 0, "ib": 0, "ctrl": 1, "ref": 2, "sense": 3}
BELOW = {"tail": 0}

PORT_TRACKS = ["ctrl", "ref", "ib", "sense"]

# compensation, as in the schematic
RESISTOR = (1, 8)
CAPACITOR = (39, 39)

STRAP = 0.29
STUB = 1.0
TRACK = 0.5
TRACK_PITCH = 0.9
DEVICE_GAP = 0.8
GROUP_GAP = 2.5
COLUMN = 2.0
PLATE_GAP = 1.6

NMOS_TOP = 4.0
TAB_DEPTH = 5.2


class Terminal:
    def __init__(self, x0, x1, y, net, up):
        self.x0, self.x1, self.y, self.net, self.up = x0, x1, y, net, up


def finger(drawing, kind, w, l, nets, x, y, dummy):
    """Place one ng=1 device and bring its source, drain and gate to Metal2."""
    drain, gate, source = nets
    cell = drawing.pcell(kind, {"w": um(w), "l": um(l), "ng": 1}, x, y)
    strips = sorted(round((s[0] + s[2]) / 2, 3) for s in drawing.shapes_of(cell, "metal1"))
    poly0, _, poly1, _ = drawing.shapes_of(cell, "gatpoly")[0]
    terminals = []

    for centre, net in zip(strips, (source, drain)):
        up = net not in BELOW and net not in ("vss", "vdd")
        x0, x1 = x + centre - STRAP / 2, x + centre + STRAP / 2
        end0, end1 = (y + w - STUB, y + w) if up else (y, y + STUB)
        drawing.box("metal1", x0, end0, x1, end1)
        drawing.box("metal2", x0, end0, x1, end1)
        drawing.cuts("via1", x0, end0 + 0.05, x1, end1 - 0.05)
        terminals.append(Terminal(x0, x1, y + w if up else y, net, up))

    # gate head above the active, contacted once
    drawing.box("gatpoly", x + poly0, y + w + 0.18, x + poly1, y + w + 0.54)
    middle = x + (poly0 + poly1) / 2
    drawing.box("cont", middle - 0.08, y + w + 0.28, middle + 0.08, y + w + 0.44)
    bar0, bar1 = y + w + 0.215, y + w + 0.505
    if dummy:
        # gate tied to the source strip, which goes to the rail
        drawing.box("metal1", x + strips[0] - 0.08, y + w - 0.1, x + strips[0] + 0.08, bar1)
        drawing.box("metal1", x + strips[0] - 0.08, bar0, middle + 0.13, bar1)
    else:
        strap = x + strips[0] - 0.69
        drawing.box("metal1", strap - STRAP / 2, bar0, middle + 0.13, bar1)
        drawing.box("metal2", strap - STRAP / 2, bar0, strap + STRAP / 2, bar1)
        drawing.cuts("via1", strap - STRAP / 2, bar0, strap + STRAP / 2, bar1)
        terminals.append(Terminal(strap - STRAP / 2, strap + STRAP / 2, bar1, gate, True))
    right = x + strips[-1] + 0.3
    return terminals, right


def place_groups(drawing, x):
    """Place the groups left to right from x; return terminals and each group's span."""
    terminals, spans = [], []
    for kind, dummy_size, entries in GROUPS:
        y = 0.0 if kind == "nmos" else NMOS_TOP - dummy_size[0]
        rail = "vss" if kind == "nmos" else "vdd"
        left = x
        for entry in entries:
            if entry == "dummy":
                (w, l), nets = dummy_size, (rail, rail, rail)
            else:
                _, w, l, *nets = FINGERS[entry]
            found, right = finger(drawing, kind, w, l, nets, x + 0.9, y, entry == "dummy")
            terminals += found
            x = snap(right + DEVICE_GAP)
        spans.append((left, x - DEVICE_GAP))
        x = snap(x - DEVICE_GAP + GROUP_GAP)
    return terminals, spans, x - GROUP_GAP


def strap(drawing, terminal, track_y):
    """Run a Metal2 strap from a terminal to its track and drop a via there.
    A rail strap lands on the tie's own Metal2, which has its vias."""
    if terminal.up:
        y0, y1 = terminal.y, track_y + TRACK / 2
    else:
        y0, y1 = track_y - TRACK / 2, terminal.y
    drawing.box("metal2", terminal.x0, y0, terminal.x1, y1)
    if terminal.net in ("vss", "vdd"):
        return
    drawing.cuts("via2", terminal.x0 + 0.05, track_y - TRACK / 2 + 0.05,
                 terminal.x1 - 0.05, track_y + TRACK / 2 - 0.05)


def main():
    if load_library() is None:
        sys.exit("the SG13_dev PCell library did not load")
    drawing = Drawing("cmfb_amp")

    # device row, with the vss column on the left
    vss_column = (0.0, COLUMN)
    terminals, spans, right = place_groups(drawing, COLUMN + 0.6)
    pmos_left, pmos_right = spans[2]

    # zero resistor, ctrl at its bottom end and cz at its top
    width, length = RESISTOR
    rx, ry = snap(right + GROUP_GAP), 0.5
    drawing.pcell("rppd", {"w": um(width), "l": um(length), "b": 0}, rx, ry)
    pads = {"ctrl": (ry - 0.43, ry - 0.13), "cz": (ry + length + 0.13, ry + length + 0.43)}
    ctrl_strap = (rx + 0.02, rx + 0.02 + STRAP)
    cz_strap = (rx + 0.98 - STRAP, rx + 0.98)
    for net, (x0, x1) in (("ctrl", ctrl_strap), ("cz", cz_strap)):
        pad0, pad1 = pads[net]
        drawing.box("metal2", x0, pad0, x1, pad1)
        drawing.cuts("via1", x0 + 0.05, pad0 + 0.05, x1 - 0.05, pad1 - 0.05)
    terminals.append(Terminal(ctrl_strap[0], ctrl_strap[1], pads["ctrl"][0], "ctrl", True))

    # tracks above and below
    gate_top = NMOS_TOP + 0.54
    above_y = {net: gate_top + 0.8 + TRACK / 2 + level * TRACK_PITCH for net, level in ABOVE.items()}
    below_y = {net: -0.8 - TRACK / 2 - level * TRACK_PITCH for net, level in BELOW.items()}
    tie_y = min(below_y.values()) - TRACK / 2 - 0.4
    tracks = {**above_y, **below_y}

    # substrate tie under the NMOS groups and n-well tie under the PMOS group;
    # each carries its rail on Metal1 to Metal3, and the straps land on it
    ptap_right = spans[1][1] + 0.5
    drawing.pcell("ptap1", {"w": um(ptap_right - vss_column[0]), "l": "0.78u"}, vss_column[0], tie_y - 0.78)
    ptap_metal = (tie_y - 0.69, tie_y - 0.09)
    drawing.stack("metal1", "metal3", vss_column[0] + 0.21, ptap_metal[0], ptap_right - 0.21, ptap_metal[1])
    ntap_left, ntap_right = pmos_left, pmos_right
    drawing.pcell("ntap1", {"w": um(ntap_right - ntap_left), "l": "1u"}, ntap_left, tie_y - 1.0)
    ntap_metal = (tie_y - 0.97, tie_y - 0.03)
    drawing.stack("metal1", "metal3", ntap_left + 0.21, ntap_metal[0], ntap_right - 0.21, ntap_metal[1])
    drawing.box("nwell", pmos_left - 0.6, tie_y - 1.4, pmos_right + 0.6, gate_top + 0.5)
    rails = {"vss": sum(ptap_metal) / 2, "vdd": sum(ntap_metal) / 2}

    # straps, then one Metal3 track per net over its terminals
    spans_of = {}
    for terminal in terminals:
        y = tracks.get(terminal.net, rails.get(terminal.net))
        strap(drawing, terminal, y)
        low, high = spans_of.get(terminal.net, (terminal.x0, terminal.x1))
        spans_of[terminal.net] = (min(low, terminal.x0), max(high, terminal.x1))
    for net, y in tracks.items():
        x0, x1 = spans_of[net]
        drawing.box("metal3", x0, y - TRACK / 2, x1, y + TRACK / 2)

    # ports on their tracks
    for net in PORT_TRACKS:
        x0, x1 = spans_of[net]
        middle = (x0 + x1) / 2
        y = tracks[net]
        drawing.box("metal4", middle - 0.5, y - TRACK / 2, middle + 0.5, y + TRACK / 2)
        drawing.cuts("via3", middle - 0.45, y - TRACK / 2 + 0.05, middle + 0.45, y + TRACK / 2 - 0.05)
        drawing.pin(net, middle - 0.5, y - TRACK / 2, middle + 0.5, y + TRACK / 2)

    # capacitors side by side above the row, their top plates joined on TopMetal1
    w, l = CAPACITOR
    cap_y = snap(max(above_y.values()) + TRACK / 2 + 1.1)
    low_x = vss_column[0] + 0.6
    top_tab = snap(rx + 0.5 - 2.0)
    high_x = snap(max(low_x + w + 1.2 + PLATE_GAP, top_tab - 30))
    outer = high_x + w + 0.6
    vdd_column = (outer - COLUMN, outer)
    if top_tab + 5.0 > outer - 4.0:
        sys.exit("the top plate tab runs into the vdd tab; the row is too wide for the capacitors")
    drawing.mim(w, l, low_x, cap_y, vss_column[0])
    drawing.mim(w, l, high_x, cap_y, outer - 4.0, top_tab)
    drawing.box("topmetal1", low_x + w, cap_y + 10, high_x, cap_y + l - 10)

    # cz from the resistor's top to the top plate tab
    cz0 = pads["cz"][0]
    drawing.stack("metal2", "metal4", rx - 0.3, cz0, rx + 0.98, cz0 + 0.7)
    drawing.box("metal4", top_tab, min(cz0, cap_y - TAB_DEPTH), top_tab + 4, max(cz0 + 0.7, cap_y - 2.0))

    # rail columns from the ties and tracks to the bottom plates
    rail_spans = {"vss": vss_column, "vdd": vdd_column}
    for net, (c0, c1) in rail_spans.items():
        y = rails[net]
        if net == "vdd":
            drawing.box("metal3", ntap_right - 0.21, ntap_metal[0], c1, ntap_metal[1])
        else:
            drawing.box("metal3", c0, ptap_metal[0], c1, ptap_metal[1])
        drawing.cuts("via3", c0 + 0.05, y - 0.25, c1 - 0.05, y + 0.25)
        drawing.box("metal4", c0, y - 0.5, c1, cap_y - 2.5)
        drawing.pin(net, c0, y - 0.5, c1, y + 0.5)

    drawing.write(os.path.join("build", "layout", "cmfb_amp.gds"))


if __name__ == "__main__":
    main()
