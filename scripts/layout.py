# Drawn core of the wrapsafe biquad: amplifier, clamp and bias, in klayout.db with the kit's PCells
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes and removes files of fixed names in the temp
# folder, so two drawings at once (planted faults build side by side) collide.
# Each drawing gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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

    def stack(self, x, y, lower, upper, pad=0.4):
        """Cuts at one point from metal `lower` up to metal `upper`, with a square pad on every metal between."""
        metals = [("metal1", (8, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)), ("metal4", (50, 0)),
                  ("metal5", (67, 0)), ("topmetal1", (126, 0))]
        cuts = [((19, 0), 0.19), ((29, 0), 0.19), ((49, 0), 0.19), ((66, 0), 0.19), ((125, 0), 0.42)]
        names = [name for name, _ in metals]
        first, last = names.index(lower), names.index(upper)
        for level in range(first, last + 1):
            # TopVia1 needs 0.1 of Metal5 and 0.42 of TopMetal1 around it
            half = {"metal5": 0.5, "topmetal1": 1.0}.get(names[level], pad / 2) if last == 5 else pad / 2
            self.box(metals[level][1], x - half, y - half, x + half, y + half)
            if level < last:
                layer, size = cuts[level]
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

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
TAIL_UNITS = 2        # tail units xm5*, copies of the bias's 1u/2u mirror unit
SINK_UNITS = 9        # sink units xm7*
BIAS_UNITS = 8        # series cascode-bias units xm10a..h, same unit
CC_SIDE = 20.8        # Miller cap xcc, square, um
RZ_LENGTH = 45.0      # Miller resistor xrz, rhigh length, um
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
            (nmos(0.5, 40), ["tail", "vgc"], "vgc", 1.5)]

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


def draw_bias(layout):
    sheet = Sheet(layout, "bias")

    # counts and sizes the schematic may still change
    WIDE_UNITS = 4
    RCELL_W, RCELL_L, RCELL_SEGMENTS = 0.5, 210.0, 2
    STARTUP_W, STARTUP_L, STARTUP_UNITS = 0.5, 99.0, 14
    DIVIDER_W, DIVIDER_L, DIVIDER_UNITS = 1.0, 50.0, 52
    DIVIDER_TAPS = {11: "knee_n", 26: "vcm", 41: "knee_p"}
    VCM_CAPS = 10
    CAP_SIDE, CAP_PITCH, CAP_COLUMNS = 36.5, 39.0, 3

    tracks = {}

    # Every net leaves a row on its own Metal2 track at its own height and runs right to a Metal3 spine.
    def tap(net, x, y, below="metal1"):
        if below != "metal2":
            sheet.stack(x, y, below, "metal2")
        tracks.setdefault((net, y), []).append(x)

    def reach(net, strip, y):
        x = strip.center().x
        sheet.wire(net, "metal1", [(x, strip.center().y), (x, y)], 0.16)
        tap(net, x, y)

    def gate_bar(net, devices, above=True, via=True, x=None):
        if above:
            y = max(box.top for device in devices for box in device.poly) + 0.22
        else:
            y = min(box.bottom for device in devices for box in device.poly) - 0.22
        sheet.box("gatpoly", devices[0].poly[0].left, y - 0.22, devices[-1].poly[-1].right, y + 0.22)
        if x is None:
            x = (devices[0].poly[0].left + devices[-1].poly[-1].right) / 2
        sheet.cut("cont", x, y)
        if via:
            tap(net, x, y)
        return x, y

    def tie_gate(net, device, strip):
        x, y = gate_bar(net, [device], via=False)
        sheet.wire(net, "metal1", [(strip.center().x, strip.top), (strip.center().x, y), (x, y)], 0.16)

    def jumper(first, second):
        sheet.box("metal1", first.left, first.bottom, second.right, second.top)

    # decoupling, vdd-to-vcm units at the bottom and vcm-to-vss units at the top
    caps = [("vdd", "vcm")] * (VCM_CAPS - VCM_CAPS // 2) + [("vdd", "vgp"), ("vgn", "vss")] + [("vcm", "vss")] * (VCM_CAPS // 2)
    grid = {}
    for index, (top, bottom) in enumerate(caps):
        row, column = divmod(index, CAP_COLUMNS)
        sheet.device("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, column * CAP_PITCH, row * CAP_PITCH)
        grid[column, row] = (top, bottom)
    for (column, row), (top, bottom) in grid.items():
        for step in ((1, 0), (0, 1)):
            neighbour = grid.get((column + step[0], row + step[1]))
            if not neighbour:
                continue
            x = column * CAP_PITCH + (CAP_SIDE + CAP_PITCH) / 2 * step[0] + CAP_SIDE / 2 * step[1]
            y = row * CAP_PITCH + (CAP_SIDE + CAP_PITCH) / 2 * step[1] + CAP_SIDE / 2 * step[0]
            along, across = 5.0, (CAP_PITCH - CAP_SIDE) / 2 + 1.0
            half_x, half_y = (across, along) if step[0] else (along, across)
            if neighbour[0] == top:
                sheet.box((126, 0), x - half_x, y - half_y, x + half_x, y + half_y)
            if neighbour[1] == bottom:
                sheet.box((67, 0), x - half_x, y - half_y, x + half_x, y + half_y)

    # resistors, in columns joined in series
    base = 4.6
    height = max(STARTUP_L, RCELL_L / RCELL_SEGMENTS)

    def chain(x, y, w, l, count, per_column, first_down=False):
        nodes = []
        for index in range(count):
            column, slot = divmod(index, per_column)
            down = (column % 2 == 1) != first_down
            row = per_column - 1 - slot if down else slot
            # stacked units abut their implant and EXTBlock edges, 1.22 um apart
            unit = sheet.device("rhigh", {"w": f"{w}u", "l": f"{l}u"}, x + column * (w + 1.0), y + row * (l + 1.22))
            bottom, top = sorted(unit.metal1, key=lambda box: box.bottom)
            entry, exit = (top, bottom) if down else (bottom, top)
            if nodes:
                nodes[-1] = nodes[-1] + entry
                sheet.box("metal1", nodes[-1].left, nodes[-1].bottom, nodes[-1].right, nodes[-1].top)
            else:
                nodes.append(entry)
            nodes.append(exit)
        return nodes

    rcell = chain(1.0, base, RCELL_W, RCELL_L / RCELL_SEGMENTS, RCELL_SEGMENTS, 1)
    startup = chain(4.5, base, STARTUP_W, STARTUP_L, STARTUP_UNITS, 1)

    # divider beside the transistors as far as it fits, the rest above them
    per_column = max(1, int((height + 1.22) // (DIVIDER_L + 1.22)))
    divider_x = 5.0 + STARTUP_UNITS * (STARTUP_W + 1.0)
    transistors_x, tie_gap = 46.0, 5.3
    beside_columns = int((transistors_x - tie_gap - DIVIDER_W - divider_x) // (DIVIDER_W + 1.0)) + 1
    beside = min(DIVIDER_UNITS, beside_columns * per_column)
    divider = chain(divider_x, base, DIVIDER_W, DIVIDER_L, beside, per_column, first_down=STARTUP_UNITS % 2 == 1)
    resistors_right = max(box.right for box in divider)

    channel_top = max(box.top for box in startup + divider) + 0.6
    channels = [({"vss": 0.3, "vdd": 0.95, "knee_n": 1.6, "degen": 2.25, "start_tap": -0.35},
                 {"start_tap": channel_top, "knee_p": channel_top + 0.65, "knee_n": channel_top + 1.3,
                  "vdd": channel_top + 1.95})]
    middles = [base + height / 2]

    def to_channel(net, pad, x=None, block=0):
        x = pad.center().x if x is None else x
        end = pad.center().y > middles[block]
        if net not in channels[block][end]:
            raise ValueError(f"bias: {net} has no channel at the {('bottom', 'top')[end]} of resistor block {block}")
        y = channels[block][end][net]
        sheet.wire(net, "metal1", [(x, pad.center().y), (x, y)], 0.2)
        tap(net, x, y)

    to_channel("vss", startup[0])
    to_channel("vdd", rcell[0])
    to_channel("degen", rcell[-1])
    corner = (startup[-1].center().x, divider[0].center().y)
    sheet.wire("start_tap", "metal1", [(corner[0], startup[-1].center().y), corner, (divider[0].center().x, corner[1])], 0.26)
    to_channel("start_tap", divider[0], corner[0])

    left = max(transistors_x, resistors_right + tie_gap)
    spine_x = {net: left + 56.0 + 0.8 * index for index, net in enumerate(
        ["vss", "vdd", "pgate", "ngate", "degen", "vbn", "vgn", "vgp", "start_tap", "knee_n", "knee_p"])}
    spine = {net: [] for net in spine_x}
    if max(spine_x.values()) > (CAP_COLUMNS - 1) * CAP_PITCH + CAP_SIDE:
        raise ValueError("bias: the spine runs out from under the capacitor array")

    nmos_long = {"w": "0.3u", "l": "24u", "ng": 1}
    pmos_unit = {"w": "4u", "l": "4u", "ng": 1}

    # nmos mirror and sinks, two columns with a tie gap between them
    second = left + 27.3
    gates = [[], []]
    rows = [(5.3, ["vss", "ngate"], ["pgate", "vss"]),
            (8.0, ["vgp", "sink_a"], ["sink_a", "vss"]),
            (10.8, ["vgp", "sink_c"], ["sink_c", "vss"])]
    levels = {"vss": 2.0, "vgp": 1.35, "pgate": 1.35, "ngate": 0.7}
    for y, first_nets, second_nets in rows:
        pair = [sheet.device("nmos", nmos_long, left, y), sheet.device("nmos", nmos_long, second, y)]
        for column, (device, nets) in enumerate(zip(pair, [first_nets, second_nets])):
            gates[column].append(gate_bar("ngate", [device], via=False))
            for strip, net in zip(device.strips(), nets):
                if net in levels:
                    reach(net, strip, y - levels[net])
        if first_nets[1] != "ngate":
            a, b = pair[0].strips()[1], pair[1].strips()[0]
            sheet.stack(a.center().x, a.center().y, "metal1", "metal2")
            sheet.stack(b.center().x, b.center().y, "metal1", "metal2")
            sheet.wire(first_nets[1], "metal2", [(a.center().x, a.center().y), (b.center().x, b.center().y)], 0.29)
    for pads in gates:
        x = pads[0][0]
        sheet.wire("ngate", "metal1", [(x, max(y for _, y in pads)), (x, rows[0][0] - 0.7)], 0.2)
        tap("ngate", x, rows[0][0] - 0.7)

    # start-up
    y = 14.0
    sense = sheet.device("nmos", {"w": "8u", "l": "4u", "ng": 1}, left, y)
    startb = sheet.device("nmos", {"w": "0.5u", "l": "4u", "ng": 1}, left + 5.3, y)
    starta = sheet.device("nmos", {"w": "0.5u", "l": "4u", "ng": 1}, left + 10.6, y)
    reach("vss", sense.strips()[0], y - 2.0)
    reach("start_tap", sense.strips()[1], y - 1.35)
    gate_bar("ngate", [sense])
    reach("vss", startb.strips()[0], y - 2.0)
    jumper(startb.strips()[1], starta.strips()[0])
    reach("pgate", starta.strips()[1], y - 0.7)
    gate_bar("start_tap", [startb, starta])

    # vbn diode with its dummy, and the clamp replicas drawn as in the clamp
    y = 25.6
    dummy = sheet.device("nmos", {"w": "1u", "l": "2u", "ng": 1}, left, y)
    diode = sheet.device("nmos", {"w": "1u", "l": "2u", "ng": 1}, left + 3.3, y)
    for strip in dummy.strips():
        reach("vss", strip, y - 2.4)
    tie_gate("vss", dummy, dummy.strips()[0])
    reach("vss", diode.strips()[0], y - 2.4)
    reach("vbn", diode.strips()[1], y - 1.75)
    tie_gate("vbn", diode, diode.strips()[1])

    nreplica = sheet.device("nmos", {"w": "2u", "l": "1u", "ng": 2}, left + 7.0, y)
    preplica = sheet.device("pmos", {"w": "6u", "l": "1u", "ng": 2}, left + 7.0, y + 2.2)
    outer, inner = nreplica.strips()[0::2], nreplica.strips()[1]
    for strip in outer:
        reach("knee_n", strip, y - 1.1)
    gate_x, gate_y = gate_bar("vgn", [nreplica], above=False)
    sheet.wire("vgn", "metal1", [(inner.center().x, inner.top), (gate_x, gate_y)], 0.16)
    outer, inner = preplica.strips()[0::2], preplica.strips()[1]
    gate_x, gate_y = gate_bar("vgp", [preplica])
    sheet.wire("vgp", "metal1", [(inner.center().x, inner.bottom), (gate_x, gate_y)], 0.16)
    for strip in outer:
        reach("knee_p", strip, gate_y + 0.7)

    # constant-gm core, the diode between the two wide devices
    y = 34.6
    core = [sheet.device("pmos", pmos_unit, left, y)]
    core.append(sheet.device("pmos", {"w": f"{4 * WIDE_UNITS}u", "l": "4u", "ng": WIDE_UNITS}, core[-1].activ.right + 0.6, y))
    core.append(sheet.device("pmos", pmos_unit, core[-1].activ.right + 0.6, y))
    core.append(sheet.device("pmos", {"w": f"{4 * WIDE_UNITS}u", "l": "4u", "ng": WIDE_UNITS}, core[-1].activ.right + 0.6, y))
    core.append(sheet.device("pmos", pmos_unit, core[-1].activ.right + 0.6, y))
    for end in (core[0], core[-1]):
        for strip in end.strips():
            reach("vdd", strip, y - 2.0)
        tie_gate("vdd", end, end.strips()[0])
    for wide in (core[1], core[3]):
        for index, strip in enumerate(wide.strips()):
            reach("degen" if index % 2 == 0 else "ngate", strip, y - 1.35 if index % 2 == 0 else y - 0.7)
        gate_bar("pgate", [wide])
    reach("vdd", core[2].strips()[0], y - 2.0)
    gate_x, gate_y = gate_bar("pgate", [core[2]])
    reach("pgate", core[2].strips()[1], gate_y)
    core_right = core[-1].activ.right
    sheet.box("psd", left - 0.18, y - 0.3, core_right + 0.18, y + 4.3)

    # vbn output units at the ends of the feed row
    y = 41.7
    feed = []
    for index in range(6):
        feed.append(sheet.device("pmos", pmos_unit, left + index * 5.28, y))
    joins = ["vdd", "feed_a", "vgn", "feed_c", "vdd"]
    for first, following, net in zip(feed, feed[1:], joins):
        jumper(first.strips()[1], following.strips()[0])
        if net == "vdd":
            reach(net, first.strips()[1], y - 2.0)
        elif net == "vgn":
            reach(net, first.strips()[1], y - 0.7)
    sheet.box("psd", left - 0.18, y - 0.3, feed[-1].activ.right + 0.18, y + 4.3)
    reach("vbn", feed[0].strips()[0], y - 1.35)
    reach("vbn", feed[-1].strips()[1], y - 1.35)
    bar_y = max(box.top for box in feed[0].poly) + 0.22
    sheet.box("gatpoly", feed[0].poly[0].left, bar_y - 0.22, feed[-1].poly[-1].right, bar_y + 0.22)
    for device in feed:
        sheet.cut("cont", device.poly[0].center().x, bar_y)
        tap("pgate", device.poly[0].center().x, bar_y)

    # n-well and its ties
    ntap = sheet.device("ntap1", {"w": "1u", "l": "4u"}, feed[-1].activ.right + 1.3, y)
    reach("vdd", ntap.metal1[0], y - 2.0)
    well_bottom = preplica.activ.bottom - 0.31
    for x in (left - 2.5, core_right + 1.0):
        ntap = sheet.device("ntap1", {"w": "1u", "l": f"{y + 4.0 - well_bottom - 1.0:.2f}u"}, x, well_bottom + 0.5)
        for level in (core[0].activ.bottom - 2.0, y - 2.0):
            tap("vdd", ntap.metal1[0].center().x, level)
    sheet.box("nwell", left - 3.0, well_bottom, core_right + 2.4, bar_y + 0.3)

    # rest of the divider above the n-well, joined on Metal3
    if beside < DIVIDER_UNITS:
        upper_base = bar_y + 2.3
        upper_x = divider_x + beside_columns * (DIVIDER_W + 1.0)
        upper = chain(upper_x, upper_base, DIVIDER_W, DIVIDER_L, DIVIDER_UNITS - beside, per_column)
        upper_bottom = min(box.bottom for box in upper) - 0.6
        upper_top = max(box.top for box in upper) + 0.6
        if upper_top + 1.3 > (len(caps) - 1) // CAP_COLUMNS * CAP_PITCH + CAP_SIDE:
            raise ValueError("bias: the divider runs out from under the capacitor array")
        channels.append(({"knee_n": upper_bottom, "knee_p": upper_bottom - 0.65},
                         {"vdd": upper_top, "knee_p": upper_top + 0.65, "knee_n": upper_top + 1.3}))
        middles.append(upper_base + per_column * (DIVIDER_L + 1.22) / 2)
        low, high = divider[-1].center(), upper[0].center()
        sheet.stack(low.x, low.y, "metal1", "metal3")
        sheet.stack(high.x, high.y, "metal1", "metal3")
        sheet.wire(DIVIDER_TAPS.get(beside, f"tap{beside}"), "metal3", [(low.x, low.y), (low.x, high.y), (high.x, high.y)], 0.4)
        divider += upper[1:]

    # divider taps
    for index, net in sorted(DIVIDER_TAPS.items()) + [(DIVIDER_UNITS, "vdd")]:
        if net == "vcm":
            continue
        pad = divider[index]
        place = index if index <= beside else index - beside
        if place % per_column:
            # A tap between two stacked units leaves on a track at its own height, because a drop
            # to a channel would cross the unit below it.
            tap(net, pad.center().x, pad.center().y)
        else:
            to_channel(net, pad, block=int(index > beside))

    # vcm tap to the nearest vcm bottom plate in its column
    vcm = divider[next(index for index, net in DIVIDER_TAPS.items() if net == "vcm")].center()
    column = int(vcm.x // CAP_PITCH)
    if vcm.x - column * CAP_PITCH > CAP_SIDE:
        raise ValueError("bias: the vcm tap falls between two capacitor columns")
    plate_y = min((row * CAP_PITCH + CAP_SIDE / 2 for (place, row), nets in grid.items() if place == column and nets[1] == "vcm"),
                  key=lambda y: abs(y - vcm.y))
    sheet.stack(vcm.x, vcm.y, "metal1", "metal3")
    sheet.wire("vcm", "metal3", [(vcm.x, vcm.y), (vcm.x, plate_y)], 0.4)
    sheet.stack(vcm.x, plate_y, "metal3", "metal5")
    sheet.pin("vcm", "metal3", vcm.x - 0.2, vcm.y - 0.2, vcm.x + 0.2, vcm.y + 0.2)

    vgn_cap = next(place for place, nets in grid.items() if nets[0] == "vgn")
    if vgn_cap[0] != 0:
        raise ValueError("bias: the vgn unit must sit on the left edge of the capacitor array")
    array_right = (CAP_COLUMNS - 1) * CAP_PITCH + CAP_SIDE

    # vgn top plate out over the left edge
    y = vgn_cap[1] * CAP_PITCH + CAP_SIDE / 2
    sheet.box((126, 0), -5.0, y - 1.0, 0.5, y + 1.0)
    sheet.stack(-4.0, y, "metal2", "topmetal1")
    tap("vgn", -4.0, y, below="metal2")

    # vcm top plates to the vcm bottom plates over the right edge
    top_row = next(row for (column, row), nets in grid.items() if nets[0] == "vcm")
    bottom_row = next(row for (column, row), nets in grid.items() if nets[1] == "vcm" and column == CAP_COLUMNS - 1)
    high, low = top_row * CAP_PITCH + CAP_SIDE / 2, bottom_row * CAP_PITCH + CAP_SIDE / 2
    sheet.box((126, 0), array_right - 0.5, high - 1.0, array_right + 4.5, high + 1.0)
    sheet.box((126, 0), array_right + 2.5, low - 1.0, array_right + 4.5, high + 1.0)
    sheet.box((67, 0), array_right, low - 0.5, array_right + 4.0, low + 0.5)
    sheet.stack(array_right + 3.5, low, "metal5", "topmetal1")

    # vdd top plates out under the bottom edge, vss and vgp bottom plates straight down
    sheet.box((126, 0), spine_x["vdd"] - 1.0, -4.5, spine_x["vdd"] + 1.0, 0.5)
    sheet.stack(spine_x["vdd"], -3.5, "metal3", "topmetal1")
    spine["vdd"].append(-3.5)
    vss_row = next(row for (column, row), nets in grid.items() if nets[1] == "vss" and column == CAP_COLUMNS - 1)
    sheet.stack(spine_x["vss"], vss_row * CAP_PITCH + 2.0, "metal3", "metal5")
    spine["vss"].append(vss_row * CAP_PITCH + 2.0)
    vgp_row = next(row for (column, row), nets in grid.items() if nets[1] == "vgp")
    sheet.stack(spine_x["vgp"], vgp_row * CAP_PITCH + CAP_SIDE / 2, "metal3", "metal5")
    spine["vgp"].append(vgp_row * CAP_PITCH + CAP_SIDE / 2)

    # substrate ties
    for x, bottom, top in ((left - 2.19, 2.9, 26.5), (left + 25.6, 2.9, 12.4), (core_right + 0.73, 2.9, 12.4)):
        tie = sheet.device("ptap1", {"w": "0.78u", "l": f"{top - bottom:.2f}u"}, x, bottom)
        for net, y in list(tracks):
            if net == "vss" and bottom + 0.3 < y < top - 0.3:
                tap("vss", tie.metal1[0].center().x, y)

    # tracks and spine
    for (net, y), xs in tracks.items():
        x = spine_x[net]
        sheet.wire(net, "metal2", [(min(xs + [x]), y), (max(xs + [x]), y)], 0.3)
        sheet.stack(x, y, "metal2", "metal3")
        spine[net].append(y)
    for net, ys in spine.items():
        sheet.wire(net, "metal3", [(spine_x[net], min(ys)), (spine_x[net], max(ys))], 0.3)
    for net in ("vss", "vdd", "vbn", "vgn", "vgp"):
        x, y = spine_x[net], (min(spine[net]) + max(spine[net])) / 2
        sheet.pin(net, "metal3", x - 0.15, y - 0.5, x + 0.15, y + 0.5)
    return sheet.cell


CELLS = {
    "clamp": draw_clamp,
    "ota": draw_ota,
    "bias": draw_bias,
}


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
