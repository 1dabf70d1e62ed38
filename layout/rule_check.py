#!/usr/bin/env python3
# Own check of the SG13G2 rules LU.b and the wide-metal spacings, beside the kit's DRC deck

import math
import sys

import klayout.db as db

# layer and datatype, as named in the kit's KLayout technology
LAYERS = {
    "Activ.drawing": (1, 0),
    "nSD.block": (7, 21),
    "pSD.drawing": (14, 0),
    "IND.drawing": (27, 0),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

# SG13G2 layout rules, 7.2 Latch-up Guidelines
LU_B_REACH = 20.0

# wide-line spacing: rule, layer, space, width above, run above (um)
# SG13G2 layout rules, 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2
WIDE_SPACING = [("M1.e", "Metal1.drawing", 0.22, 0.3, 1.0), ("M1.f", "Metal1.drawing", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_SPACING += [
        (f"M{number}.e", f"Metal{number}.drawing", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}.drawing", 0.6, 10.0, 10.0),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0))

# corners of the polygon that stands for the 20 um circle around a tie
CIRCLE_POINTS = 128


class CheckError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]

    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, layout):
    return value * layout.dbu


def place(box, layout):
    center = box.center()
    return f"({um(center.x, layout):.3f}, {um(center.y, layout):.3f})"


def circle(radius):
    # Corners on the axes keep the reach exact along x and y, and the chords cut at most
    # radius * (1 - cos(pi / CIRCLE_POINTS)), 6 nm at 20 um, off the reach elsewhere.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_distance(point, tie_edges):
    return min(edge.euclidian_distance(point) for edge in tie_edges)


def check_latchup(layout, top):
    activ = shapes(layout, top, "Activ.drawing")
    psd = shapes(layout, top, "pSD.drawing")
    wells = shapes(layout, top, "NWell.drawing") + shapes(layout, top, "PWell.block")

    # N+Activ in PWell and pSD-PWell ties, as the kit's deck derives them
    nplus = (activ - psd - shapes(layout, top, "nSD.block") - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if nplus.is_empty():
        return "LU.b violations = 0 (no N+ area outside a well)", 0
    if ties.is_empty():
        raise CheckError("LU.b cannot run: N+ areas outside a well but no substrate tie")

    radius = LU_B_REACH / layout.dbu
    uncovered = nplus - ties.minkowski_sum(circle(radius))
    if uncovered.is_empty():
        return "LU.b violations = 0", 0

    # The worst distance is taken at the corners of the uncovered pieces. Between two ties the
    # farthest point can lie inside a piece, where the figure reads low, while the count holds.
    tie_edges = list(ties.edges().each())
    worst, worst_point = -1.0, None
    for piece in uncovered.each():
        for point in piece.each_point_hull():
            distance = tie_distance(point, tie_edges)
            if distance > worst:
                worst, worst_point = distance, point
    count = nplus.interacting(uncovered).count()
    at = place(db.Box(worst_point, worst_point), layout)
    return f"LU.b violations = {count} worst {um(worst, layout):.3f} um from a tie at {at}", count


def check_wide_spacing(layout, top, rule, layer, space, width, run):
    metal = shapes(layout, top, layer)
    if metal.is_empty():
        return f"{rule} violations = 0 (no {layer.split('.')[0]})", 0

    # Inductors are left out of TM2.bR, as the rule says.
    wide_source = metal - shapes(layout, top, "IND.drawing") if rule == "TM2.bR" else metal
    half = round(width / 2 / layout.dbu)
    wide_edges = wide_source.sized(-half).sized(half).edges()

    # Every pair closer than the space over the run, kept where one wide part alone faces the
    # other side over the run. A check between metal and its own wide part would be shielded
    # by the coinciding edges.
    longer_than = round(run / layout.dbu) + 1
    reach = round(space / layout.dbu)
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, longer_than, None)
    violations = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = list((db.Edges(edge) & wide_edges).merged().each())
            part = max(parts, key=lambda part: part.length(), default=None)
            if part and part.length() >= longer_than:
                violations.append((pair.distance(), facing_box(part, other, reach)))
                break

    if not violations:
        return f"{rule} violations = 0", 0
    distance, box = min(violations, key=lambda violation: violation[0])
    figure = um(distance, layout)
    return f"{rule} violations = {len(violations)} worst {figure:.3f} um at {place(box, layout)}", len(violations)


def facing_box(part, other, reach):
    across = db.Vector(0, reach) if part.dy() == 0 else db.Vector(reach, 0)
    facing = other.clipped(part.bbox().enlarged(across))
    return part.bbox() + facing.bbox() if facing else part.bbox()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rule_check.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        results = [check_latchup(layout, top)]
        for rule in WIDE_SPACING:
            results.append(check_wide_spacing(layout, top, *rule))
    except (CheckError, RuntimeError) as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    print(f"{top.name} in {argv[1]}")
    for line, _ in results:
        print(line)
    return 1 if any(count for _, count in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
