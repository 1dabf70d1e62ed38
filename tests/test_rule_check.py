import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RULE_CHECK = os.path.join(ROOT, "layout", "rule_check.py")
LAYOUT_PNG = os.path.join(ROOT, "scripts", "layout_png.py")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

RULES = ["LU.b", "M1.e", "M1.f"] + [f"M{n}.{x}" for n in range(2, 6) for x in "ef"] + ["TM2.bR"]
RESULT = re.compile(r"^(\S+) violations = (\d+)(?: worst ([\d.]+) um(?: from a tie)? at \(([-\d.]+), ([-\d.]+)\))?")

DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cells = {name: layout.create_cell(name) for name in spec["cells"]}
for name, boxes in spec["cells"].items():
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cells[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
for child, parent, dx, dy in spec["instances"]:
    cells[parent].insert(db.DCellInstArray(cells[child].cell_index(), db.DTrans(db.DVector(dx, dy))))
layout.write(spec["path"])
"""


def interpreter():
    # CI reaches klayout through $PYTHON_EXE, so the tests do too.
    candidate = os.environ.get("PYTHON_EXE") or sys.executable
    try:
        probe = subprocess.run([candidate, "-c", "import klayout.db, klayout.lay"], capture_output=True)
    except OSError:
        probe = None
    if probe is None or probe.returncode != 0:
        raise RuntimeError(f"no klayout module through {candidate} (set PYTHON_EXE)")
    return candidate


def kit_layers():
    if not os.path.isfile(PROPERTIES):
        raise RuntimeError(f"no kit layer properties at {PROPERTIES} (set PDK_ROOT)")
    layers = {}
    for entry in ElementTree.parse(PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            layers[name] = tuple(int(part) for part in source.split("/"))
    return layers


PYTHON = interpreter()
KIT = kit_layers()


def box(layer, x1, y1, x2, y2):
    return [*KIT[layer], x1, y1, x2, y2]


def tie(x=0.0, y=0.0):
    return [box("Activ.drawing", x, y, x + 2, y + 2), box("pSD.drawing", x - 0.3, y - 0.3, x + 2.3, y + 2.3)]


def nplus(x, y, size=1.0):
    return [box("Activ.drawing", x, y, x + size, y + size)]


def lines(layer, width_left, width_right, gap, length_left=5.0, length_right=None, rise=0.0, x=0.0, y=0.0):
    length_right = length_left if length_right is None else length_right
    right = x + width_left + gap
    return [
        box(layer, x, y, x + width_left, y + length_left),
        box(layer, right, y + rise, right + width_right, y + rise + length_right),
    ]


class RuleCheckCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="rule_check_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def draw(self, boxes, cells=None, instances=()):
        path = os.path.join(self.folder, "case.gds")
        spec = {"path": path, "cells": cells or {"TOP": boxes}, "instances": list(instances)}
        subprocess.run([PYTHON, "-c", DRAW], input=json.dumps(spec), text=True, check=True)
        return path

    def run_check(self, path, *top):
        return subprocess.run([PYTHON, RULE_CHECK, path, *top], capture_output=True, text=True, timeout=120)

    def results(self, boxes, **draw):
        run = self.run_check(self.draw(boxes, **draw))
        self.assertIn(run.returncode, (0, 1), run.stderr)
        found = {}
        for line in run.stdout.splitlines()[1:]:
            match = RESULT.match(line)
            self.assertIsNotNone(match, f"unparsed line {line!r}")
            count = int(match.group(2))
            worst = None if match.group(3) is None else tuple(float(match.group(k)) for k in (3, 4, 5))
            self.assertEqual(worst is None, count == 0, line)
            found[match.group(1)] = (count, worst)
        self.assertEqual(sorted(found), sorted(RULES))
        failing = {rule for rule, (count, _) in found.items() if count}
        self.assertEqual(run.returncode, 1 if failing else 0)
        return found

    def failing(self, boxes, **draw):
        return {rule for rule, (count, _) in self.results(boxes, **draw).items() if count}

    def assertWorst(self, result, distance, x, y):
        self.assertIsNotNone(result[1])
        found_distance, found_x, found_y = result[1]
        self.assertAlmostEqual(found_distance, distance, delta=0.002)
        self.assertAlmostEqual(found_x, x, delta=0.002)
        self.assertAlmostEqual(found_y, y, delta=0.002)


class KitLayers(unittest.TestCase):
    def test_layer_numbers_are_the_kits(self):
        listing = subprocess.run(
            [PYTHON, "-c", "import json, sys; sys.path.insert(0, sys.argv[1]); import rule_check; print(json.dumps(rule_check.LAYERS))",
             os.path.dirname(RULE_CHECK)],
            capture_output=True, text=True, check=True)
        for name, numbers in json.loads(listing.stdout).items():
            self.assertEqual(tuple(numbers), KIT[name], name)


class Latchup(RuleCheckCase):
    def test_15_um_from_a_tie_passes(self):
        found = self.results(tie() + nplus(17, 0))
        self.assertEqual(found["LU.b"][0], 0)

    def test_25_um_from_a_tie_fails(self):
        found = self.results(tie() + nplus(27, 1.5))
        self.assertEqual(found["LU.b"][0], 1)
        self.assertWorst(found["LU.b"], math.hypot(26, 0.5), 28, 2.5)

    def test_reach_is_a_circle(self):
        self.assertEqual(self.failing(tie() + nplus(15, 15, 0.5)), set())
        self.assertEqual(self.failing(tie() + nplus(16.5, 16.5, 0.5)), {"LU.b"})

    def test_every_part_must_be_in_reach(self):
        found = self.results(tie() + [box("Activ.drawing", 7, 1.5, 32, 2.5)])
        self.assertEqual(found["LU.b"][0], 1)
        self.assertWorst(found["LU.b"], math.hypot(30, 0.5), 32, 2.5)

    def test_nwell_is_left_out(self):
        boxes = tie() + nplus(27, 0) + [box("NWell.drawing", 26, -1, 29, 2)]
        self.assertEqual(self.failing(boxes), set())

    def test_pwell_block_is_left_out(self):
        boxes = tie() + nplus(27, 0) + [box("PWell.block", 26, -1, 29, 2)]
        self.assertEqual(self.failing(boxes), set())

    def test_nsd_block_is_not_nplus(self):
        boxes = tie() + nplus(27, 0) + [box("nSD.block", 26.5, -0.5, 28.5, 1.5)]
        self.assertEqual(self.failing(boxes), set())

    def test_pplus_in_nwell_is_not_a_tie(self):
        boxes = tie() + [box("NWell.drawing", -1, -1, 3, 3)] + nplus(10, 0)
        run = self.run_check(self.draw(boxes))
        self.assertEqual(run.returncode, 2)
        self.assertIn("no substrate tie", run.stderr)

    def test_hierarchy_is_flattened(self):
        cells = {"TOP": tie(), "DEVICE": nplus(0, 0)}
        found = self.results(None, cells=cells, instances=[("DEVICE", "TOP", 17, 0), ("DEVICE", "TOP", 27, 0)])
        self.assertEqual(found["LU.b"][0], 1)
        self.assertAlmostEqual(found["LU.b"][1][0], 26.0, delta=0.002)

    def test_worst_in_both_orders(self):
        for right, up in ((25, 30), (30, 25)):
            found = self.results(tie() + nplus(2 + right, 1.5) + nplus(1.5, 2 + up))
            self.assertEqual(found["LU.b"][0], 2)
            if right > up:
                self.assertWorst(found["LU.b"], math.hypot(right + 1, 0.5), 3 + right, 2.5)
            else:
                self.assertWorst(found["LU.b"], math.hypot(0.5, up + 1), 2.5, 3 + up)

    @unittest.expectedFailure
    def test_worst_point_between_two_ties(self):
        # Known miss: the farthest point lies inside the uncovered piece, not at a corner.
        found = self.results(tie() + tie(58, 0) + [box("Activ.drawing", 2.5, 0.5, 57.5, 1.5)])
        self.assertAlmostEqual(found["LU.b"][1][0], 28.0, delta=0.1)


class WideSpacing(RuleCheckCase):
    def test_wide_metal1_space(self):
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.5, 0.5, 0.25)), set())
        found = self.results(lines("Metal1.drawing", 0.5, 0.5, 0.20))
        self.assertEqual({rule for rule, (count, _) in found.items() if count}, {"M1.e"})
        self.assertEqual(found["M1.e"][0], 1)
        self.assertWorst(found["M1.e"], 0.20, 0.6, 2.5)

    def test_narrow_lines_are_not_a_wide_case(self):
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.28, 0.28, 0.20)), set())
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.30, 0.30, 0.20)), set())
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.31, 0.31, 0.20)), {"M1.e"})

    def test_one_wide_line_is_enough(self):
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.28, 0.5, 0.20)), {"M1.e"})
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.5, 0.28, 0.20)), {"M1.e"})

    def test_parallel_run(self):
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.5, 0.5, 0.20, rise=4.2)), set())
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.5, 0.5, 0.20, rise=4.0)), set())
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.5, 0.5, 0.20, rise=3.8)), {"M1.e"})

    def test_run_counts_one_wide_part(self):
        rail = [box("Metal1.drawing", 0, -0.41, 10, -0.20), box("Metal1.drawing", 0, 0, 10, 0.21)]
        bumps = [box("Metal1.drawing", 2, 0, 2.77, 0.63), box("Metal1.drawing", 5, 0, 5.77, 0.63)]
        self.assertEqual(self.failing(rail + bumps), set())
        for short, long in ((2, 5), (5, 2)):
            bumps = [box("Metal1.drawing", short, 0, short + 0.77, 0.63), box("Metal1.drawing", long, 0, long + 1.2, 0.63)]
            found = self.results(rail + bumps)
            self.assertEqual(found["M1.e"][0], 1)
            self.assertWorst(found["M1.e"], 0.20, long + 0.6, -0.1)

    def test_hierarchy_is_flattened(self):
        cells = {"TOP": [box("Metal1.drawing", 0, 0, 0.5, 5)], "LINE": [box("Metal1.drawing", 0, 0, 0.5, 5)]}
        found = self.results(None, cells=cells, instances=[("LINE", "TOP", 0.7, 0)])
        self.assertEqual(found["M1.e"][0], 1)

    def test_metal2_to_metal5(self):
        self.assertEqual(self.failing(lines("Metal1.drawing", 0.5, 0.5, 0.23)), set())
        for number in range(2, 6):
            layer = f"Metal{number}.drawing"
            self.assertEqual(self.failing(lines(layer, 0.5, 0.5, 0.25)), set(), layer)
            self.assertEqual(self.failing(lines(layer, 0.5, 0.5, 0.23)), {f"M{number}.e"}, layer)

    def test_metal2_width_limit(self):
        self.assertEqual(self.failing(lines("Metal2.drawing", 0.38, 0.38, 0.22)), set())
        self.assertEqual(self.failing(lines("Metal2.drawing", 0.40, 0.40, 0.22)), {"M2.e"})

    def test_10_um_lines(self):
        for number, rule in ((1, "M1.f"), (2, "M2.f"), (5, "M5.f")):
            layer = f"Metal{number}.drawing"
            self.assertEqual(self.failing(lines(layer, 11, 11, 0.65, 12)), set(), layer)
            self.assertEqual(self.failing(lines(layer, 11, 11, 0.50, 12)), {rule}, layer)
            self.assertEqual(self.failing(lines(layer, 9.5, 9.5, 0.50, 12)), set(), layer)
            self.assertEqual(self.failing(lines(layer, 11, 11, 0.50, 20, rise=11)), set(), layer)
            self.assertEqual(self.failing(lines(layer, 11, 11, 0.50, 20, rise=9)), {rule}, layer)

    def test_topmetal2(self):
        layer = "TopMetal2.drawing"
        self.assertEqual(self.failing(lines(layer, 6, 6, 5.5, 60)), set())
        found = self.results(lines(layer, 6, 6, 4.0, 60))
        self.assertEqual(found["TM2.bR"][0], 1)
        self.assertWorst(found["TM2.bR"], 4.0, 8, 30)
        self.assertEqual(self.failing(lines(layer, 6, 6, 4.0, 40)), set())
        self.assertEqual(self.failing(lines(layer, 4.5, 4.5, 4.0, 60)), set())

    def test_topmetal2_inductor_is_left_out(self):
        boxes = lines("TopMetal2.drawing", 6, 6, 4.0, 60) + [box("IND.drawing", -1, -1, 17, 61)]
        self.assertEqual(self.failing(boxes), set())

    def test_worst_in_both_orders(self):
        cases = [
            ("M1.e", "Metal1.drawing", 0.5, 5, 0.20, 0.19),
            ("M1.f", "Metal1.drawing", 11, 12, 0.50, 0.40),
            ("M3.e", "Metal3.drawing", 0.5, 5, 0.23, 0.22),
            ("TM2.bR", "TopMetal2.drawing", 6, 60, 4.0, 3.0),
        ]
        for rule, layer, width, length, first, second in cases:
            for near, far in ((first, second), (second, first)):
                offset = 3 * width + 20
                boxes = lines(layer, width, width, near, length) + lines(layer, width, width, far, length, x=offset)
                found = self.results(boxes)
                self.assertEqual(found[rule][0], 2, rule)
                x = width + min(near, far) / 2 + (0 if near < far else offset)
                self.assertWorst(found[rule], min(near, far), x, length / 2)


class Inputs(RuleCheckCase):
    def test_missing_file_fails(self):
        run = self.run_check(os.path.join(self.folder, "absent.gds"))
        self.assertEqual(run.returncode, 2)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        self.assertEqual(self.run_check(path).returncode, 2)

    def test_truncated_file_fails(self):
        path = self.draw(lines("Metal1.drawing", 0.5, 0.5, 0.20))
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[: len(data) // 2])
        self.assertEqual(self.run_check(path).returncode, 2)

    def test_missing_top_cell_fails(self):
        path = self.draw(lines("Metal1.drawing", 0.5, 0.5, 0.25))
        self.assertEqual(self.run_check(path, "TOP").returncode, 0)
        self.assertEqual(self.run_check(path, "fixed_gain_stage").returncode, 2)

    def test_two_top_cells_need_a_name(self):
        cells = {"ONE": lines("Metal1.drawing", 0.5, 0.5, 0.20), "TWO": lines("Metal1.drawing", 0.5, 0.5, 0.25)}
        path = self.draw(None, cells=cells)
        self.assertEqual(self.run_check(path).returncode, 2)
        self.assertEqual(self.run_check(path, "ONE").returncode, 1)
        self.assertEqual(self.run_check(path, "TWO").returncode, 0)

    def test_empty_cell_fails(self):
        self.assertEqual(self.run_check(self.draw([])).returncode, 2)


class LayoutPicture(RuleCheckCase):
    def test_picture_of_a_drawn_layout(self):
        gds = self.draw(tie() + nplus(17, 0) + lines("Metal1.drawing", 0.5, 0.5, 0.25))
        png = os.path.join(self.folder, "picture.png")
        run = subprocess.run([PYTHON, LAYOUT_PNG, gds, png], capture_output=True, text=True, timeout=120)
        self.assertEqual(run.returncode, 0, run.stderr)
        with open(png, "rb") as handle:
            header = handle.read(24)
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual((int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")), (1200, 800))
        self.assertLess(os.path.getsize(png), 300 * 1024)

    def test_missing_layout_fails(self):
        png = os.path.join(self.folder, "picture.png")
        run = subprocess.run([PYTHON, LAYOUT_PNG, os.path.join(self.folder, "absent.gds"), png], capture_output=True)
        self.assertEqual(run.returncode, 2)
        self.assertFalse(os.path.exists(png))


if __name__ == "__main__":
    unittest.main()
