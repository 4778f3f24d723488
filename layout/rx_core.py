#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# device sizes, um (w, l) for rppd and MOS, side for cap_cmim, as in the schematics
FILTER = {
    "r1": (8.0, 1.89),
    "r2": (8.0, 2.96),
    "c1": 5.45,
    "c2": 3.69,
}
MIXER = {
    "r1": (0.5, 5.77),
    "r2": (0.5, 5.77),
    "r3": (0.5, 7.0),
    "r4": (0.7, 0.5),
    "r5": (0.7, 0.5),
    "r6": (0.5, 4.63),
    "r7": (4.0, 0.5),
    "r8": (4.0, 0.5),
    "r9": (6.9, 0.5),
    "r10": (6.9, 0.5),
    "c1": 14.0,
    "c2": 14.0,
    "c3": 14.0,
    "c4": 12.0,
    # name: (type, w, l, fingers)
    "m1": ("nmosHV", 10.0, 0.45, 1),
    "m2": ("nmosHV", 290.0, 0.45, 10),
    "m3": ("nmosHV", 3.7, 0.45, 1),
    "m4": ("nmosHV", 4.4, 0.45, 1),
    "m5": ("nmosHV", 20.0, 0.45, 2),
    "m6": ("pmosHV", 4.0, 0.45, 1),
    "m7": ("pmosHV", 16.0, 0.45, 2),
    "m8": ("pmosHV", 6.0, 0.45, 1),
    "m9": ("nmosHV", 0.3, 3.0, 1),
    "m10": ("pmosHV", 2.0, 0.45, 1),
    "m11": ("pmosHV", 20.0, 0.45, 2),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_TECH = os.environ.get("KLAYOUT_PATH", os.path.join(PDK, "libs.tech", "klayout"))

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

WIRE = 0.4


def load_pcells():
    base = os.path.join(KLAYOUT_TECH, "python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


# one cell, drawn in um
class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, layer, points, width=WIRE):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"diagonal {layer} segment {xa},{ya} {xb},{yb}")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    # via stack from metal low to metal high, with minimum pads
    def via(self, x, y, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            metal = METALS[level]
            if metal == "tm1":
                self.box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            elif metal == "m5" and last == METALS.index("tm1"):
                self.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            else:
                self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for level in range(first, last):
            if VIAS[level] == "topvia1":
                self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            else:
                self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, x, y))
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# each PCell variant is made once
class Devices:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        kit = db.Layout()
        kit.read(os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        npn = layout.create_cell("npn13G2")
        npn.copy_tree(kit.cell("npn13G2"))
        self.npn = npn

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def rppd(self, w, l):
        return self.pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)

    def cmim(self, side):
        return self.pcell("cmim", w=f"{side}u", l=f"{side}u")

    def mos(self, kind, w, l, fingers):
        return self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=fingers)


# rppd: body w along x and l along y in the PCell, heads below and above; returns the head centres
def resistor(sheet, devices, size, x, y, rotation=0):
    w, l = size
    cell = devices.rppd(w, l)
    drawn = max(l, 0.5)
    trans = db.DCplxTrans(1.0, rotation, False, 0, 0)
    centre = trans * db.DPoint(w / 2, drawn / 2)
    trans = db.DCplxTrans(1.0, rotation, False, x - centre.x, y - centre.y)
    sheet.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    heads = (trans * db.DPoint(w / 2, -0.28), trans * db.DPoint(w / 2, drawn + 0.28))
    return [(head.x, head.y) for head in heads]


# cap_cmim with its MIM from x0, y0; the Metal5 bottom plate reaches 0.6 um past the MIM
def capacitor(sheet, devices, side, x0, y0):
    sheet.place(devices.cmim(side), x0, y0)
    return (x0, y0, x0 + side, y0 + side)


# TopMetal1 tab out of the top plate to a TopVia1 landing clear of the bottom plate
def top_plate(sheet, mim, side, y):
    x0, y0, x1, y1 = mim
    reach = 0.6 + 0.21 + 0.31
    if side == "right":
        x = x1 + reach
        sheet.box("tm1", x1 - 1.0, y - 0.82, x + 0.63, y + 0.82)
    else:
        x = x0 - reach
        sheet.box("tm1", x - 0.63, y - 0.82, x0 + 1.0, y + 0.82)
    sheet.via(x, y, "m5", "tm1")
    return x, y


def strips(cell, layout):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["m1"]))).merged()
    return sorted(shape.bbox().center().x * layout.dbu for shape in region.each())


# kit MOS PCell placed by trans, with its gate bar across the finger ends
def placed_mos(sheet, devices, spec, trans):
    kind, w, l, fingers = spec
    single = w / fingers
    cell = devices.mos(kind, w, l, fingers)
    xs = strips(cell, sheet.layout)
    sheet.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def at(u, v):
        point = trans * db.DPoint(u, v)
        return point.x, point.y

    def rect(layer, u0, v0, u1, v1):
        sheet.box(layer, *at(u0, v0), *at(u1, v1))

    gates = xs[0] + 0.19, xs[-1] - 0.19
    rect("gatpoly", gates[0], single + 0.10, gates[1], single + 0.80)
    rect("m1", gates[0] - 0.2, single + 0.20, gates[1] + 0.2, single + 0.75)
    pitch = xs[1] - xs[0]
    for k in range(fingers):
        u = xs[k] + pitch / 2
        rect("cont", u - 0.08, single + 0.25, u + 0.08, single + 0.41)
    return xs, single, gates, at, rect


# MOS with its active edge at gate_y and the gate bar beyond it; sources (even strips) run to
# Metal1 at rail_y, drains (odd strips) join on a Metal2 bar; flip puts the gate below
def mos(sheet, devices, spec, x, gate_y, rail_y, flip=False):
    single = spec[1] / spec[3]
    sign = -1 if flip else 1
    trans = db.DCplxTrans(1.0, 0, flip, x, gate_y - sign * single)
    xs, single, gates, at, rect = placed_mos(sheet, devices, spec, trans)

    # sources
    rail_v = (rail_y - trans.disp.y) * sign
    for u in xs[0::2]:
        rect("m1", u - 0.08, 0.0, u + 0.08, rail_v)

    # drains; a short finger takes its via outside the active area, on the rail side
    drain_v = single / 2 if single >= 1.0 else -0.6
    drains = xs[1::2]
    for u in drains:
        if drain_v < 0:
            rect("m1", u - 0.08, drain_v - 0.2, u + 0.08, 0.0)
        rect("m1", u - 0.145, drain_v - 0.2, u + 0.145, drain_v + 0.2)
        sheet.via(*at(u, drain_v), "m1", "m2")
    rect("m2", drains[0] - 0.2, drain_v - 0.2, drains[-1] + 0.2, drain_v + 0.2)

    return {
        "gate": at((gates[0] + gates[1]) / 2, single + 0.55),
        "gate_span": (at(gates[0] - 0.2, 0)[0], at(gates[1] + 0.2, 0)[0]),
        "drain": [at(u, drain_v) for u in drains],
        "active": (at(0, 0), at(xs[-1] + 0.15, single)),
        "diode": lambda: [rect("m1", u - 0.08, single, u + 0.08, single + 0.3) for u in drains],
    }


# long-finger MOS turned on its side: fingers run along x from the gate bar on the left to the
# source rail on the right, drains meet on a Metal2 bar half way, the gate rises to gate_y
# the extraction makes one device of each finger, so few long fingers keep the netlist short
def mos_sideways(sheet, devices, spec, x, y, gate_y):
    single = spec[1] / spec[3]
    right = x + single + 1.0
    trans = db.DCplxTrans(1.0, 90, False, right, y)
    xs, single, gates, at, rect = placed_mos(sheet, devices, spec, trans)

    # gate bar carried up to the gate line
    rect("m1", gates[1], single + 0.20, gate_y - y + 0.2, single + 0.75)

    # sources to a Metal1 rail that drops to the vee rail at y = 0
    rail = 0.8
    for u in xs[0::2]:
        rect("m1", u - 0.08, 0.0, u + 0.08, -rail)
    sheet.box("m1", right + rail - 0.2, 0.0, right + rail + 0.2, y + xs[-1] + 0.08)

    # drains on one Metal2 bar half way along the fingers
    drains = xs[1::2]
    for u in drains:
        rect("m1", u - 0.145, single / 2 - 0.2, u + 0.145, single / 2 + 0.2)
        sheet.via(*at(u, single / 2), "m1", "m2")
    rect("m2", drains[0] - 0.2, single / 2 - 0.2, drains[-1] + 0.2, single / 2 + 0.2)

    left = right - single - 0.8
    return {
        "gate": (left + 0.35, gate_y),
        "gate_span": (left - 0.05, right),
        "drain": [at(u, single / 2) for u in drains],
        "active": ((right - single, y), (right + rail + 0.2, y + xs[-1] + 0.15)),
    }


# the kit's fixed npn13G2, emitter at x, y; mirror turns base and collector strips over
def npn(sheet, devices, x, y, mirror=False):
    sheet.place(devices.npn, x, y, mirror=mirror)
    sign = -1 if mirror else 1
    return {"emitter": (x, y), "base_y": y - sign * 1.14, "collector_y": y + sign * 1.13}


# base or collector strip extended sideways to a via stack 1.6 um off the emitter
def pin_out(sheet, hbt, terminal, side, low, high):
    x, _ = hbt["emitter"]
    y = hbt[f"{terminal}_y"]
    reach = 1.6 if side == "right" else -1.6
    sheet.box("m1", x, y - 0.12, x + reach + (0.2 if reach > 0 else -0.2), y + 0.12)
    sheet.via(x + reach, y, low, high)
    return x + reach, y


# filter: four slices in a pinwheel, slice k turned by -90k degrees about the centre
# slice k holds r1k, c1k, r2k, c2k; its c2 reaches across a channel to the branch of slice k-1
OUTPUTS = ["ip", "qn", "in", "qp"]
R_INPUT = ["inp", "inp", "inn", "inn"]
C_INPUT = ["inn", "inp", "inp", "inn"]
CHANNEL = 2.5
HALF = 1.2
ARM = 15.2
LINE = 0.3
# both feed lines run stacked on the channel centre, so a tap to either is drawn alike
FEED = {"inp": ("m4", CHANNEL), "inn": ("m2", CHANNEL)}


def turn(k, point):
    x, y = point
    for _ in range(k % 4):
        x, y = y, -x
    return x, y


def draw_slice(layout, devices):
    sheet = Sheet(layout, "ppf_slice")
    w1, l1 = FILTER["r1"]
    w2, l2 = FILTER["r2"]
    s1, s2 = FILTER["c1"], FILTER["c2"]
    bottom = CHANNEL + HALF
    right = CHANNEL - HALF - 0.2
    cap_edge = -7.8
    geometry = {}

    # capacitor column, stage 1 below stage 2
    c1 = capacitor(sheet, devices, s1, cap_edge - 0.6 - s1, bottom + 0.6)
    c2 = capacitor(sheet, devices, s2, cap_edge - 0.6 - s2, c1[3] + 1.8)
    link = top_plate(sheet, c2, "right", (c2[1] + c2[3]) / 2)
    # the link lands on the bridge of the next slice, which is this bridge turned by 90 degrees,
    # so the bridge sits as high as the link lies left of the centre
    branch_y = -link[0]

    # resistor column, stage 1 below stage 2, joined by the branch bridge
    head = branch_y - 0.3
    r1 = resistor(sheet, devices, FILTER["r1"], right - w1 / 2, head - 0.28 - l1 / 2)
    head = branch_y + 0.3
    r2 = resistor(sheet, devices, FILTER["r2"], right - w2 / 2, head + 0.28 + l2 / 2)
    r1_in, r1_branch = sorted(r1, key=lambda h: h[1])
    r2_branch, r2_out = sorted(r2, key=lambda h: h[1])
    left = right - min(w1, w2) + 0.02
    sheet.box("m1", left, r1_branch[1] - 0.15, right - 0.02, r2_branch[1] + 0.15)
    drop = left + 0.4

    # branch: stage 1 capacitor bottom plate onto the bridge
    sheet.box("m5", cap_edge - 0.2, branch_y - 0.2, drop + 0.2, branch_y + 0.2)
    sheet.via(drop, branch_y, "m1", "m5")

    # output: stage 2 capacitor bottom plate onto the resistor head, the output on the diagonal
    out_y = r2_out[1]
    sheet.box("m5", cap_edge - 0.2, out_y - 0.2, drop + 0.2, out_y + 0.2)
    sheet.via(drop, out_y, "m1", "m5")
    sheet.via(-out_y, out_y, "m4", "m5")
    geometry["output"] = (-out_y, out_y)

    # stage 2 capacitor top plate across the channel to the branch bridge of slice k-1
    sheet.via(*link, "m3", "m5")
    land = (link[0], 0.6)
    sheet.wire("m3", [link, land])
    sheet.via(*land, "m1", "m3")

    # input taps start here; each slice picks its own feed line
    geometry["r_tap"] = (left + 1.9, r1_in[1])
    sheet.via(*geometry["r_tap"], "m1", "m3")
    landing = top_plate(sheet, c1, "left", (c1[1] + c1[3]) / 2)
    sheet.via(*landing, "m3", "m5")
    geometry["c_tap"] = landing

    # dummy at the outer end of the resistor column, both heads on a substrate tie
    dummy = resistor(sheet, devices, FILTER["r2"], right - w2 / 2, out_y + 0.6 + 0.28 + l2 / 2)
    low, high = sorted(dummy, key=lambda h: h[1])
    edge = right - w2 + 0.02
    sheet.box("m1", edge, low[1] - 0.15, edge + 0.3, high[1] + 0.15)
    # tie diffusion and its pSD keep 0.31 um from the dummy's EXTBlock (EXTB.c)
    tie = edge - 0.2 - 0.31 - 0.05 - 0.78
    sheet.place(devices.pcell("ptap1", w="0.78u", l="0.78u"), tie, high[1] - 0.39)
    sheet.box("m1", tie + 0.14, high[1] - 0.15, edge + 0.3, high[1] + 0.15)

    # feed lines: with the turned copies they close into two square rings with four arms
    for name, (layer, y) in FEED.items():
        sheet.wire(layer, [(-ARM, y), (y, y)], LINE)
    return sheet, geometry


def draw_filter(layout, devices):
    sheet = Sheet(layout, "ppf")
    piece, geometry = draw_slice(layout, devices)
    for k in range(4):
        sheet.place(piece.cell, 0, 0, rotation=-90 * k)

    # input taps, straight across to the chosen feed line
    for k in range(4):
        for tap, net in ((geometry["r_tap"], R_INPUT[k]), (geometry["c_tap"], C_INPUT[k])):
            layer, y = FEED[net]
            end = (tap[0], y)
            sheet.wire("m3", [turn(k, tap), turn(k, end)])
            sheet.via(*turn(k, end), *sorted(("m3", layer), key=METALS.index))
    outputs = {OUTPUTS[k]: turn(k, geometry["output"]) for k in range(4)}
    ports = {net: (-ARM + 0.3, y) for net, (layer, y) in FEED.items()}
    return sheet, outputs, ports


# mixer heights: gm bases on the filter rows, p half above the mixer centre line
ROW_P, ROW_N, MID = 22.5, 7.5, 15.0
TOP = 38.0
RAIL = 1.3


def draw_mixer(layout, devices):
    sheet = Sheet(layout, "rf_mixer")
    m = MIXER
    ports = {}
    cx = 5.0
    qx1, qx2 = cx + 10.0, cx + 18.0
    xr = qx2 + 7.0
    gm_p, gm_n = ROW_P - 1.14, ROW_N + 1.14

    # gm pair, p device mirrored so both collectors face the centre line
    q1 = npn(sheet, devices, cx, gm_p, mirror=True)
    q2 = npn(sheet, devices, cx, gm_n)
    ports["inp"] = (0.75, ROW_P)
    ports["inn"] = (0.75, ROW_N)
    for row, size in ((ROW_P, m["r1"]), (ROW_N, m["r2"])):
        sheet.box("m1", 0.55, row - 0.2, cx - 0.9, row + 0.2)
        sheet.via(0.75, row, "m1", "m4")
        # base feed resistor, its outer head on the base line
        reach = 0.28 + size[1] / 2
        centre = row - reach if row > MID else row + reach
        heads = resistor(sheet, devices, size, 0.75, centre)
        inner = min(heads, key=lambda h: abs(h[1] - MID))
        sheet.via(*inner, "m1", "m2")
        sheet.wire("m2", [inner, (0.75, MID)])
    sheet.via(0.75, MID, "m2", "m4")
    sheet.wire("m4", [(0.75, MID), (xr + 2.2, MID)])

    # degeneration and tail line
    for hbt, size in ((q1, m["r9"]), (q2, m["r10"])):
        x, y = hbt["emitter"]
        left, right = sorted(resistor(sheet, devices, size, x + 4.9, y, rotation=90))
        sheet.via(*left, "m1", "m2")
        sheet.wire("m2", [(x + 0.9, y), left])
        sheet.via(*right, "m1", "m3")
        tail_x = right[0]
    sheet.wire("m3", [(tail_x, gm_p), (tail_x, 3.0)])
    sheet.via(tail_x, 3.0, "m3", "m4")

    # quad, top row mirrored like q1
    q3 = npn(sheet, devices, qx1, gm_p, mirror=True)
    q4 = npn(sheet, devices, qx2, gm_p, mirror=True)
    q5 = npn(sheet, devices, qx1, gm_n)
    q6 = npn(sheet, devices, qx2, gm_n)
    outer_p, outer_n = qx1 - 1.6, qx2 + 1.6
    for gm, quads, track in ((q1, (q3, q4), 16.5), (q2, (q5, q6), 13.5)):
        collector = pin_out(sheet, gm, "collector", "right", "m1", "m3")
        sheet.wire("m3", [collector, (collector[0], track)])
        sheet.via(collector[0], track, "m3", "m4")
        for quad in quads:
            x, y = quad["emitter"]
            sheet.via(x, y, "m2", "m3")
            sheet.wire("m3", [(x, y), (x, track)])
            sheet.via(x, track, "m3", "m4")
        # the track runs on past outn as it runs past outp, so both outputs cross it alike
        sheet.wire("m4", [(collector[0], track), (outer_n + 1.0, track)])

    # outputs leave upwards on the outer sides, one column each; the lo lines stay between them
    # each column reaches as far below the bottom row as above the top row, so the quad bases
    # of both rows see it alike
    column_foot = 2 * MID - 26.0
    for upper, lower, side, name in ((q3, q5, "left", "outp"), (q4, q6, "right", "outn")):
        a = pin_out(sheet, upper, "collector", side, "m1", "m3")
        pin_out(sheet, lower, "collector", side, "m1", "m3")
        sheet.wire("m3", [(a[0], column_foot), (a[0], TOP)])
        ports[name] = (a[0], TOP)

    # lo lines cross at the centre line: lo_p from q3 down to q6, lo_n from q5 up to q4
    # lo_p changes columns on Metal1 and lo_n on Metal2, so each runs the same Metal3 columns
    lo_p_top = pin_out(sheet, q3, "base", "right", "m1", "m3")
    lo_p_bottom = pin_out(sheet, q6, "base", "left", "m1", "m3")
    lo_n_bottom = pin_out(sheet, q5, "base", "right", "m1", "m3")
    lo_n_top = pin_out(sheet, q4, "base", "left", "m1", "m3")
    inner_p, inner_n = lo_p_top[0], lo_p_bottom[0]
    turn_p, turn_n, landing_p = MID + 0.6, MID - 0.1, MID - 0.8
    sheet.wire("m3", [lo_p_top, (inner_p, turn_p)])
    sheet.via(inner_p, turn_p, "m1", "m3")
    sheet.wire("m1", [(inner_p, turn_p), (inner_n, turn_p), (inner_n, landing_p)])
    sheet.via(inner_n, landing_p, "m1", "m3")
    sheet.wire("m3", [(inner_n, landing_p), lo_p_bottom])
    sheet.wire("m3", [lo_n_bottom, (inner_p, turn_n)])
    sheet.via(inner_p, turn_n, "m2", "m3")
    sheet.wire("m2", [(inner_p, turn_n), (inner_n, turn_n)])
    sheet.via(inner_n, turn_n, "m2", "m3")
    sheet.wire("m3", [(inner_n, turn_n), lo_n_top])

    # lo feeds: stopper to the coupling cap, bias resistor to the quad line
    # each feed line starts past outp as far as it runs past outn, so it crosses both outputs alike
    bias_quad_x = xr - 1.9
    stub = outer_p - (xr - 1.0 - outer_n)
    for line_y, stop_y, size_stop, size_bias, upper in (
            (19.0, 20.0, m["r8"], m["r5"], True),
            (11.0, 10.0, m["r7"], m["r4"], False)):
        sheet.via(inner_n, line_y, "m3", "m4")
        sheet.wire("m4", [(stub, line_y), (xr - 1.0, line_y)])
        sheet.via(xr - 1.0, line_y, "m3", "m4")
        sheet.wire("m3", [(xr - 1.0, line_y), (xr - 1.0, stop_y)])
        sheet.via(xr - 1.0, stop_y, "m2", "m3")
        left, right = sorted(resistor(sheet, devices, size_stop, xr + 0.55, stop_y, rotation=90))
        sheet.via(*left, "m1", "m2")
        sheet.wire("m2", [(xr - 1.0, stop_y), left])
        l = size_bias[1]
        centre = line_y + 0.28 + l / 2 if upper else line_y - 0.28 - l / 2
        heads = sorted(resistor(sheet, devices, size_bias, xr - 2.75, centre), key=lambda h: h[1])
        near, far = (heads[0], heads[1]) if upper else (heads[1], heads[0])
        sheet.via(*near, "m1", "m4")
        sheet.via(*far, "m1", "m2")
        sheet.wire("m2", [far, (bias_quad_x, far[1])])
        sheet.via(bias_quad_x, far[1], "m2", "m3")
        if upper:
            top_far = far[1]
            stop_n = right
            # 1-um stub past the stopper: it brings lo_n up to the load of lo_p
            sheet.wire("m3", [(xr - 1.0, stop_y), (xr - 1.0, stop_y + 1.0)])
        else:
            stop_p = right
    sheet.wire("m3", [(bias_quad_x, top_far), (bias_quad_x, 5.0)])
    sheet.via(bias_quad_x, 5.0, "m3", "m4")

    # bias rows start right after the lo feeds, so the tail device sits close to the gm pair
    region = xr + 4.0
    riser = xr + 2.2
    supply = xr + 3.2
    sheet.box("m1", -0.5, -RAIL, region, RAIL)

    # nmos row near the axis, gates up, tail first
    x = region
    nmos = {}
    nmos["m2"] = mos_sideways(sheet, devices, m["m2"], x, 2.0, 12.55)
    x = nmos["m2"]["active"][1][0] + 2.0
    for name in ("m1", "m3", "m4", "m5", "m9"):
        nmos[name] = mos(sheet, devices, m[name], x, 12.0, 0.0)
        x = nmos[name]["active"][1][0] + 2.2
    nmos_end = x
    sheet.box("tgo", region - 0.5, 1.3, nmos_end - 1.7, 13.3)
    nmos["m1"]["diode"]()
    sheet.box("m1", nmos["m2"]["gate_span"][0], 12.2, nmos["m4"]["gate_span"][1], 12.75)
    for x in range(int(region + 1), int(nmos_end), 6):
        sheet.place(devices.pcell("ptap1", w="0.78u", l="0.78u"), x, 0.2)

    # ibias crosses the axis to the mirrored mixer
    ibias_x = nmos["m2"]["active"][1][0] + 1.1
    sheet.via(ibias_x, 12.55, "m1", "m3")
    sheet.wire("m3", [(ibias_x, 12.55), (ibias_x, -0.6)])
    ports["ibias"] = (ibias_x, 0.0)

    # tail from its nearest drain, quad line sink
    drain = nmos["m2"]["drain"][0]
    sheet.wire("m4", [(tail_x, 3.0), (drain[0], 3.0)])
    sheet.via(drain[0], 3.0, "m3", "m4")
    sheet.wire("m3", [(drain[0], 3.0), drain])
    sheet.via(*drain, "m2", "m3")
    drain = nmos["m3"]["drain"][0]
    sheet.via(drain[0], 5.0, "m3", "m4")
    sheet.wire("m3", [(drain[0], 5.0), (drain[0], 27.3)])
    sheet.via(*drain, "m2", "m3")
    bias_quad_column = drain[0]

    # pmos row, gates down
    x = region + 0.5
    pmos = {}
    for name in ("m6", "m7", "m8", "m10"):
        pmos[name] = mos(sheet, devices, m[name], x, 16.0, 27.3, flip=True)
        x = pmos[name]["active"][1][0] + 2.3
    vcc_tap = x
    sheet.place(devices.pcell("ntap1", w="1u", l="1u"), vcc_tap, 24.5)
    sheet.box("m1", vcc_tap + 0.3, 25.0, vcc_tap + 0.7, 27.3)
    sheet.box("nwell", region - 0.15, 15.38, vcc_tap + 1.65, 26.7)
    sheet.box("m1", supply - 0.2, 27.0, vcc_tap + 1.0, 27.6)
    sheet.box("tgo", region - 0.4, 14.6, vcc_tap + 1.9, 26.95)
    pmos["m6"]["diode"]()
    sheet.box("m1", pmos["m6"]["gate_span"][0], 15.25, pmos["m8"]["gate_span"][1], 15.8)

    # vcc rail down to the axis
    sheet.via(supply, 27.3, "m1", "m3")
    sheet.wire("m3", [(supply, 27.3), (supply, 0.0)])
    sheet.via(supply, 0.0, "m3", "m4")

    # quad line feed
    r3_x = vcc_tap + 4.5
    low, high = sorted(resistor(sheet, devices, m["r3"], r3_x, 16.8 + m["r3"][1] / 2), key=lambda h: h[1])
    sheet.box("m1", r3_x - 0.2, high[1], r3_x + 0.2, 27.6)
    sheet.box("m1", vcc_tap + 0.5, 27.0, r3_x + 0.2, 27.6)
    sheet.via(*low, "m1", "m3")
    sheet.wire("m3", [low, (low[0], 5.0)])
    sheet.via(low[0], 5.0, "m3", "m4")

    # gm line clamp in its own well, on the quad line
    x = r3_x + 3.5
    pmos["m11"] = mos(sheet, devices, m["m11"], x, 16.0, 27.3, flip=True)
    tap = pmos["m11"]["active"][1][0] + 1.3
    sheet.place(devices.pcell("ntap1", w="1u", l="1u"), tap, 24.5)
    sheet.box("m1", tap + 0.3, 25.0, tap + 0.7, 27.3)
    sheet.box("nwell", x - 0.62, 15.38, tap + 1.65, 26.7)
    sheet.box("tgo", x - 0.9, 14.6, tap + 1.9, 26.95)
    sheet.box("m1", x - 0.2, 27.0, bias_quad_column + 0.2, 27.6)
    sheet.via(bias_quad_column, 27.3, "m1", "m3")
    gm_clamp = pmos["m11"]["drain"][0]
    sheet.wire("m3", [(gm_clamp[0], 30.0), (gm_clamp[0], pmos["m11"]["gate"][1])])
    sheet.via(*gm_clamp, "m2", "m3")
    sheet.via(gm_clamp[0], pmos["m11"]["gate"][1], "m1", "m3")

    # gm line rises over the pmos row
    sheet.via(riser, MID, "m3", "m4")
    sheet.wire("m3", [(riser, MID), (riser, 30.0)])
    sheet.via(riser, 30.0, "m3", "m4")
    for name in ("m7", "m10"):
        drain = pmos[name]["drain"][0]
        column = drain[0] + (0.9 if name == "m10" else 0.0)
        sheet.wire("m2", [drain, (column, drain[1])])
        sheet.via(column, drain[1], "m2", "m3")
        sheet.wire("m3", [(column, drain[1]), (column, 30.0)])
        sheet.via(column, 30.0, "m3", "m4")
    sheet.via(gm_clamp[0], 30.0, "m3", "m4")

    # gate_p: sink drain to the pmos mirror gates
    drain = nmos["m4"]["drain"][0]
    sheet.via(*drain, "m2", "m3")
    sheet.wire("m3", [drain, (drain[0], 14.0)])
    sheet.via(drain[0], 14.0, "m3", "m4")
    gate_x = (pmos["m7"]["active"][1][0] + pmos["m8"]["active"][0][0]) / 2
    sheet.wire("m4", [(drain[0], 14.0), (gate_x, 14.0), (gate_x, pmos["m8"]["gate"][1])])
    sheet.via(gate_x, pmos["m8"]["gate"][1], "m1", "m4")

    # enable: detector drain, pull-down, foot switch gate, pull-up gate
    drain = nmos["m9"]["drain"][0]
    sheet.via(*drain, "m2", "m3")
    sheet.wire("m3", [drain, (drain[0], 13.2)])
    sheet.via(drain[0], 13.2, "m3", "m4")
    enable_drain = pmos["m8"]["drain"][0]
    sheet.wire("m4", [(drain[0], 13.2), (enable_drain[0], 13.2)])
    sheet.via(enable_drain[0], 13.2, "m3", "m4")
    sheet.wire("m3", [(enable_drain[0], 13.2), enable_drain])
    sheet.via(*enable_drain, "m2", "m3")
    for device in (nmos["m5"], pmos["m10"]):
        gate = device["gate"]
        sheet.via(*gate, "m1", "m3")
        sheet.wire("m3", [gate, (gate[0], 13.2)])
        sheet.via(gate[0], 13.2, "m3", "m4")

    # detector gate on vcc
    gate = nmos["m9"]["gate"]
    sheet.via(*gate, "m1", "m3")
    sheet.wire("m3", [gate, (gate[0], 0.0)])
    sheet.via(gate[0], 0.0, "m3", "m4")

    # replica: foot switch, resistor, diode
    foot = nmos["m5"]["drain"][0]
    r6_x = nmos_end + 1.0
    low, high = sorted(resistor(sheet, devices, m["r6"], r6_x, 7.0 + 0.28 + m["r6"][1] / 2), key=lambda h: h[1])
    sheet.wire("m2", [foot, (r6_x, foot[1])])
    sheet.via(*low, "m1", "m2")
    q7 = npn(sheet, devices, r6_x + 4.5, 18.0)
    sheet.via(*high, "m1", "m2")
    sheet.wire("m2", [high, (high[0], 18.0), (r6_x + 4.5 - 0.9, 18.0)])
    base = pin_out(sheet, q7, "base", "right", "m1", "m1")
    collector = pin_out(sheet, q7, "collector", "right", "m1", "m4")
    sheet.box("m1", base[0] - 0.2, base[1], collector[0] + 0.2, collector[1])
    sheet.wire("m4", [collector, (collector[0], 30.0)])

    # coupling and bypass capacitors at the far end: the lo pair on top, the upper feed (lo_n)
    # to the left one and the lower feed (lo_p) to the right one
    caps = r6_x + 4.5 + 3.35 + 1.5
    lo_y = 21.4
    lon_cap = capacitor(sheet, devices, m["c2"], caps + 0.6, lo_y)
    lop_cap = capacitor(sheet, devices, m["c1"], caps + 18.6, lo_y)
    c3 = capacitor(sheet, devices, m["c3"], caps + 0.6, 1.2)
    # top edge in line with c3, so both lo caps face a bypass cap across the same gap
    c4 = capacitor(sheet, devices, m["c4"], caps + 18.6, c3[3] - m["c4"])

    # both coupling nodes run on Metal5 through the gap between the cap rows and rise into the
    # left edge of their plates, so each lo cap sees its own node arrive alike
    couple_n_y, couple_p_y = lo_y - 1.4, c3[3] + 2.0
    rise_n, rise_p = lon_cap[0] - 0.4, lop_cap[0] - 0.4
    sheet.via(*stop_n, "m1", "m5")
    sheet.wire("m5", [stop_n, (rise_n, couple_n_y), (rise_n, lo_y)])
    sheet.via(*stop_p, "m1", "m5")
    sheet.wire("m5", [stop_p, (stop_p[0], couple_p_y), (rise_p, couple_p_y), (rise_p, lo_y)])

    # vcc shield between the two runs: side by side they loaded each other rather than ground,
    # which leaves the common mode undamped, and the quad bases then fell below zero ohm
    shield_y = (couple_n_y + couple_p_y) / 2
    sheet.via(supply, shield_y, "m3", "m5")
    sheet.wire("m5", [(supply, shield_y), (rise_p - 1.0, shield_y)])

    # lo_p rises further and runs on past lon, so lo_n widens upwards over the bias rows to
    # carry the same extracted load
    sheet.box("m5", stop_n[0], couple_n_y - WIRE / 2, caps - 1.0, couple_n_y + WIRE / 2 + 2.75)

    # lo inputs on TopMetal1, straight up to the top edge, one length for both
    right_edge = lop_cap[2] + 2.5
    for cap, name in ((lon_cap, "lon"), (lop_cap, "lop")):
        x = (cap[0] + cap[2]) / 2
        sheet.box("tm1", x - 0.82, cap[3] - 1.0, x + 0.82, TOP)
        ports[name] = (x, TOP - 0.82)

    # quad line bypass to vcc
    landing = top_plate(sheet, c3, "right", 5.0)
    sheet.via(*landing, "m4", "m5")
    sheet.wire("m4", [(bias_quad_x, 5.0), (landing[0], 5.0)])
    # the tab reaches the axis, where the mirrored mixer draws the same via
    x = (c3[0] + c3[2]) / 2
    sheet.box("m5", x - 0.2, -0.2, x + 0.2, c3[1])
    sheet.via(x, 0.0, "m4", "m5")

    # gm line bypass to vee, its line comes down from the top
    landing = top_plate(sheet, c4, "right", c4[3] - 1.4)
    sheet.via(*landing, "m3", "m5")
    sheet.wire("m3", [landing, (landing[0], 30.0)])
    sheet.via(landing[0], 30.0, "m3", "m4")
    sheet.wire("m4", [(riser, 30.0), (landing[0], 30.0)])
    x = (c4[0] + c4[2]) / 2 + 3.0
    sheet.box("m5", x - 0.2, 1.1, x + 0.2, c4[1])
    sheet.via(x, 1.1, "m1", "m5")

    # rails: vee on Metal1 and vcc on Metal4 along the axis, shared with the mirrored mixer
    sheet.box("m1", region, -RAIL, right_edge, RAIL)
    sheet.wire("m4", [(supply - 0.5, 0.0), (right_edge, 0.0)], 1.0)
    ports["vee"] = (right_edge - 1.0, 0.0)
    ports["vcc"] = (right_edge - 3.0, 0.0)
    return sheet, ports


# core ports of each mixer copy: mixer port, I name, Q name, layer
MIXER_PORTS = [
    ("lop", "loip", "loqp", "tm1"),
    ("lon", "loin", "loqn", "tm1"),
    ("outp", "ifip", "ifqp", "m3"),
    ("outn", "ifin", "ifqn", "m3"),
]


def draw_core(layout, devices):
    top = Sheet(layout, "rx_core")
    ppf, outputs, feed = draw_filter(layout, devices)
    mixer, ports = draw_mixer(layout, devices)
    top.place(ppf.cell, 0, 0)
    lane = ARM + 0.7
    origin = lane + 3.9
    top.place(mixer.cell, origin, 0)
    top.place(mixer.cell, origin, 0, mirror=True)
    base_x = origin + ports["inp"][0]

    # filter outputs to the gm bases, all four of one length: ip and qp go straight, in and qn
    # turn out and back by half the gm row pitch because their rows lie nearer the axis
    # every output leaves the filter on Metal4
    for name, row in (("ip", ROW_P), ("qp", -ROW_P)):
        x, y = outputs[name]
        top.wire("m4", [(x, y), (x, row), (base_x, row)])

    # in and qn cross once, each in its own lane between vee shields
    detour = (ROW_P - ROW_N) / 2
    for name, sign, column in (("in", 1, lane + 1.0), ("qn", -1, lane + 3.0)):
        x, y = outputs[name]
        low = y - sign * detour
        path = [(x, y), (ARM - 1.5, y), (ARM - 1.5, low), (column, low),
                (column, sign * ROW_N), (base_x, sign * ROW_N)]
        for (xa, ya), (xb, yb) in zip(path, path[1:]):
            layer = "m4" if ya == yb else "m3"
            top.wire(layer, [(xa, ya), (xb, yb)])
        for point in path[1:-1]:
            top.via(*point, "m3", "m4")
    for shield in (lane, lane + 2.0, lane + 4.0):
        top.wire("m3", [(shield, -ROW_P - 1.0), (shield, ROW_P + 1.0)])
        top.via(shield, 0.0, "m1", "m3")
    top.box("m1", lane - 0.2, -RAIL, origin, RAIL)

    # ip and qp get shields of their own, so all four outputs carry one load: a common-mode
    # drive from the splitter turns any difference between them into image
    for row in (ROW_P, -ROW_P):
        for side in (-1.0, 1.0):
            top.wire("m4", [(outputs["ip"][0] + 4.1, row + side), (lane, row + side)])
            top.via(lane, row + side, "m3", "m4")
    for name, y in (("ip", ROW_P), ("in", ROW_N), ("qn", -ROW_N), ("qp", -ROW_P)):
        top.label("m4", "p" + name, base_x - 1.0, y)
    for name, (x, y) in feed.items():
        top.label(FEED[name][0], name, x, y)

    for port, i_name, q_name, layer in MIXER_PORTS:
        x, y = ports[port]
        top.label(layer, i_name, origin + x, y)
        top.label(layer, q_name, origin + x, -y)
    for name, layer in (("ibias", "m3"), ("vcc", "m4"), ("vee", "m1")):
        x, y = ports[name]
        top.label(layer, name, origin + x, y)
    return top


# picture layers: name, colour
PICTURE = [
    ("activ", 0x3cb371), ("gatpoly", 0xd62728), ("m1", 0x1f77b4), ("m2", 0x9467bd),
    ("m3", 0xff7f0e), ("m4", 0x17becf), ("m5", 0x8c564b), ("tm1", 0x7f7f7f),
]


def picture(layout, cell, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.clear_layers()
    for name, colour in PICTURE:
        props = lay.LayerProperties()
        props.source = "%d/%d@1" % LAYERS[name]
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("m3", "m4") else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(path, 1100, 600, 0, 0, 0, db.DBox(), False)


def main():
    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    devices = Devices(layout)
    core = draw_core(layout, devices)
    out = os.path.join(ROOT, "build", "layout", "rx_core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print(f"wrote {out}, {core.cell.dbbox().width():.1f} x {core.cell.dbbox().height():.1f} um")
    png = os.path.join(ROOT, "doc", "rx_core_layout.png")
    picture(layout, core.cell, png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
