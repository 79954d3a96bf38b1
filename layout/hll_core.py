#!/usr/bin/env python3
"""Draw hll_core, the resistor string with both switch banks and the clamps, as GDS.

Usage: $PYTHON_EXE layout/hll_core.py OUT.gds

Floorplan. The 16 string units and the two dummies stand in one row, current
running upward in every unit. Each tap is a wide first-metal line in the gap
after its unit: it joins the top head of the unit on its left to the bottom
head of the unit on its right, so every unit has the same heads, contacts and
neighbours. The P bank is a row above the string with code c beside tap c; the
N bank is the same row turned 180 degrees about the centre of the string, with
code c beside tap 16 - c. So outp at code c and outn at code c see the same
wiring, turned. Each row holds, from the string outward: a substrate-tie strip,
the nfets, the output bus in second metal, the n-well with the pfets and its
tie strip, and the gate lines in third metal out to the row's outer edge.
The clamp is column 16 of each row. The clamp gates, vmid and vdda of the two
rows are joined over the string in fourth metal.

Rules are the kit's periphery rules, as its KLayout and Magic decks state them
(rule names in the comments). Device sizes are read from the schematic of the
banks, the clamp and the string, which LVS compares with this drawing.
"""
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4 = (
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
    (69, 20), (69, 44), (70, 20), (70, 44), (71, 20))
NSDM, PSDM, NPC, LVTN, POLYRES = (93, 44), (94, 20), (95, 20), (125, 44), (66, 13)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# string unit slot: each unit is drawn at the w and l of its schematic line (hll_string: 14.8 x
# 20.3 um, 66 ohm and 300 um2 for 0.7 % matching), bottom-left in a slot of this size
UNIT_W, UNIT_L = 14.8, 20.3
GAP = 3.0            # between units: a 2 um tap line and 0.5 um to each body
PITCH = UNIT_W + GAP
LINE = 2.0           # tap line, first metal; the string current crosses it over one unit's length
HEAD = 0.9           # poly head beyond the body, one row of contacts 0.48 um from the body (poly.9)

# transistor pitch: 0.15 um gate, 0.29 um source/drain strip with one contact column
L_GATE, STRIP = 0.15, 0.29
F_PITCH = L_GATE + STRIP


class Drawing:
    def __init__(self, layout, cell, axis=None):
        self.layout, self.cell, self.axis = layout, cell, axis

    def mirrored(self, axis):
        """The same cell, drawn mirrored about the line y = axis."""
        return Drawing(self.layout, self.cell, axis)

    def box(self, layer, x1, y1, x2, y2):
        if self.axis is not None:
            y1, y2 = 2 * self.axis - y1, 2 * self.axis - y2
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """A centred array of square cuts filling the box (at least one)."""
        pitch = size + space
        nx = max(int((x2 - x1 - size) / pitch + 1e-9) + 1, 1)
        ny = max(int((y2 - y1 - size) / pitch + 1e-9) + 1, 1)
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    # contact and via arrays with their enclosures
    def licons(self, x1, y1, x2, y2):
        self.cuts(LICON, x1, y1, x2, y2, 0.17, 0.17)          # licon.1, licon.2

    def mcons(self, x1, y1, x2, y2):
        self.cuts(MCON, x1, y1, x2, y2, 0.17, 0.19)           # ct.1, ct.2

    def vias(self, x1, y1, x2, y2):
        """met1 to met2 cuts in a box that both metals enclose by 0.085 um (via.4a, via.5a, m2.4, m2.5)."""
        self.cuts(VIA, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)

    def via2s(self, x1, y1, x2, y2):
        """met2 to met3 cuts, enclosed by 0.085 um (via2.4, via2.5, m3.4)."""
        self.cuts(VIA2, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)

    def via3s(self, x1, y1, x2, y2):
        """met3 to met4 cuts, enclosed by 0.09 um (via3.4, via3.5, m4.3)."""
        self.cuts(VIA3, x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, 0.2)

    def stack(self, x, y, top):
        """Vias from first metal up to metal `top` (2, 3 or 4) on a 0.5 um pad centred at x, y."""
        layers = [MET1, MET2, MET3, MET4][:top]
        for layer in layers:
            self.box(layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.vias(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if top >= 3:
            self.via2s(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if top >= 4:
            self.via3s(x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def snap(value):
    return round(value / 0.005) * 0.005


def mos(d, x, y, kind, lvt, width, fingers):
    """One multi-finger transistor, diffusion from (x, y) upward, gates joined above it.

    Even strips are the source (the tap side) and odd ones the drain (the output), so with an
    even finger count the drain is the shared inner diffusion. The source strips run down to a
    second-metal bar 0.4 to 0.72 um under the diffusion, the drain strips on to the output bus,
    whose edge is 1.3 um under it, 0.58 um from the source bar. The first-metal strips are
    0.23 um wide (0.21 um apart) and widen to 0.26 um only round their via, to keep the drain's
    coupling to the source low. Returns the finger width and the x positions that the column's
    wiring needs.
    """
    wf = snap(width / fingers)
    right = x + fingers * F_PITCH + STRIP
    top = y + wf
    d.box(DIFF, x, y, right, top)
    implant = NSDM if kind == "n" else PSDM
    d.box(implant, x - 0.125, y - 0.125, right + 0.125, top + 0.125)      # nsdm/psdm enclose diff 0.125
    if lvt:
        d.box(LVTN, x - 0.18, y - 0.18, right + 0.18, top + 0.18)
    strips = []
    for i in range(fingers + 1):
        sx = x + i * F_PITCH
        cx = sx + STRIP / 2
        strips.append(cx)
        # contacts 0.06 um inside the diffusion (licon.5a, licon.5c) and 0.06 um from the gates (licon.11)
        d.licons(sx + 0.06, y + 0.06, sx + 0.23, top - 0.06)
        count = int((wf - 0.12 - 0.17) / 0.34 + 1e-9) + 1
        first = y + snap((wf - (count - 1) * 0.34 - 0.17) / 2)
        last = first + (count - 1) * 0.34 + 0.17
        d.box(LI, sx + 0.06, first - 0.08, sx + 0.23, last + 0.08)         # li.5: 0.08 at the ends
        d.mcons(sx + 0.06, first, sx + 0.23, last)
        source = i % 2 == 0
        bottom = y - (0.72 if source else 1.62)
        d.box(MET1, cx - 0.115, bottom, cx + 0.115, top)
        d.box(MET1, cx - 0.13, bottom, cx + 0.13, bottom + 0.32)           # via.4a: 0.055 round the via
        d.vias(cx - 0.13, bottom, cx + 0.13, bottom + 0.32)
    for i in range(fingers):
        gx = x + STRIP + i * F_PITCH
        d.box(POLY, gx, y - 0.13, gx + L_GATE, top + 0.53)                 # poly.8: 0.13 endcap
    # gate bar: poly 0.33 um tall with one contact a finger, 0.28 um from the diffusion (licon.14)
    first_gate = x + STRIP
    last_gate = x + STRIP + (fingers - 1) * F_PITCH + L_GATE
    centres = [x + STRIP + i * F_PITCH + L_GATE / 2 for i in range(fingers)]
    bx1, bx2 = min(first_gate, centres[0] - 0.14), max(last_gate, centres[-1] + 0.14)   # licon.8: 0.05
    d.box(POLY, bx1, top + 0.2, bx2, top + 0.53)
    for c in centres:
        d.box(LICON, c - 0.085, top + 0.28, c + 0.085, top + 0.45)
        d.box(MCON, c - 0.085, top + 0.28, c + 0.085, top + 0.45)
    d.box(NPC, bx1 - 0.1, top + 0.18, bx2 + 0.1, top + 0.55)              # npc encloses poly contacts 0.1
    d.box(LI, centres[0] - 0.165, top + 0.2, centres[-1] + 0.165, top + 0.53)
    d.box(MET1, centres[0] - 0.165, top + 0.22, centres[-1] + 0.165, top + 0.52)
    return {"right": right, "wf": wf, "strips": strips,
            "gate_bar": (centres[0] - 0.165, centres[-1] + 0.165)}


# --- the schematic's devices -------------------------------------------------------------------

def devices(path):
    """name -> (drain, gate, source, model, w, nf) from a hand-written block netlist."""
    found = {}
    for line in open(os.path.join(ROOT, "blocks", path)):
        words = line.split()
        if not words or not words[0].startswith("x") or "sky130_fd_pr__" not in line:
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        found[words[0]] = (words[1], words[2], words[3], words[5], float(params["w"]), int(params.get("nf", 1)))
    return found


def bank(path):
    """code -> (nfet, pfet) of a switch bank."""
    found = devices(path)
    return {c: (found[f"xn{c}"], found[f"xp{c}"]) for c in range(16)}


# --- geometry ---------------------------------------------------------------------------------

def unit_x(u):
    """Left edge of unit u: 0 is the low dummy, 1 to 16 the string, 17 the high dummy."""
    return u * PITCH


def line_x(j):
    """Centre of the tap line after unit j (tap j), j = 0 to 16."""
    return unit_x(j) + UNIT_W + GAP / 2


BODY = (0.0, UNIT_L)
STRING_TOP = UNIT_L + HEAD
STRING_BOTTOM = -HEAD
CENTRE = (snap((unit_x(0) + unit_x(17) + UNIT_W) / 2), snap((STRING_TOP + STRING_BOTTOM) / 2))

# rows, from their inner edge (0.6 um off the string heads) outward: substrate ties, the nfets
# hanging from NFET_TOP with their gates inward, the output bus that both devices' drain strips
# reach, the pfets in the n-well with their gates outward, the n-well ties, and the gate pins
ROW_BASE = STRING_TOP + 0.6
PTAP = (0.3, 0.8)
NFET_TOP = 8.2
BUS = (9.5, 10.3)        # 0.8 um of second metal: 0.125 ohm/sq, 45 ohm the row long
NWELL_Y = 10.4           # 2.2 um over the nfets (nwell to n diffusion 0.34)
PFET_Y = 11.6
NTAP = (18.9, 19.4)
NWELL_TOP = 19.8
ROW_TOP = 20.2
ROW_LINE = 0.6           # a tap line carries no current past the string
ROW_LEFT = line_x(0) - PITCH / 2
ROW_RIGHT = line_x(16) + PITCH / 2
# a join stub leaves the row's inner edge, 0.3 um into the gap to the string
JOIN_Y = -0.3


def units():
    """(w, l) of the low dummy, units 1 to 16 and the high dummy, from the string's schematic."""
    found = {}
    for line in open(os.path.join(ROOT, "blocks", "hll_string.sp")):
        words = line.split()
        if words and "res_generic_po" in line:
            found[words[0]] = tuple(float(re.search(rf"\b{key}=([\d.]+)", line).group(1)) for key in "wl")
    names = ["xrdummy_low"] + [f"xr{u}" for u in range(1, 17)] + ["xrdummy_high"]
    sizes = [found[name] for name in names]
    for name, (w, l) in zip(names, sizes):
        if w > UNIT_W or l > UNIT_L:
            sys.exit(f"{name} is {w} x {l} um, larger than its {UNIT_W} x {UNIT_L} um slot")
    return sizes


def string(d, sizes, ports):
    """The units, their heads and the tap lines; `ports` are the taps labelled as the core's ports."""
    for u, (w, l) in enumerate(sizes):
        x = unit_x(u)
        d.box(POLY, x, BODY[0] - HEAD, x + w, l + HEAD)
        d.box(POLYRES, x, BODY[0], x + w, l)
        for y in (BODY[0] - HEAD + 0.25, l + 0.48):                      # heads
            d.licons(x + 0.3, y, x + w - 0.3, y + 0.17)
            d.mcons(x + 0.3, y, x + w - 0.3, y + 0.17)
            d.box(NPC, x + 0.2, y - 0.1, x + w - 0.2, y + 0.27)
            d.box(LI, x + 0.2, y - 0.08, x + w - 0.2, y + 0.25)
        # the top head reaches right to its tap line, the bottom head left to the one before
        top = (l + 0.42, l + 0.71)
        bottom = (BODY[0] - HEAD + 0.19, BODY[0] - HEAD + 0.48)
        right = line_x(u) if u < 17 else line_x(16)
        left = line_x(u - 1) if u > 0 else line_x(0)
        d.box(MET1, x + 0.2 if u < 17 else left, top[0], right if u < 17 else x + w - 0.2, top[1])
        d.box(MET1, left if u > 0 else x + 0.2, bottom[0], x + w - 0.2 if u > 0 else right, bottom[1])
    for j in range(17):
        # on into the P row where it has a switch on this tap (0 to 15), and the N row (1 to 16)
        up = ROW_BASE if j <= 15 else BODY[1] + 0.71
        down = STRING_BOTTOM - 0.6 if j >= 1 else BODY[0] - HEAD + 0.19
        d.box(MET1, line_x(j) - LINE / 2, down, line_x(j) + LINE / 2, up)
        if f"t{j}" in ports:
            d.label(MET1, line_x(j), CENTRE[1], f"t{j}")
    d.label(MET1, line_x(16), CENTRE[1], "vrefh")


def column(d, c, nfet, pfet, tap_from_string, gate_names, joined):
    """One switch column beside tap line c, in row coordinates (y from the row's inner edge)."""
    tx = line_x(c)
    x0 = snap(tx + LINE / 2 + 0.6)
    dn = d.mirrored(NFET_TOP)
    n = mos(dn, x0, NFET_TOP, "n", nfet[3].endswith("lvt"), nfet[4], nfet[5])
    p = mos(d, x0 + 1.5, PFET_Y, "p", False, pfet[4], pfet[5])
    # the tap line, from the string (or from the nfet's source bar) to the pfet's source bar
    n_source = (NFET_TOP + 0.4, NFET_TOP + 0.72)
    p_source = (PFET_Y - 0.72, PFET_Y - 0.4)
    d.box(MET1, tx - ROW_LINE / 2, 0.0 if tap_from_string else n_source[0], tx + ROW_LINE / 2, p_source[1])
    for dev, bar in ((n, n_source), (p, p_source)):
        d.box(MET2, tx - ROW_LINE / 2, bar[0], dev["strips"][0::2][-1] + 0.13, bar[1])
        d.vias(tx - ROW_LINE / 2, bar[0], tx + ROW_LINE / 2, bar[1])
    # gate lines in third metal, from a via stack on each gate bar out to the row's outer edge
    ends = []
    for dev, draw, name in ((n, dn, gate_names[0]), (p, d, gate_names[1])):
        gx = dev["gate_bar"][0] + 0.165 if dev is n else snap(dev["gate_bar"][1] - 0.25)
        local = (NFET_TOP if dev is n else PFET_Y) + dev["wf"] + 0.37
        draw.box(MET1, gx - 0.25, local - 0.15, gx + 0.25, local + 0.45)
        draw.stack(gx, local + 0.2, 3)
        gy = 2 * NFET_TOP - local - 0.2 if dev is n else local + 0.2
        d.box(MET3, gx - 0.25, JOIN_Y if name in joined else gy, gx + 0.25, ROW_TOP)
        d.label(MET3, gx, ROW_TOP - 0.25, name)
        ends.append(gx)
    return {"tap": tx, "gates": ends, "n_source": n_source,
            "right": max(n["strips"][-1], p["strips"][-1])}


def row(d, switches, clamp, prefix):
    """A bank row: codes 0 to 15 beside tap lines 0 to 15, and the clamp beside line 16.

    Each gate line is labelled with its net in the bank's schematic (en, enb or boost and the code)
    after the bank's prefix, which is the core's port name.
    """
    joins = {}
    for c in range(16):
        nfet, pfet = switches[c]
        column(d, c, nfet, pfet, True, (prefix + nfet[1], prefix + pfet[1]), ())
    nfet, pfet = clamp
    col = column(d, 16, nfet, pfet, False, ("cen", "cenb"), ("cen", "cenb"))
    joins["cen"], joins["cenb"] = col["gates"]
    # vmid: from the clamp's source line down to the row's inner edge
    vx, vy = col["tap"], col["n_source"][0] - 0.4
    d.box(MET1, vx - 0.25, vy - 0.25, vx + 0.25, col["n_source"][0])
    d.stack(vx, vy, 3)
    d.box(MET3, vx - 0.25, JOIN_Y, vx + 0.25, vy + 0.25)
    joins["vmid"] = vx
    # the output bus, from tap line 0 to the clamp
    d.box(MET2, line_x(0), BUS[0], col["right"] + 0.5, BUS[1])
    d.label(MET2, line_x(8), sum(BUS) / 2, "out")
    # substrate ties under the nfets, n-well ties above the pfets, each a strip the row long
    for strip, implant in ((PTAP, PSDM), (NTAP, NSDM)):
        left, right = ROW_LEFT + 0.5, ROW_RIGHT - 0.5
        d.box(TAP, left, strip[0], right, strip[1])
        d.box(implant, left - 0.125, strip[0] - 0.125, right + 0.125, strip[1] + 0.125)
        d.box(LI, left, strip[0] + 0.085, right, strip[1] - 0.085)
        d.licons(left + 0.1, strip[0] + 0.165, right - 0.1, strip[1] - 0.165)
    d.box(NWELL, ROW_LEFT, NWELL_Y, ROW_RIGHT, NWELL_TOP)
    # vdda: the n-well tie strip taken up at the row's left end and down to the inner edge
    vx = ROW_LEFT + 1.5
    d.box(MCON, vx - 0.085, sum(NTAP) / 2 - 0.085, vx + 0.085, sum(NTAP) / 2 + 0.085)
    d.stack(vx, sum(NTAP) / 2, 3)
    d.box(MET3, vx - 0.25, JOIN_Y, vx + 0.25, sum(NTAP) / 2 + 0.25)
    d.label(MET3, vx, sum(NTAP) / 2, "vdda")
    joins["vdda"] = vx
    # vss: the substrate-tie strip taken up to first metal at the row's left end
    d.box(MCON, vx - 0.085, sum(PTAP) / 2 - 0.085, vx + 0.085, sum(PTAP) / 2 + 0.085)
    d.box(MET1, vx - 0.25, sum(PTAP) / 2 - 0.25, vx + 0.25, sum(PTAP) / 2 + 0.25)
    d.label(MET1, vx, sum(PTAP) / 2, "vss")
    return joins


def foot(d, fet):
    """The foot switch left of the low dummy: drain to tap 0, source vrefl, gate str_en."""
    fingers = fet[5]
    width_x = fingers * F_PITCH + STRIP
    x = snap(unit_x(0) - 2.0 - width_x)
    y = snap(CENTRE[1] - 2.5)
    f = mos(d, x, y, "n", False, fet[4], fingers)
    top = y + f["wf"]
    sources, drains = f["strips"][0::2], f["strips"][1::2]
    s1, s2 = y - 0.72, y - 0.4
    d.box(MET2, x - 2.0, s1, sources[-1] + 0.13, s2)
    d.label(MET2, x - 1.5, (s1 + s2) / 2, "vrefl")
    g1, g2 = y - 1.62, y - 1.3
    d.box(MET2, drains[0] - 0.13, g1, line_x(0) + LINE / 2, g2)
    d.vias(line_x(0) - LINE / 2, g1, line_x(0) + LINE / 2, g2)
    d.label(MET1, (f["gate_bar"][0] + f["gate_bar"][1]) / 2, top + 0.37, "str_en")
    # substrate ties on both sides
    for tx in (x - 1.2, f["right"] + 0.7):
        d.box(TAP, tx, y - 1.5, tx + 0.5, top + 0.5)
        d.box(PSDM, tx - 0.125, y - 1.625, tx + 0.625, top + 0.625)
        d.box(LI, tx + 0.085, y - 1.5, tx + 0.415, top + 0.5)
        d.licons(tx + 0.165, y - 1.4, tx + 0.335, top + 0.4)


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hll_core")
    d = Drawing(layout, top)
    banks = {"p": bank("hll_bank_p.sp"), "n": bank("hll_bank_n.sp")}
    # the taps of bootstrapped switches are ports, for their hll_boot drivers outside the core
    boosted = {nfet[2] for switches in banks.values() for nfet, _ in switches.values() if nfet[1].startswith("boost")}
    string(d, units(), boosted)
    foot(d, devices("hll_string.sp")["xfoot"])
    clamp = devices("hll_clamp.sp")
    rows = {}
    for prefix, cl in (("p", (clamp["xnp"], clamp["xpp"])), ("n", (clamp["xnn"], clamp["xpn"]))):
        cell = layout.create_cell(f"bank_{prefix}")
        joins = row(Drawing(layout, cell), banks[prefix], cl, prefix)
        rows[f"bank_{prefix}"] = (cell, joins)
    # the P row above the string; the N row turned 180 degrees about the string's centre
    up = db.DCplxTrans(1, 0, False, 0, ROW_BASE)
    turn = db.DCplxTrans(1, 180, False, 2 * CENTRE[0], 2 * CENTRE[1]) * up
    top.insert(db.DCellInstArray(rows["bank_p"][0].cell_index(), up))
    top.insert(db.DCellInstArray(rows["bank_n"][0].cell_index(), turn))
    # joins over the string in fourth metal, one track each
    for k, net in enumerate(("vmid", "cen", "cenb", "vdda")):
        xp = rows["bank_p"][1][net]
        xn = 2 * CENTRE[0] - rows["bank_n"][1][net]
        y = snap(CENTRE[1] + 4.5 - 3.0 * k)
        pt = ROW_BASE + JOIN_Y
        nb = 2 * CENTRE[1] - pt
        d.box(MET3, xp - 0.25, y - 0.25, xp + 0.25, pt)
        d.box(MET3, xn - 0.25, nb, xn + 0.25, y + 0.25)
        d.box(MET4, min(xp, xn) - 0.25, y - 0.25, max(xp, xn) + 0.25, y + 0.25)
        for x in (xp, xn):
            d.via3s(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if net == "vmid":
            d.label(MET4, CENTRE[0], y, "vmid")
    top.flatten(True)
    # the row labels "out" become outp and outn
    outs = layout.layer(*LABEL[MET2])
    for shape in list(top.shapes(outs).each()):
        if shape.is_text() and shape.text_string == "out":
            shape.text_string = "outp" if shape.text_dtrans.disp.y > CENTRE[1] else "outn"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
