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



# ota: counts and sizes that the plan may change
TAIL_UNITS = 3        # tail units xm5*, copies of the bias's 1u/2u mirror unit
SINK_UNITS = 9        # sink units xm7*
BIAS_UNITS = 4        # series cascode-bias units xm10a..d, same unit
CC_SIDE = 25.4        # Miller cap xcc, square, um
RZ_LENGTH = 30.0      # Miller resistor xrz, rhigh length, um
RZ_WIDTH = 0.5        # and width, um

TRACK_PITCH = 0.6     # metal2 channel tracks
TRACK_WIDTH = 0.3
COLUMN_WIDTH = 0.3    # metal3 columns between channels


def draw_ota(layout):
    """Rows of devices between metal2 channels, joined by metal3 columns.

    From the bottom: substrate tie, channel 0, the unit array (tail, sink and
    bias units with dummies), channel 1, the input quad with the cascodes and
    the cascode diode, channel 2, the PMOS row, channel 3, the n-well tie. Each
    row sends its source and drain strips to the channel on one side and its
    gates to the other. Rz and Cc stand at the right."""
    sheet = Sheet(layout, "ota")
    letters = "abcdefghijklmnopqrstuvwxyz"
    edge_gap, gate_gap = 0.9, 1.15   # first track from a strip end, from a gate bar's far edge

    def nmos(w, l, ng=1):
        return ("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})

    def pmos(w, l, ng=1):
        return ("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})

    # rows: (pcell, strips' nets left to right, gate net, gap before); gate None ties a dummy
    unit = nmos(1, 2)
    mix = TAIL_UNITS + SINK_UNITS
    tail_slots = {int((k + 0.5) * mix / TAIL_UNITS) for k in range(TAIL_UNITS)}
    units = [(unit, ["vss", "vss"], None, 0)]
    chain = ["vbp"] + [f"s10{letters[k]}" for k in range(BIAS_UNITS - 1)] + ["vss"]
    units += [(unit, [chain[k], chain[k + 1]], "vbn", 0.6) for k in range(BIAS_UNITS)]
    for slot in range(mix):
        units.append((unit, ["tail" if slot in tail_slots else "out", "vss"], "vbn", 0.6))
    units.append((unit, ["vss", "vss"], None, 0.6))

    pair = nmos(4, 4)
    quad = [(pair, ["vss", "vss"], None, 0),
            (pair, ["tail", "sp"], "inp", 0.6), (pair, ["sn", "tail"], "inn", 0.6),
            (pair, ["tail", "sn"], "inn", 0.6), (pair, ["sp", "tail"], "inp", 0.6),
            (pair, ["vss", "vss"], None, 0.6),
            (nmos(16, 2, 4), ["sp", "y", "sp", "y", "sp"], "vgc", 1.5),
            (nmos(16, 2, 4), ["sn", "x", "sn", "x", "sn"], "vgc", 0.8),
            (nmos(0.5, 20), ["tail", "vgc"], "vgc", 1.5)]

    load, small = pmos(4, 4), pmos(1, 4)
    prow = [(load, ["vdd", "vdd"], None, 0),
            (load, ["x", "vdd"], "x", 0.6), (load, ["vdd", "y"], "x", 0.6),
            (load, ["vdd", "vdd"], None, 0.6),
            (small, ["vdd", "vdd"], None, 1.5),
            (small, ["vbp", "vdd"], "vbp", 0.6), (small, ["vdd", "vgc"], "vbp", 0.6),
            (small, ["vdd", "vdd"], None, 0.6),
            (pmos(24, 1, 4), ["vdd", "out", "vdd", "out", "vdd"], "y", 1.5)]

    # channels' tracks, bottom up; vss and vdd strips run straight to the ties
    channels = [["out", "tail", "vbp"],
                ["vbn", "vss", "tail", "sp", "sn", "y", "x", "vgc"],
                ["inp", "inn", "vgc", "vbp", "x", "y"],
                ["x", "y", "vgc", "vbp", "out"]]
    tracks = [{} for _ in channels]   # net -> y, per channel
    vias = [{} for _ in channels]     # net -> x of via1s, per channel

    def place(row, y, top_aligned=False):
        """Places a row left to right from x = 0; y is the bottom of its actives (or the top)."""
        placed, x = [], 0.0
        for (pcell, params), nets, gate, gap in row:
            x += gap
            height = float(params["w"][:-1]) / int(params["ng"])
            device = sheet.device(pcell, params, x, y - height if top_aligned else y)
            placed.append((device, nets, gate))
            x = device.activ.right
        return placed

    def gate_contact(device, up):
        """A poly bar across the fingers beyond the activ, and a contact at its middle."""
        polys = device.poly
        if up:
            edge = max(box.top for box in polys)
            gy = edge + 0.22
        else:
            edge = min(box.bottom for box in polys)
            gy = edge - 0.22
        left, right = polys[0].left, polys[-1].right
        sheet.box("gatpoly", left, gy - 0.22, right, gy + 0.22)
        gx = snap((left + right) / 2)
        sheet.cut("cont", gx, gy)
        return gx, gy

    def stubs(placed, sd_channel, gate_channel, sd_down, tie_net):
        """Strips to their tracks (or straight on to a tie), gates to theirs."""
        for device, nets, gate in placed:
            strips = device.strips()
            assert len(strips) == len(nets), (nets, strips)
            gx, gy = gate_contact(device, up=sd_down)
            if gate is None:
                # dummy: gate to its first strip, all on the supply
                strip = strips[0]
                sx = strip.center().x
                end = strip.top if sd_down else strip.bottom
                sheet.wire(tie_net, "metal1", [(gx, gy), (sx, gy), (sx, end)], 0.16)
            else:
                ty = tracks[gate_channel][gate]
                sheet.wire(gate, "metal1", [(gx, gy), (gx, ty)], 0.16)
                sheet.cut("via1", gx, ty)
                vias[gate_channel].setdefault(gate, []).append(gx)
            for strip, net in zip(strips, nets):
                sx = strip.center().x
                start = strip.bottom if sd_down else strip.top
                if net == tie_net:
                    sheet.wire(net, "metal1", [(sx, start), (sx, tie_y)], 0.16)
                elif net in tracks[sd_channel]:
                    ty = tracks[sd_channel][net]
                    sheet.wire(net, "metal1", [(sx, start), (sx, ty)], 0.16)
                    sheet.cut("via1", sx, ty)
                    vias[sd_channel].setdefault(net, []).append(sx)

    def strip_track(channel, base):
        for index, net in enumerate(channels[channel]):
            tracks[channel][net] = base + index * TRACK_PITCH
        return base + (len(channels[channel]) - 1) * TRACK_PITCH

    # ---- vertical plan
    ptap_y = 0.0
    top0 = strip_track(0, ptap_y + 0.78 + 0.6)
    row1_y = top0 + edge_gap + 0.35           # room for the bias chain's links
    units_placed = place(units, row1_y)
    row1_top = row1_y + 1.0
    top1 = strip_track(1, row1_top + 0.18 + 0.44 + gate_gap - 0.6)
    row2_y = top1 + edge_gap
    quad_placed = place(quad, row2_y)
    row2_top = row2_y + 4.0
    top2 = strip_track(2, row2_top + 0.18 + 0.44 + gate_gap - 0.6)
    row3_top = top2 + gate_gap + 0.62 + 6.0
    prow_placed = place(prow, row3_top, top_aligned=True)
    top3 = strip_track(3, row3_top + edge_gap)
    ntap_y = top3 + 0.6 + 0.3

    right = max(device.activ.right for device, _, _ in units_placed + quad_placed + prow_placed)
    left_zone = -4.4

    # ---- ties
    ptap = sheet.device("ptap1", {"w": f"{snap(right - left_zone + 0.5)}u", "l": "0.78u"}, left_zone, ptap_y)
    ntap_left = -0.6
    ntap = sheet.device("ntap1", {"w": f"{snap(right - ntap_left + 0.3)}u", "l": "1u"}, ntap_left, ntap_y)

    # ---- the rows' own wiring
    tie_y = ptap_y + 0.39   # middle of the tie's metal1, where vss strips end
    stubs(units_placed, 0, 1, True, "vss")
    # the bias chain's inner nodes, strip to next strip under the row
    link_y = row1_y - 0.35
    for (left_dev, left_nets, _), (right_dev, right_nets, _) in zip(units_placed, units_placed[1:]):
        net = left_nets[-1]
        if net.startswith("s10") and right_nets[0] == net:
            x1, x2 = left_dev.strips()[-1].center().x, right_dev.strips()[0].center().x
            sheet.wire(net, "metal1", [(x1, row1_y), (x1, link_y), (x2, link_y), (x2, row1_y)], 0.16)
    stubs(quad_placed, 1, 2, True, None)
    tie_y = ntap_y + 0.5    # and where vdd strips end
    stubs(prow_placed, 3, 2, False, "vdd")

    # n-well over the PMOS row and the tie, one p+ implant over the row's actives
    pbox = [device.activ for device, _, _ in prow_placed]
    sheet.box("psd", pbox[0].left - 0.18, min(b.bottom for b in pbox) - 0.3,
              pbox[-1].right + 0.18, max(b.top for b in pbox) + 0.3)
    sheet.box("nwell", ntap_left - 0.24, min(b.bottom for b in pbox) - 1.0,
              max(max(b.right for b in pbox) + 0.6, ntap.bbox.right), ntap_y + 1.24)

    # ---- metal3 columns: left zone for most nets, right of the rows for y and out
    columns = {"tail": -0.8, "vbp": -1.6, "x": -2.4, "vgc": -3.2,
               "y": right + 1.0, "out": right + 1.8}
    vss_x = -4.0   # vss: a metal1 drop from channel 1 to the substrate tie
    reach = {net: [] for net in columns}
    for channel, nets in enumerate(tracks):
        for net, ty in nets.items():
            xs = vias[channel].get(net, [])
            ends = list(xs)
            if net in columns:
                ends.append(columns[net])
                sheet.cut("via2", columns[net], ty)
                reach[net].append(ty)
            if net == "vss":
                ends.append(vss_x)
                sheet.cut("via1", vss_x, ty)
                sheet.wire("vss", "metal1", [(vss_x, ty), (vss_x, ptap_y + 0.39)], 0.16)
            if net in ("inp", "inn", "vbn"):
                ends.append(-0.6)
            if len(ends) < 2:
                continue
            sheet.wire(net, "metal2", [(min(ends), ty), (max(ends), ty)], TRACK_WIDTH)

    # ---- Rz: rhigh standing at the right, y at its foot, z at its head
    rz_x = right + 2.8
    rz_y = ptap_y + 0.6
    rz = sheet.device("rhigh", {"w": f"{RZ_WIDTH}u", "l": f"{RZ_LENGTH}u"}, rz_x, rz_y)
    foot, head = sorted(rz.metal1, key=lambda box: box.bottom)
    foot_y = foot.center().y
    sheet.cut("via1", foot.center().x, foot_y)
    sheet.cut("via2", columns["y"], foot_y)
    sheet.wire("y", "metal2", [(columns["y"], foot_y), (foot.center().x, foot_y)], TRACK_WIDTH)
    reach["y"].append(foot_y)

    # ---- Cc: MIM to the right, top plate (z) from Rz's head on TopMetal1, bottom plate (out) on Metal5
    head_y = head.center().y
    stack_x = rz_x + RZ_WIDTH / 2 + 1.6
    sheet.wire("z", "metal1", [(head.center().x, head_y), (stack_x, head_y)], 0.26)
    sheet.device("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                               "vt1_columns": 2, "vt1_rows": 2}, stack_x, head_y)
    cc_x = stack_x + 3.0
    cc_y = head_y + 1.5 - CC_SIDE
    sheet.device("cmim", {"w": f"{CC_SIDE}u", "l": f"{CC_SIDE}u"}, cc_x, cc_y)
    sheet.wire("z", (126, 0), [(stack_x, head_y), (cc_x + 1.0, head_y)], 2.1)
    out_y = cc_y + CC_SIDE / 2
    sheet.device("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                 columns["out"], out_y)
    sheet.wire("out", (67, 0), [(columns["out"], out_y), (cc_x, out_y)], 1.0)
    reach["out"].append(out_y)

    for net, ys in reach.items():
        if len(ys) > 1:
            sheet.wire(net, "metal3", [(columns[net], min(ys)), (columns[net], max(ys))], COLUMN_WIDTH)

    # ---- ports
    half = TRACK_WIDTH / 2
    for net, channel in (("inp", 2), ("inn", 2), ("vbn", 1)):
        ty = tracks[channel][net]
        sheet.pin(net, "metal2", -0.6 - half, ty - half, 0.4, ty + half)
    sheet.pin("out", "metal3", columns["out"] - 0.15, tracks[3]["out"] - 1.0, columns["out"] + 0.15, tracks[3]["out"])
    pm = ptap.metal1[0]
    sheet.pin("vss", "metal1", pm.left, pm.bottom, pm.left + 2.0, pm.top)
    nm = ntap.metal1[0]
    sheet.pin("vdd", "metal1", nm.left, nm.bottom, nm.left + 2.0, nm.top)
    return sheet.cell


CELLS = {"clamp": draw_clamp, "ota": draw_ota}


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
