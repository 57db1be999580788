# ----------------------------------------------------------------------------
# spuram_row.py   drawn sixteen-cell row as a unit array
# ----------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
import tempfile

import gdstk

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/spuram_row.gds"

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN_TEXT = 25
PIN_SHAPE = 2

VIA_SIZE = 0.19
VIA_PITCH = 0.41
PAD = 0.4
WIRE = 0.3
RAIL = 0.4

# ----------------------------------------------------------------------------
# Kit devices, from the SG13_dev PCells one at a time
# ----------------------------------------------------------------------------
DEVICES = {}


def device(kind, w, l, ng=1):
    name = f"{kind}_{w}_{l}_{ng}".replace(".", "p")
    DEVICES[name] = (kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return name


KLAYOUT_SCRIPT = """
import json
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
for name, (pcell, params) in json.load(open(spec)).items():
    wrapper = layout.create_cell(name)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    wrapper.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    wrapper.flatten(True)
layout.write(out)
"""


def generate():
    with tempfile.TemporaryDirectory() as folder:
        spec = os.path.join(folder, "devices.json")
        script = os.path.join(folder, "devices.py")
        json.dump(DEVICES, open(spec, "w"))
        open(script, "w").write(KLAYOUT_SCRIPT)
        env = dict(os.environ)
        env["KLAYOUT_PATH"] = os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
        path = os.path.join(folder, "devices.gds")
        subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={path}", "-r", script],
                       env=env, check=True, stdout=subprocess.DEVNULL)
        return {cell.name: cell for cell in gdstk.read_gds(path).cells}


TRIMMED = {}


def trimmed(name, l, keep):
    # Kit device whose listed strips keep their contacts over part of the
    # finger only. A summing-node strip and its neighbours then have no
    # Metal1 side by side, because that coupling is not in the model.
    key = (name, tuple(sorted(keep.items())))
    if key in TRIMMED:
        return TRIMMED[key]
    source = LIBRARY[name]
    cell = gdstk.Cell(f"{name}_t{len(TRIMMED)}")
    strips = {}
    for polygon in source.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        strip = round(((x0 + x1) / 2 - 0.15) / (l + 0.38))
        if (polygon.layer, polygon.datatype) == CONT and strip in keep:
            low, high = keep[strip]
            if low <= (y0 + y1) / 2 <= high:
                strips.setdefault(strip, []).extend([y0, y1])
                cell.add(polygon.copy())
        elif polygon.layer != METAL[1][0] or x1 - x0 > 0.2 or strip not in keep:
            cell.add(polygon.copy())
    for polygon in source.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        strip = round(((x0 + x1) / 2 - 0.15) / (l + 0.38))
        if polygon.layer == METAL[1][0] and x1 - x0 <= 0.2 and strip in keep:
            rect(cell, (polygon.layer, polygon.datatype), x0, min(strips[strip]) - 0.05, x1, max(strips[strip]) + 0.05)
    TRIMMED[key] = cell
    return cell


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high, bare=False):
    # stack of vias and pads from metal low up to metal high (6 is TopMetal1);
    # bare leaves out the lowest pad, for a landing on a narrow bar
    for level in range(low, high):
        if level == 5:
            square(cell, VIA[5], x, y, 0.42)
            square(cell, METAL[5], x, y, 0.8)
            square(cell, METAL[6], x, y, 1.8)
        else:
            square(cell, VIA[level], x, y, VIA_SIZE)
            if not (bare and level == low):
                square(cell, METAL[level], x, y, PAD)
            square(cell, METAL[level + 1], x, y, PAD)


def hwire(cell, metal, x0, x1, y, width=WIRE):
    rect(cell, METAL[metal], min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=WIRE):
    rect(cell, METAL[metal], x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def crossing(cell, x, y0, y1):
    # Metal3 line that dives to Metal2 under each summing line's vss band
    low, high = min(y0, y1), max(y0, y1)
    for center in (-SUM, SUM):
        if low < center - HOP and center + HOP < high:
            vwire(cell, 3, x, low, center - HOP)
            vwire(cell, 2, x, center - HOP, center + HOP)
            via(cell, x, center - HOP, 2, 3)
            via(cell, x, center + HOP, 2, 3)
            low = center + HOP
    vwire(cell, 3, x, low, high)


def wide_spans(x0, x1, crossings):
    # stretches of the band between the lines that cross it
    edges = [x0]
    for x in sorted(crossings):
        if x - 0.6 > edges[-1]:
            edges += [x - 0.6, x + 0.6]
        else:
            edges[-1] = x + 0.6
    edges.append(x1)
    return list(zip(edges[::2], edges[1::2]))


def shield(x0, x1, spans, windows):
    # vss band on Metal3 under the p-side summing line, narrow where a line
    # crosses it and open around each summing-node via
    shapes = [gdstk.rectangle((x0, SUM - SHIELD), (x1, SUM + SHIELD))]
    for left, right in spans:
        shapes.append(gdstk.rectangle((left, SUM - BELOW), (right, SUM + ABOVE)))
    holes = [gdstk.rectangle(*window) for window in windows]
    band = gdstk.boolean(shapes, [], "or")
    return gdstk.boolean(band, holes, "not", layer=METAL[3][0], datatype=METAL[3][1])


def label(cell, metal, text, x, y):
    layer = METAL[metal][0]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=PIN_TEXT))
    square(cell, (layer, PIN_SHAPE), x, y, 0.2)


# ----------------------------------------------------------------------------
# Transistor with its strips, gate bar and contact
# ----------------------------------------------------------------------------
class Mos:
    def __init__(self, cell, kind, w, l, ng, x, y, keep=None):
        self.kind, self.l, self.ng, self.x, self.y = kind, l, ng, x, y
        self.finger = round(w / ng, 3)
        self.top = y + self.finger
        name = device(kind, w, l, ng)
        cell.add(gdstk.Reference(trimmed(name, l, keep) if keep else LIBRARY[name], (x, y)))
        self.strips = [x + 0.15 + k * (l + 0.38) for k in range(ng + 1)]
        self.gates = [x + 0.34 + k * (l + 0.38) for k in range(ng)]
        self.width = 0.3 + ng * (l + 0.38)

    def tap(self, cell, strip, y, count=1):
        # column of Via1 on one source or drain strip, centred on y
        x = self.strips[strip]
        span = (count - 1) * VIA_PITCH / 2
        rect(cell, METAL[1], x - 0.145, y - span - 0.2, x + 0.145, y + span + 0.2)
        for k in range(count):
            square(cell, VIA[1], x, y - span + k * VIA_PITCH, VIA_SIZE)

    def gate_bar(self, cell):
        # gates joined by a poly bar beyond the far end, contact at the first gate
        y0 = self.top + 0.25
        for gx in self.gates:
            rect(cell, GATPOLY, gx, self.top, gx + self.l, y0 + 0.3)
        x = self.gates[0] + self.l / 2
        rect(cell, GATPOLY, x - 0.15, y0, max(self.gates[-1] + self.l, x + 0.15), y0 + 0.3)
        square(cell, CONT, x, y0 + 0.15, 0.16)
        square(cell, METAL[1], x, y0 + 0.15, PAD)
        return x, y0 + 0.15


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
def tap_row(cell, x0, x1, y, well):
    rect(cell, ACTIV, x0, y - 0.3, x1, y + 0.3)
    if well:
        rect(cell, NWELL, x0 - 0.4, y - 0.7, x1 + 0.4, y + 0.7)
    else:
        rect(cell, PSD, x0 - 0.1, y - 0.4, x1 + 0.1, y + 0.4)
    count = int((x1 - x0 - 0.46) / 0.4)
    for k in range(count + 1):
        square(cell, CONT, x0 + 0.23 + k * 0.4, y, 0.16)
    rect(cell, METAL[1], x0, y - 0.3, x1, y + 0.3)


# ----------------------------------------------------------------------------
# Inverter strip: vdd rail below, PMOS, gate contacts and tracks, NMOS, vss
# ----------------------------------------------------------------------------
class Strip:
    def __init__(self, cell, x0, base, stages, tracks, tall_p, tall_n, vdd_taps=True):
        self.cell = cell
        self.vdd = base
        self.p0 = base + 0.8
        self.contact = self.p0 + tall_p + 0.6
        self.track = [self.contact + 0.6 * (k + 1) for k in range(tracks)]
        top = self.track[-1] + 0.3
        self.n0 = top + 0.55
        self.vss = self.n0 + tall_n + 0.8
        self.stage = {}
        x = x0
        for name, l, wn, wp, ng, kind in stages:
            if kind == "nand_a":
                rect(cell, METAL[1], self.stage[previous]["out"] - 0.08, top + 0.15, x + 0.23, top + 0.4)
            self.stage[name] = self.column(x, l, wn, wp, ng, kind, top)
            x += self.stage[name]["width"] + 0.5
            previous = name
        self.end = x
        if vdd_taps:
            tap_row(cell, x0 - 0.4, x, self.vdd, True)
        tap_row(cell, x0 - 0.4, x, self.vss, False)
        rect(cell, PSD, x0 - 0.2, self.p0 - 0.3, x, self.p0 + tall_p + 0.3)
        rect(cell, NWELL, x0 - 0.8, self.vdd, x + 0.4, self.p0 + tall_p + 0.35)
        hwire(cell, 2, x0 - 0.4, x, self.vdd, RAIL)
        hwire(cell, 2, x0 - 0.4, x, self.vss, RAIL)
        for k in range(int((x - x0) / 2)):
            via(cell, x0 + 2 * k + 0.5, self.vdd, 1, 2)
            via(cell, x0 + 2 * k + 0.5, self.vss, 1, 2)

    def column(self, x, l, wn, wp, ng, kind, top):
        cell = self.cell
        nmos = Mos(cell, "nmos", wn, l, ng, x, self.n0)
        pmos = Mos(cell, "pmos", wp, l, ng, x, self.p0)
        for gx in nmos.gates:
            rect(cell, GATPOLY, gx, pmos.top, gx + l, self.n0)
        rect(cell, GATPOLY, x + 0.04, self.contact - 0.15, nmos.gates[-1] + l, self.contact + 0.15)
        square(cell, CONT, x + 0.19, self.contact, 0.16)
        rect(cell, METAL[1], x + 0.045, self.contact - 0.2, x + 0.335, top - 0.05)
        drains = nmos.strips[1::2]
        out = drains[-1]
        if len(drains) > 1:
            rect(cell, METAL[1], drains[0], self.contact - 0.145, out, self.contact + 0.145)
        for k, sx in enumerate(nmos.strips):
            if k % 2 == 0 and not (kind == "nand_a" and k == 0):
                rect(cell, METAL[1], sx - 0.08, nmos.top - 0.1, sx + 0.08, self.vss)
            if k % 2 == 0:
                rect(cell, METAL[1], sx - 0.08, self.vdd, sx + 0.08, self.p0 + 0.1)
        if kind == "nand_b":
            # drain of the PMOS only, reaching the fx track
            rect(cell, METAL[1], out - 0.145, self.p0, out + 0.145, self.track[1] + 0.2)
            rect(cell, METAL[1], out - 0.08, top + 0.15, out + 0.08, self.n0 + 0.1)
        else:
            for drain in drains:
                rect(cell, METAL[1], drain - 0.145, self.p0, drain + 0.145, nmos.top)
        if kind == "nand_a":
            rect(cell, METAL[1], x + 0.07, top + 0.15, x + 0.23, self.n0 + 0.1)
        return {"in": x + 0.19, "out": out, "width": nmos.width, "x": x}

    def jog(self, source, target):
        a, b = self.stage[source], self.stage[target]
        rect(self.cell, METAL[1], a["out"], self.contact - 0.145, b["in"], self.contact + 0.145)

    def strap(self, track, source, targets, ends="in"):
        # one net on one Metal2 track, a via on each bar it joins
        points = [self.stage[source]["out"]] + [self.stage[t][ends] for t in targets]
        y = self.track[track]
        hwire(self.cell, 2, min(points), max(points), y)
        for x in points:
            square(self.cell, VIA[1], x, y, VIA_SIZE)

    def output(self, track, source, column):
        # driver output taken on Metal2 to a Metal3 column
        x, y = self.stage[source]["out"], self.track[track]
        hwire(self.cell, 2, x, column, y)
        square(self.cell, VIA[1], x, y, VIA_SIZE)
        via(self.cell, column, y, 2, 3)

    def landing(self, stage, column_top):
        # input from a Metal3 column above, on the free first track
        x, y = self.stage[stage]["in"], self.track[0]
        via(self.cell, x, y, 1, 3, bare=True)
        vwire(self.cell, 3, x, y, column_top)
        return x


# ----------------------------------------------------------------------------
# Geometry of the cell
# ----------------------------------------------------------------------------
PITCH = 27.5
UNIT = 8.11                       # 100 fF cap_cmim, Metal5 0.6 beyond
PLATE = UNIT + 1.2
QUAD_X = 3.5
GAP = 1.0
CENTER = QUAD_X + PLATE + GAP / 2
BAND = 12.0                       # first device row above the axis
SUM, LOCAL, BITLINE = BAND + 0.5, BAND + 1.5, BAND + 3.5
SUM_WIDTH = 0.2
SUM_WIDE = 1.8                    # summing line between the band's narrowings, away from the axis
SUM_NARROW = 0.7                  # summing line where a line crosses the band
SUM_MARGIN = 0.45                 # wide part short of the band's narrowing
SHIELD = 0.7                      # half width of the vss band where a line crosses it
BELOW, ABOVE = 0.7, 1.8           # reach of the band elsewhere, toward and away from the axis
HOP = SHIELD + 0.45
WINDOW = 0.45                     # half opening of the band around a summing-node via
SHIELD_TIE, END_TIES = 14.0, (-11.5, -2.0)
TAP = SUM + 0.9                   # middle row of the summing-node vias on the bottom-plate switch
TAP_HALF = VIA_PITCH / 2 + VIA_SIZE / 2 + 0.015
TAP_WIDE = 3 * VIA_PITCH / 2 + VIA_SIZE / 2 + 0.02
STRAP = BAND - 0.4                # bottom-plate strap, below the switch
TURN = SUM - BELOW - 0.45         # Metal3 to Metal2 below the band
VSS_ROW, VDD_ROW = 20.4, 21.8
COLUMN = {"bot": 0.8, "seln": 1.6, "selp": 2.4}
TOPN_COLUMN, TOPP_COLUMN = 23.92, 26.0

# The bit line grows away from the axis along the cells, and toward it at
# the end, where the fb gate lines run 0.3 um above it. Over the input
# switches the inp line below it sets the width.
BIT_CELLS = BITLINE - WIRE / 2, BITLINE + 0.95
BIT_END = BAND + 2.6, BITLINE + WIRE / 2
BIT_INPUT = BAND + 2.9, BITLINE + WIRE / 2


def unit_origin(column, row):
    # MIM corner of the unit in column 0/1, row 0 (below the axis) or 1
    x = QUAD_X + 0.6 + column * (PLATE + GAP)
    y = (GAP / 2 + 0.6) if row else -(GAP / 2 + PLATE - 0.6)
    return x, y


def half_cell():
    # devices of one side of a cell, drawn for p and mirrored for n
    cell = gdstk.Cell("spuram_cell_half")
    bot = Mos(cell, "nmos", 4.5, 0.3, 2, 4.6, BAND, {0: (0.0, 0.7), 2: (0.0, 0.7)})
    sel_n = Mos(cell, "nmos", 9.5, 0.45, 2, 7.6, BAND)
    sel_p = Mos(cell, "pmos", 14.5, 0.2, 2, 11.0, BAND)

    # bottom-plate switch, sum node on the shared middle strip up to Metal4,
    # the outer strips joined below the switch so that no plate wire crosses it
    # The vias above Metal2 sit in a window of the band above the summing
    # line, two columns of three, so that the line keeps the band under it.
    x = bot.strips[1]
    bot.tap(cell, 1, BAND + bot.finger / 2, 5)
    rect(cell, METAL[2], x - TAP_HALF, BAND + bot.finger / 2 - 2 * VIA_PITCH - 0.105, x + TAP_HALF, BAND + bot.finger / 2 + 2 * VIA_PITCH + 0.105)
    rect(cell, METAL[3], x - TAP_HALF, TAP - VIA_PITCH - 0.145, x + TAP_HALF, TAP + VIA_PITCH + 0.145)
    rect(cell, METAL[4], x - TAP_WIDE, SUM - SUM_WIDTH / 2, x + TAP_WIDE, TAP + VIA_PITCH + 0.145)
    for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
        for dy in (-VIA_PITCH, 0, VIA_PITCH):
            for level in (2, 3):
                square(cell, VIA[level], x + dx, TAP + dy, VIA_SIZE)
    for strip in (0, 2):
        x = bot.strips[strip]
        rect(cell, METAL[1], x - 0.08, STRAP, x + 0.08, BAND + 0.1)
        bot.tap(cell, strip, STRAP)
    hwire(cell, 2, bot.strips[0], bot.strips[2], STRAP)

    # select gate, bit line on the middle strips
    for mos in (sel_n, sel_p):
        mos.tap(cell, 1, sum(BIT_CELLS) / 2, 3)
        for strip in (0, 2):
            mos.tap(cell, strip, LOCAL)
    hwire(cell, 2, sel_n.strips[0], PITCH - 1.3, LOCAL)

    # gates to the driver columns; the select NMOS's line is lifted on
    # Metal1 clear of the widened bit line, which it would load otherwise
    for mos, net, lift in ((bot, "bot", 0), (sel_n, "seln", 0.6), (sel_p, "selp", 0)):
        x, y = mos.gate_bar(cell)
        vwire(cell, 1, x, y, y + lift, PAD)
        square(cell, VIA[1], x, y + lift, VIA_SIZE)
        hwire(cell, 2, COLUMN[net], x, y + lift)
        via(cell, COLUMN[net], y + lift, 2, 3)

    # wells and taps
    rect(cell, NWELL, sel_p.x - 0.31, BAND - 0.31, sel_p.x + sel_p.width + 0.31, VDD_ROW)
    tap_row(cell, QUAD_X, 10.0, VSS_ROW, False)
    tap_row(cell, 0.4, PITCH - 0.4, VDD_ROW, True)
    for x in (4.0, 7.0, 9.6):
        via(cell, x, VSS_ROW, 1, 2)
    vwire(cell, 3, SHIELD_TIE, SUM, VSS_ROW)
    via(cell, SHIELD_TIE, VSS_ROW, 2, 3)
    for x in (1.0, 14.0, 20.0, 26.0):
        via(cell, x, VDD_ROW, 1, 2)

    # plates of the unit above the axis on Metal2, under the band:
    # top plate at 9.9, bottom plate at 5.4
    ux, uy = unit_origin(0, 1)
    rect(cell, METAL[6], ux, uy, ux + UNIT, uy + UNIT)
    rect(cell, METAL[6], 9.0, uy + UNIT - 0.5, 10.8, uy + UNIT + 2.0)
    via(cell, 9.9, uy + UNIT + 1.4, 2, 6)
    vwire(cell, 2, 9.9, uy + UNIT + 1.4, LOCAL)
    rect(cell, METAL[5], 5.0, uy + UNIT, 5.8, uy + UNIT + 1.8)
    via(cell, 5.4, uy + UNIT + 1.4, 2, 5)
    vwire(cell, 2, 5.4, uy + UNIT + 1.4, STRAP)
    return cell, bot.strips[1]


def quad(cell):
    # common-centroid quad, p on one diagonal and n on the other
    units = {(0, 1): "p", (1, 1): "n", (0, 0): "n", (1, 0): "p"}
    for (column, row), side in units.items():
        x, y = unit_origin(column, row)
        cell.add(gdstk.Reference(LIBRARY[CAP], (x, y)))
        if column == 1:
            rect(cell, METAL[6], x, y, x + UNIT, y + UNIT)

    # bottom plates cross under the centre, p on Metal4 and n on Metal3
    rect(cell, METAL[4], CENTER - 2.5, 0.7, CENTER + 0.25, 1.3)
    rect(cell, METAL[4], CENTER - 0.3, -1.3, CENTER + 0.3, 1.3)
    rect(cell, METAL[4], CENTER - 0.25, -1.3, CENTER + 2.5, -0.7)
    via(cell, CENTER - 2.0, 1.0, 4, 5)
    via(cell, CENTER + 2.0, -1.0, 4, 5)
    rect(cell, METAL[3], CENTER + 0.7, -0.3, CENTER + 1.3, 2.5)
    rect(cell, METAL[3], CENTER - 1.3, -0.3, CENTER + 1.3, 0.3)
    rect(cell, METAL[3], CENTER - 1.3, -2.5, CENTER - 0.7, 0.3)
    via(cell, CENTER + 1.0, 2.0, 3, 5)
    via(cell, CENTER - 1.0, -2.0, 3, 5)

    # top plates of the right-hand units around the right side, each to its own side
    right_top_plate(cell, 1, TOPN_COLUMN, -LOCAL)
    right_top_plate(cell, 0, TOPP_COLUMN, LOCAL)


def right_top_plate(cell, row, column_x, target):
    x, y = unit_origin(1, row)
    rect(cell, METAL[6], x + UNIT - 0.5, y + UNIT / 2 - 0.9, column_x + 0.63, y + UNIT / 2 + 0.9)
    via(cell, column_x, y + UNIT / 2, 3, 6)
    turn = math.copysign(TURN, target)
    vwire(cell, 3, column_x, y + UNIT / 2, turn)
    via(cell, column_x, turn, 2, 3)
    vwire(cell, 2, column_x, turn, target)


CELL_STAGES = [
    ("d1", 0.55, 0.3, 0.6, 1, "inv"), ("d2", 0.55, 0.3, 0.6, 1, "inv"),
    ("d3", 0.55, 0.3, 0.6, 1, "inv"), ("d4", 0.55, 0.3, 0.6, 1, "inv"),
    ("b1", 0.13, 0.5, 1.0, 1, "inv"), ("b2", 0.13, 3.0, 2.0, 3, "inv"),
    ("s1", 0.13, 0.5, 1.0, 1, "inv"), ("s2", 0.13, 2.0, 4.0, 2, "inv"),
    ("s3", 0.13, 1.0, 2.0, 1, "inv")]


def spuram_cell():
    cell = gdstk.Cell("spuram_cell")
    half = CELLS["half"]
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, x_reflection=True))
    quad(cell)

    # drivers above the p half; the two straps below are the driver inputs
    strip = Strip(cell, QUAD_X, VDD_ROW, CELL_STAGES, 6, 2.0, 1.0, False)
    for source, target in (("d1", "d2"), ("d2", "d3"), ("d3", "d4"), ("b1", "b2"), ("s1", "s2")):
        strip.jog(source, target)
    strip.strap(1, "d2", ["b1"])
    strip.strap(2, "d4", ["s1", "s3"])
    strip.output(3, "b2", COLUMN["bot"])
    strip.output(4, "s2", COLUMN["seln"])
    strip.output(5, "s3", COLUMN["selp"])
    top = strip.vss + 1.0
    sel_x = strip.landing("d1", top)
    for net, x in COLUMN.items():
        crossing(cell, x, -BAND - 8.0, strip.track[3 + list(COLUMN).index(net)])
    return cell, sel_x, top, strip.vss


# ----------------------------------------------------------------------------
# End of the row: input, output and feedback switches and their drivers
# ----------------------------------------------------------------------------
GATE_LINE = {"fbn": 16.1, "fbp": 16.72, "sinn": 17.34, "sinp": 17.96, "soutn": 18.58, "soutp": 19.2}


def end_half():
    cell = gdstk.Cell("spuram_end_half")
    spec = [("pmos", 57, 0.2, 12, "sinp", "inp"), ("nmos", 38, 0.45, 8, "sinn", "inp"),
            ("pmos", 27, 0.2, 4, "soutp", "outp"), ("nmos", 18, 0.45, 4, "soutn", "outp"),
            ("pmos", 2, 0.13, 1, "fbp", "outp"), ("nmos", 4, 0.13, 2, "fbn", "outp")]
    x = SWITCH_START
    gates, spans, taps = {}, {"inp": [], "outp": []}, []
    for kind, w, l, ng, gate, net in spec + DUMMIES:
        if net == "sum":
            x = DUMMY_X[gate]
        keep = None
        if gate.startswith("fb"):
            keep = {k: (0.0, 0.7) if k % 2 or net == "sum" else (1.3, 2.0) for k in range(ng + 1)}
        mos = Mos(cell, kind, w, l, ng, x, BAND, keep)
        inner = SUM if gate.startswith("fb") else BITLINE
        outer = {"inp": 14.5, "outp": LOCAL, "sum": SUM}[net]
        for k in range(ng + 1):
            level = outer if k % 2 == 0 else inner
            mos.tap(cell, k, level)
            if level == SUM and (net != "sum" or k == ng // 2):
                # the copies' stacks sit a little above the axis side, clear
                # of the neutralising line that runs past them
                lift = COPY_LIFT if net == "sum" else 0.0
                via(cell, mos.strips[k], SUM + lift, 2, 4)
                taps.append(mos.strips[k])
                if net == "sum":
                    COPY_TAPS.append(mos.strips[k])
        if net == "sum":
            hwire(cell, 2, mos.strips[0], mos.strips[-1], SUM)
        else:
            spans[net] += [mos.strips[0], mos.strips[-1]]
        gx, gy = mos.gate_bar(cell)
        vwire(cell, 1, gx, gy, GATE_LINE[gate], PAD)
        square(cell, VIA[1], gx, GATE_LINE[gate], VIA_SIZE)
        square(cell, METAL[1], gx, GATE_LINE[gate], PAD)
        gates.setdefault(gate, []).append(gx)
        if kind == "pmos":
            rect(cell, NWELL, x - 0.31, BAND - 0.31, x + mos.width + 0.31, VDD_ROW)
        else:
            tap_row(cell, x, x + mos.width, VSS_ROW, False)
            via(cell, x + 0.5, VSS_ROW, 1, 2)
        x += mos.width + 1.5
    hwire(cell, 2, min(spans["inp"]), max(spans["inp"]), 14.5)
    hwire(cell, 2, min(spans["outp"]), max(spans["outp"]), LOCAL)
    tap_row(cell, -END_WIDTH + 0.4, -0.4, VDD_ROW, True)
    for k in range(int(END_WIDTH / 4)):
        via(cell, -END_WIDTH + 1.0 + 4 * k, VDD_ROW, 1, 2)
    for x in END_TIES:
        vwire(cell, 3, x, SUM, VSS_ROW)
        via(cell, x, VSS_ROW, 2, 3)
    return cell, gates, spans, taps


END_WIDTH = 56.0
SWITCH_START = -42.5              # first input switch; the driver strip reaches further
RAIL_COLUMN = {"vss": -END_WIDTH - 0.6, "vdd": -END_WIDTH - 1.4}
# Copies of the feedback switch with both ends on the summing node, driven
# by the opposite fb line, take back the switch's channel charge when fb
# opens. Without them a share of that charge that depends on the level stays
# in the written cell when bot opens. The PMOS copy is placed farther out,
# because the extraction then gives the summing node's lumped diffusion to
# the NMOS copy on both halves; the other order gave sump an n+ and sumn a
# p+ junction, whose difference every read left in the cell as an offset.
DUMMIES = [("nmos", 4, 0.13, 2, "fbp", "sum"), ("pmos", 2, 0.13, 1, "fbn", "sum")]
DUMMY_X = {"fbp": -1.45, "fbn": -4.0}
COPY_LIFT = 0.15
COPY_TAPS = []

# The neutralising line's length sets its capacitance to the opposite
# summing node, 1.36 fF with its route. It is sized so that a read alone
# neither grows nor shrinks a value at the three corners.
NEUTRAL_COLUMN = {"outp": -11.0, "outn": -10.2}
NEUTRAL_LENGTH = 8.4
NEUTRAL_TURN = SUM - 1.5          # Metal3 to Metal4 below the band
NEUTRAL_LINE = SUM - 0.5          # Metal4 beside the summing line, 0.3 um apart
NEUTRAL_CLEAR = min(NEUTRAL_COLUMN.values()) - 0.4, max(NEUTRAL_COLUMN.values()) + NEUTRAL_LENGTH + 0.4
END_STAGES = [
    ("i1", 0.5, 0.3, 0.6, 1, "inv"), ("i2", 0.5, 0.3, 0.6, 1, "inv"), ("i3", 0.5, 0.3, 0.6, 1, "inv"),
    ("i4", 0.55, 0.6, 1.2, 1, "inv"), ("i6", 0.13, 1.5, 3.0, 1, "nand_b"), ("i5", 0.13, 1.5, 3.0, 1, "nand_a"),
    ("i7", 0.13, 7.0, 14.0, 4, "inv"), ("i8", 0.13, 1.0, 2.0, 1, "inv"), ("i9", 0.13, 5.0, 10.0, 4, "inv"),
    ("o1", 0.5, 0.3, 0.6, 1, "inv"), ("o2", 0.5, 0.3, 0.6, 1, "inv"), ("o3", 0.5, 0.3, 0.6, 1, "inv"),
    ("o4", 0.55, 0.6, 1.2, 1, "inv"), ("o6", 0.13, 1.5, 3.0, 1, "nand_b"), ("o5", 0.13, 1.5, 3.0, 1, "nand_a"),
    ("o7", 0.13, 6.0, 12.0, 4, "inv"), ("o8", 0.13, 1.0, 2.0, 1, "inv"), ("o9", 0.13, 3.0, 6.0, 2, "inv"),
    ("f1", 0.65, 0.3, 0.6, 1, "inv"), ("f2", 0.65, 0.3, 0.6, 1, "inv"), ("f3", 0.65, 0.3, 0.6, 1, "inv"),
    ("f4", 0.65, 0.3, 0.6, 1, "inv"), ("f5", 0.65, 0.3, 0.6, 1, "inv"), ("f6", 0.65, 0.3, 0.6, 1, "inv"),
    ("f8", 0.13, 1.0, 1.0, 1, "nand_b"), ("f7", 0.13, 1.0, 1.0, 1, "nand_a"),
    ("f9", 0.13, 1.0, 2.0, 1, "inv"), ("f10", 0.13, 1.5, 3.0, 1, "inv"), ("f11", 0.13, 1.5, 3.0, 1, "inv")]

# Stage names of each driver: delay chain, NAND of the pin and the delayed
# pin (a on the pin, b on the chain), the NMOS gate driver, and the inverter
# and driver of the PMOS gate
DRIVERS = {
    "sin":  (["i1", "i2", "i3", "i4"], "i5", "i6", "i7", "i8", "i9"),
    "sout": (["o1", "o2", "o3", "o4"], "o5", "o6", "o7", "o8", "o9"),
    "fb":   (["f1", "f2", "f3", "f4", "f5", "f6"], "f7", "f8", "f9", "f10", "f11")}


def end_block(top):
    cell = gdstk.Cell("spuram_end")
    half, gates, spans, taps = end_half()
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, x_reflection=True))
    strip = Strip(cell, -END_WIDTH + 1.5, -6.0, END_STAGES, 5, 3.5, 1.75)
    pins, columns = {}, {}
    for pin, (chain, nand_a, nand_b, nmos_driver, inverter, pmos_driver) in DRIVERS.items():
        for source, target in zip(chain, chain[1:] + [nand_b]):
            strip.jog(source, target)
        strip.jog(nand_a, nmos_driver)
        strip.jog(inverter, pmos_driver)
        strip.strap(1, nand_a, [nand_b], "out")
        strip.strap(1, nand_a, [inverter])

        # pin to the delay chain and to the NAND, with a mirrored stub
        # The pin's column crosses the p half's output and bit line, and its
        # edge at the end of a read comes before bot opens. The stub gives the
        # n half the same coupling, so the kick is common mode.
        pins[pin] = strip.landing(chain[0], top)
        vwire(cell, 3, pins[pin], -top, strip.track[0])
        target = strip.stage[nand_a]["in"]
        rect(cell, METAL[2], pins[pin] - 0.15, strip.track[4] - 0.15, target + 0.15, strip.track[4] + 0.15)
        for x in (pins[pin], target):
            square(cell, VIA[1], x, strip.track[4], VIA_SIZE)
        columns[pin + "n"] = strip.stage[nmos_driver]["out"]
        columns[pin + "p"] = strip.stage[pmos_driver]["out"]

    # driver outputs straight up and down to the gate lines of both halves
    for net, x in columns.items():
        via(cell, x, strip.track[0], 1, 3, bare=True)
        if x > min(taps):
            crossing(cell, x, -GATE_LINE[net], GATE_LINE[net])
        else:
            vwire(cell, 3, x, -GATE_LINE[net], GATE_LINE[net])
        for y in (GATE_LINE[net], -GATE_LINE[net]):
            hwire(cell, 2, min([x] + gates[net]), max([x] + gates[net]), y)
            via(cell, x, y, 2, 3)

    # neutralising lines, each output crossed to a Metal4 line beside the
    # opposite summing line
    for net, sign in (("outp", 1), ("outn", -1)):
        x = NEUTRAL_COLUMN[net]
        hwire(cell, 2, max(spans["outp"]), max(NEUTRAL_COLUMN.values()), sign * LOCAL)
        vwire(cell, 2, x, sign * LOCAL, sign * (SUM - HOP))
        via(cell, x, sign * (SUM - HOP), 2, 3)
        vwire(cell, 3, x, sign * (SUM - HOP), -sign * NEUTRAL_TURN)
        via(cell, x, -sign * NEUTRAL_TURN, 3, 4)
        vwire(cell, 4, x, -sign * NEUTRAL_TURN, -sign * NEUTRAL_LINE, SUM_WIDTH)
        hwire(cell, 4, x, x + NEUTRAL_LENGTH, -sign * NEUTRAL_LINE, SUM_WIDTH)

    # supplies joined at the far end
    vwire(cell, 3, RAIL_COLUMN["vss"], -VSS_ROW, CELL_VSS, 0.5)
    vwire(cell, 3, RAIL_COLUMN["vdd"], -VDD_ROW, VDD_ROW, 0.5)
    via(cell, RAIL_COLUMN["vss"], VSS_ROW, 2, 3)
    via(cell, RAIL_COLUMN["vss"], -VSS_ROW, 2, 3)
    via(cell, RAIL_COLUMN["vss"], strip.vss, 2, 3)
    via(cell, RAIL_COLUMN["vss"], CELL_VSS, 2, 3)
    via(cell, RAIL_COLUMN["vdd"], VDD_ROW, 2, 3)
    via(cell, RAIL_COLUMN["vdd"], -VDD_ROW, 2, 3)
    via(cell, RAIL_COLUMN["vdd"], strip.vdd, 2, 3)
    hwire(cell, 2, RAIL_COLUMN["vss"], -END_WIDTH + 1.5, strip.vss, RAIL)
    hwire(cell, 2, RAIL_COLUMN["vdd"], -END_WIDTH + 1.5, strip.vdd, RAIL)
    return cell, pins, columns, spans, taps


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
CAP = "cmim_8p11_8p11"
DEVICES[CAP] = ("cmim", {"w": "8.11u", "l": "8.11u"})
for kind, w, l, ng in [("nmos", 4.5, 0.3, 2), ("nmos", 9.5, 0.45, 2), ("pmos", 14.5, 0.2, 2)]:
    device(kind, w, l, ng)
for kind, w, l, ng in [("pmos", 57, 0.2, 12), ("nmos", 38, 0.45, 8), ("pmos", 27, 0.2, 4),
                       ("nmos", 18, 0.45, 4), ("pmos", 2, 0.13, 1), ("nmos", 4, 0.13, 2)]:
    device(kind, w, l, ng)
for kind, w, l, ng, _, _ in DUMMIES:
    device(kind, w, l, ng)
for stages in (END_STAGES, CELL_STAGES):
    for _, l, wn, wp, ng, _ in stages:
        device("nmos", wn, l, ng)
        device("pmos", wp, l, ng)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
LIBRARY = generate()
half, SUM_TAP = half_cell()
CELLS = {"half": half}
cell, sel_x, top, CELL_VSS = spuram_cell()
row = gdstk.Cell("spuram_row")

# No dummy units at the ends: every value is written and read on its own
# pair, so only p against n inside a quad must match, and an end cell's
# outer units face the end with one p and one n unit alike.
for k in range(16):
    row.add(gdstk.Reference(cell, (k * PITCH, 0)))
    label(row, 3, f"sel{k}", k * PITCH + sel_x, top - 0.3)
end, pins, columns, spans, taps = end_block(top)
row.add(gdstk.Reference(end))

# buses along the row, both halves
length = 16 * PITCH
crossings = [x for x in columns.values() if x > min(taps)] + [k * PITCH + x for k in range(16) for x in COLUMN.values()]
windows = [((x - WINDOW, SUM - WINDOW), (x + WINDOW, SUM + WINDOW + (0.2 if x in COPY_TAPS else 0.0))) for x in taps]
windows += [((k * PITCH + SUM_TAP - TAP_HALF - 0.25, SUM + SUM_WIDTH / 2),
             (k * PITCH + SUM_TAP + TAP_HALF + 0.25, SUM + ABOVE + 0.1)) for k in range(16)]
stretches = wide_spans(min(taps) - 0.9, length + 0.2, crossings)
band = shield(min(taps) - 0.9, length + 0.2, stretches, windows)
for shapes in (band,):
    row.add(*shapes, *[shape.copy().mirror((0, 0), (1, 0)) for shape in shapes])
input_end = max(spans["inp"]) + 0.4
for side, sign in (("p", 1), ("n", -1)):
    # vss on Metal4 over the bit line, which the summing line's fringe
    # reaches otherwise. It is kept off Metal3 because there it would load
    # the bit line three times as much.
    rect(row, METAL[4], min(taps) - 0.9, sign * BIT_CELLS[0], length + 0.2, sign * BIT_CELLS[1])
    for x in [k * PITCH + SHIELD_TIE for k in range(16)] + list(END_TIES):
        square(row, VIA[3], x, sign * sum(BIT_CELLS) / 2, VIA_SIZE)

    # summing line, widened away from the axis over the band, and over a
    # pad beside the feedback switches, where its current enters. Its edge
    # toward the axis stays where the neutralising line was sized.
    hwire(row, 4, min(taps), length - 0.5, sign * SUM, SUM_WIDTH)
    edge = SUM - SUM_WIDTH / 2
    rect(row, METAL[4], min(taps), sign * edge, length - 0.5, sign * (edge + SUM_NARROW))
    for left, right in stretches:
        left, right = max(left + SUM_MARGIN, min(taps)), min(right - SUM_MARGIN, length - 0.5)
        if right - left > 0.2:
            rect(row, METAL[4], left, sign * edge, right, sign * (edge + SUM_WIDE))
    rect(row, METAL[4], min(taps) - 0.2, sign * edge, NEUTRAL_CLEAR[0] - 0.2, sign * (SUM + 1.4))

    # bit line, rails and labels
    for x0, x1, (low, high) in ((SWITCH_START - 0.65, input_end, BIT_INPUT), (input_end, 0.2, BIT_END),
                                (-0.5, length - 0.35, BIT_CELLS)):
        rect(row, METAL[2], x0, sign * low, x1, sign * high)
    hwire(row, 2, RAIL_COLUMN["vdd"], length, sign * VSS_ROW, RAIL)
    hwire(row, 2, RAIL_COLUMN["vdd"], length, sign * VDD_ROW, RAIL)
    label(row, 4, f"sum{side}", length - 1.0, sign * SUM)
    label(row, 2, f"bl{side}", length - 1.0, sign * BITLINE)
hwire(row, 2, RAIL_COLUMN["vss"], length, CELL_VSS, RAIL)
label(row, 2, "vss", length - 1.0, VSS_ROW)
label(row, 2, "vdd", length - 1.0, VDD_ROW)
for net, x in pins.items():
    label(row, 3, net, x, top - 0.3)
label(row, 3, "fbn", columns["fbn"], 0.0)

# ports of the switches and the probed plates of the first and last cells
first = SWITCH_START + 0.1
label(row, 2, "inp", first, 14.5)
label(row, 2, "inn", first, -14.5)
label(row, 2, "outp", sum(spans["outp"][:2]) / 2, LOCAL)
label(row, 2, "outn", sum(spans["outp"][:2]) / 2, -LOCAL)
for k in (0, 15):
    label(row, 2, f"xcell{k}/topp", k * PITCH + 20.0, LOCAL)
    label(row, 2, f"xcell{k}/topn", k * PITCH + 20.0, -LOCAL)
    label(row, 2, f"xcell{k}/botp", k * PITCH + 5.4, STRAP)
    label(row, 2, f"xcell{k}/botn", k * PITCH + 5.4, -STRAP)

library = gdstk.Library("spuram_row", unit=1e-6, precision=1e-9)
library.add(row, *row.dependencies(True))
library.write_gds(OUT)
