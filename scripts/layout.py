# Drawn core of the wrapsafe biquad: amplifier, clamp and bias, in klayout.db with the kit's PCells
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

# cut, its size, and the metal below and above with their enclosures
CUTS = {
    "cont": (0.16, "gatpoly", 0.07, "metal1", 0.075),
    "via1": (0.19, "metal1", 0.05, "metal2", 0.05),
    "via2": (0.19, "metal2", 0.05, "metal3", 0.05),
}


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One drawn cell: devices from the kit's PCells, and rectangles in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        layer_index = self.layout.layer(*layer) if isinstance(layer, tuple) else self.layer(layer)
        self.cell.shapes(layer_index).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def device(self, pcell, params, x, y, mirror=False):
        """Places a PCell with its origin at (x, y) and returns its geometry in place."""
        master = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) if isinstance(v, str) else v for k, v in params.items()})
        trans = db.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(master.cell_index(), trans))
        return Device(self.layout, master, trans)

    def wire(self, net, layer, points, width):
        """Straight segments of one named net, as rectangles of the given width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"wire {net}: segment ({x1}, {y1}) to ({x2}, {y2}) is not straight")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cut(self, kind, x, y, count=1, pitch=0.0):
        """A row of cuts along x with the metal pads that enclose them."""
        size, below, below_margin, above, above_margin = CUTS[kind]
        half = size / 2
        span = (count - 1) * pitch
        for index in range(count):
            cx = x - span / 2 + index * pitch
            self.box(kind, cx - half, y - half, cx + half, y + half)
        self.box(below, x - span / 2 - half - below_margin, y - half - below_margin,
                 x + span / 2 + half + below_margin, y + half + below_margin)
        self.box(above, x - span / 2 - half - above_margin, y - half - above_margin,
                 x + span / 2 + half + above_margin, y + half + above_margin)

    def pin(self, net, layer, x1, y1, x2, y2):
        self.box(PIN[layer], x1, y1, x2, y2)
        layer_index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(layer_index).insert(db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


class Device:
    """A placed PCell: its diffusion strips and gate fingers, in the sheet's coordinates."""

    def __init__(self, layout, master, trans):
        self.trans = trans
        dbu = layout.dbu

        def shapes(layer):
            region = db.Region(master.begin_shapes_rec(layout.layer(*layer))).merged()
            return sorted((polygon.bbox().to_dtype(dbu).transformed(trans) for polygon in region.each()),
                          key=lambda box: (box.left, box.bottom))

        activ = shapes(LAYERS["activ"])
        self.activ = activ[0] if activ else None
        self.metal1 = shapes(LAYERS["metal1"])
        self.poly = shapes(LAYERS["gatpoly"])
        self.bbox = master.dbbox().transformed(trans)

    def strips(self):
        """Source and drain strips, left to right."""
        return [box for box in self.metal1 if self.activ and box.overlaps(self.activ)]


def draw_clamp(layout):
    sheet = Sheet(layout, "clamp")

    # devices, fingers aligned so the strips join straight
    nmos = sheet.device("nmos", {"w": "2u", "l": "1u", "ng": 2}, 0, 0)
    pmos = sheet.device("pmos", {"w": "6u", "l": "1u", "ng": 2}, 0, 2.2)
    nstrips, pstrips = nmos.strips(), pmos.strips()

    # out on the outer strips, sum on the shared inner one
    for nstrip, pstrip, net in zip(nstrips, pstrips, ["out", "sum", "out"]):
        x = nstrip.center().x
        sheet.wire(net, "metal1", [(x, nstrip.bottom + 0.08), (x, pstrip.top - 0.08)], 0.16)
    join_y = 1.6
    left, right = nstrips[0].center().x, nstrips[2].center().x
    sheet.cut("via1", left, join_y)
    sheet.cut("via1", right, join_y)
    sheet.wire("out", "metal2", [(left, join_y), (right, join_y)], 0.29)
    sheet.pin("out", "metal2", left - 0.145, join_y - 0.145, left + 0.145, join_y + 0.145)
    middle = nstrips[1].center().x
    sheet.pin("sum", "metal1", middle - 0.08, 0.2, middle + 0.08, 0.8)

    # gate bars, nmos below and pmos above
    gate_n = min(box.bottom for box in nmos.poly) - 0.22
    sheet.box("gatpoly", nmos.poly[0].left, gate_n - 0.22, nmos.poly[-1].right, gate_n + 0.22)
    sheet.cut("cont", middle, gate_n)
    sheet.pin("vgn", "metal1", middle - 0.155, gate_n - 0.155, middle + 0.155, gate_n + 0.155)
    gate_p = max(box.top for box in pmos.poly) + 0.22
    sheet.box("gatpoly", pmos.poly[0].left, gate_p - 0.22, pmos.poly[-1].right, gate_p + 0.22)
    sheet.cut("cont", middle, gate_p)
    sheet.pin("vgp", "metal1", middle - 0.155, gate_p - 0.155, middle + 0.155, gate_p + 0.155)

    # ties
    ptap = sheet.device("ptap1", {"w": "0.78u", "l": "3u"}, -2.0, -1.0)
    sheet.pin("vss", "metal1", ptap.metal1[0].left, ptap.metal1[0].bottom, ptap.metal1[0].right, ptap.metal1[0].top)
    ntap = sheet.device("ntap1", {"w": "1u", "l": "3u"}, 4.4, 2.2)
    sheet.pin("vdd", "metal1", ntap.metal1[0].left, ntap.metal1[0].bottom, ntap.metal1[0].right, ntap.metal1[0].top)
    sheet.box("nwell", pmos.bbox.left, ntap.bbox.bottom, ntap.bbox.right, ntap.bbox.top)
    return sheet.cell


CELLS = {"clamp": draw_clamp}


def main(argv):
    out_dir = argv[1] if len(argv) > 1 else "build/gds"
    names = argv[2:] or list(CELLS)
    os.makedirs(out_dir, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"layout: no cell {name}; cells are {', '.join(CELLS)}")
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = CELLS[name](layout)
        path = os.path.join(out_dir, f"{name}.gds")
        layout.write(path)
        print(f"layout: {name} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um in {path}")


if __name__ == "__main__":
    main(sys.argv)
