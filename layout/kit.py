# Kit layers, PCell placement, via cuts and pin labels for the layout scripts
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal4_text": (50, 25), "metal4_pin": (50, 2),
}
VIA_CUT = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
# the wider space of large arrays (V*.b1) everywhere
VIA_SPACE = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29, "topvia1": 0.42}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def load_library():
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        techdir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
        sys.path.append(techdir)
        sys.path.append(os.path.join(techdir, "pycell4klayout-api/source/python"))
        import sg13g2_pycell_lib  # noqa: F401
        library = db.Library.library_by_name("SG13_dev")
    return library


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cuts(self, via, x0, y0, x1, y1):
        """Fill a region with as many cuts as fit, centred."""
        size, space = VIA_CUT[via], VIA_SPACE[via]
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(cx + i * pitch - size / 2)
                y = snap(cy + j * pitch - size / 2)
                self.box(via, x, y, x + size, y + size)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def shapes_of(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.polygon.transformed(iterator.trans()).bbox().to_dtype(self.layout.dbu)
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(found)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Metal from one level to another over a box, with its cuts."""
        metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        vias = ["via1", "via2", "via3", "via4"]
        first, last = metals.index(bottom), metals.index(top)
        for level in range(first, last + 1):
            self.box(metals[level], x0, y0, x1, y1)
        for level in range(first, last):
            self.cuts(vias[level], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)

    def mim(self, w, l, x, y, bottom_tab, top_tab=None):
        """A cap_cmim with its bottom plate brought to Metal4 in a 4 um tab
        below it at bottom_tab, and its top plate, where top_tab is given,
        through TopVia1 and Metal5 to Metal4 at top_tab."""
        self.pcell("cmim", {"w": um(w), "l": um(l)}, x, y)

        self.box("metal5", bottom_tab, y - 4.4, bottom_tab + 4, y - 0.6)
        self.cuts("via4", bottom_tab + 0.1, y - 4.3, bottom_tab + 3.9, y - 2.6)
        self.box("metal4", bottom_tab, y - 4.4, bottom_tab + 4, y - 2.5)

        # The top plate's tab runs into the plate's top metal, which the
        # PCell draws well inside the MIM.
        if top_tab is not None:
            self.box("topmetal1", top_tab, y - 5.2, top_tab + 4, y + 2.0)
            self.box("metal5", top_tab, y - 5.2, top_tab + 4, y - 2.0)
            self.cuts("topvia1", top_tab + 0.42, y - 4.78, top_tab + 3.58, y - 2.42)
            self.box("metal4", top_tab, y - 5.2, top_tab + 4, y - 2.0)
            self.cuts("via4", top_tab + 0.1, y - 5.1, top_tab + 3.9, y - 2.1)

    def pin(self, net, x0, y0, x1, y1):
        """Label a port on Metal4."""
        self.box("metal4_pin", x0, y0, x1, y1)
        self.top.shapes(self.index["metal4_text"]).insert(
            db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um")


def um(value):
    return f"{snap(value):g}u"
