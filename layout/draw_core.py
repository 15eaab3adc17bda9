#!/usr/bin/env python3
"""Draws moina_core on IHP SG13G2 and writes build/gds/moina_core.gds."""

import json
import os
import subprocess
import sys

import gdstk

# Device sizes of the moina_core schematic (um)
RF_UNITS = {"m1": 26, "m2": 26, "m3": 28}  # w=4u ng=2 instances a side, xm1p_*, xm2p_* and xm3p_*
FINGER_W = 2.0
FINGERS = 2
GATE_L = 0.13
CN_SIDE = 2.15                      # xcn_* unit, w = l
CN_COUNT = 2                        # units a side, xcn_p1..2 and xcn_n1..2
CN_SPARES = 4                       # a side, both plates on the gate
CN_PER_ROW = 3
MIMS = {                            # w, l
    "cin": (36.5, 36.5),
    "cvcas": (36.5, 36.5),
    "cvb": (25.8, 25.8),
    "csense": (25.8, 25.8),
    "cdec": (57.7, 57.7),
    "cdump": (25.8, 25.8),
}
RESISTORS = {                       # kind, w, l
    "rb": ("rppd", 0.5, 40.0),
    "rl": ("rsil", 0.5, 55.0),
    "rlp": ("rppd", 2.0, 1.44),
    "rcas": ("rppd", 1.0, 8.0),
    "rpu": ("rppd", 0.5, 9.4),
    "rsrc": ("rppd", 4.0, 0.69),
    "rdec": ("rppd", 5.0, 0.5),
}
BIAS_MOS = {                        # kind, w, l, ng
    "mninv": ("nmos", 1.0, 0.13, 1),
    "mnsw": ("nmos", 10.0, 0.13, 5),
    "mnoffb": ("nmos", 2.0, 0.13, 1),
    "mnoffc": ("nmos", 2.0, 0.13, 1),
    "mndump": ("nmos", 1.0, 0.13, 1),
    "mpinv": ("pmos", 2.0, 0.13, 1),
    "mpsw": ("pmos", 10.0, 0.13, 5),
    "mpoff": ("pmos", 2.0, 0.13, 1),
    "mpen": ("pmos", 2.0, 0.13, 1),
    "mpdump": ("pmos", 2.0, 0.13, 1),
    "mpd": ("pmos", 40.0, 1.0, 8),
    "mpm": ("pmos", 40.0, 1.0, 8),
    "mpsh": ("pmos", 80.0, 0.13, 16),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "mim": (36, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via between a metal and the next: name, size, space, enclosure below, enclosure above
VIAS = {
    "m1": ("v1", 0.19, 0.29, 0.05, 0.05),
    "m2": ("v2", 0.19, 0.29, 0.05, 0.05),
    "m3": ("v3", 0.19, 0.29, 0.05, 0.05),
    "m4": ("v4", 0.19, 0.29, 0.05, 0.05),
    "m5": ("tv1", 0.42, 0.42, 0.1, 0.42),
    "tm1": ("tv2", 0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name, library):
        self.cell = gdstk.Cell(name)
        self.library = library

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def via(self, x0, y0, x1, y1, bottom, top):
        """Metal on every level from bottom to top over the box, with via arrays between."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            name, size, space, below, above = VIAS[metal]
            inset = max(below, above)
            self.array(name, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)

    def array(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def place(self, device, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(self.library[device], (snap(x), snap(y)),
                                      rotation=rotation, x_reflection=x_reflection))

    def label(self, text, metal, x, y):
        layer, _ = LAYER[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=25))


# Device library

def device_specs():
    specs = [["rf", "nmos", {"w": f"{FINGER_W * FINGERS:g}u", "l": f"{GATE_L:g}u", "ng": str(FINGERS)}],
             ["cn", "cmim", {"w": f"{CN_SIDE:g}u", "l": f"{CN_SIDE:g}u"}],
             ["ptap", "ptap1", {"w": "4u", "l": "0.78u"}],
             ["ntap", "ntap1", {"w": "4u", "l": "1u"}]]
    for name, (w, l) in MIMS.items():
        specs.append([name, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}])
    for name, (kind, w, l) in RESISTORS.items():
        specs.append([name, kind, {"w": f"{w:g}u", "l": f"{l:g}u"}])
    for name, (kind, w, l, ng) in BIAS_MOS.items():
        specs.append([name, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}])
    return specs


def device_library():
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, "moina_devices.gds")
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), path],
                   input=json.dumps(device_specs()), text=True, check=True)
    library = {}
    for cell in gdstk.read_gds(path).cells:
        cell.remove(*cell.labels)
        library[cell.name] = cell
    return library


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    return sorted((p.bounding_box() for p in cell.polygons
                   if p.layer == number and p.datatype == datatype), key=lambda b: (b[0][0], b[0][1]))


# MOS devices
#
# Every MOS is the kit's PCell with straps added below and above its fingers.
# A poly strap below the fingers joins the gates, with one contact under each
# drain strip. The sources run down to an M1 bar under the strap. The drains
# either join in an M1 bar above the fingers that returns down the right side
# (bias rows), or rise on Metal1 into the source bar of the M2 unit above (M1
# units, drain="link" with the link's top). Each terminal ends in an M2 stub
# whose top end is returned, so a channel below can pick it up. M1 units leave
# their sources to the row, which taps them between units of the same side. A
# flipped device is mirrored about its bottom edge, so its stubs face up.

def mos(d, device, x, y, drain="side", dummy=False, flip=False, link=None):
    cell = d.library[device]
    active = max(shapes(cell, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    width, height = active[1][0], active[1][1]
    strips = [(b[0][0] + b[1][0]) / 2 for b in shapes(cell, "m1")
              if abs(b[1][1] - height) < 1e-6 and abs(b[0][1]) < 1e-6]
    strips = sorted(set(round(c, 3) for c in strips))
    gates = shapes(cell, "poly")
    pmos = bool(shapes(cell, "nwell"))
    sources, drains = strips[0::2], strips[1::2]
    sign = -1 if flip else 1
    d.place(device, x, y, x_reflection=flip)

    def r(layer, x0, y0, x1, y1):
        d.rect(layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

    # gate strap and contacts
    left = min(gates[0][0][0], drains[0] - 0.15)
    right = max(gates[-1][1][0], drains[-1] + 0.15)
    r("poly", left, -0.52, right, -0.18)
    for c in drains:
        r("cont", c - 0.08, -0.45, c + 0.08, -0.29)
        r("m1", c - 0.13, -0.545, c + 0.13, -0.195)
        if not dummy:
            r("v1", c - 0.095, -0.465, c + 0.095, -0.275)
    if pmos:
        r("psd", left - 0.18, -0.72, max(right, width) + 0.18, 0)
    if not dummy:
        r("m2", drains[0] - 0.13, -0.515, drains[-1] + 0.13, -0.225)

    # sources
    for c in sources:
        r("m1", c - 0.08, -1.05, c + 0.08, 0)
    r("m1", sources[0] - 0.15, -1.05, sources[-1] + 0.15, -0.75)
    stubs = {"g": [(x + drains[0], y - sign * 0.225)]}
    source_taps = sources[:1] if drain == "side" else []
    if not dummy:
        for c in source_taps:
            r("v1", c - 0.095, -0.995, c + 0.095, -0.805)
        stubs["s"] = [(x + c, y - sign * 0.75) for c in source_taps]

    # drains
    top = height + 0.6
    if dummy:
        for c in sources + drains:
            r("m1", c - 0.08, height, c + 0.08, top)
        r("m1", sources[0] - 0.08, top - 0.3, sources[-1] + 0.08, top)
        r("m1", drains[0] - 0.13, -0.75, drains[0] + 0.13, -0.545)
        return {"t": [(x + sources[0], y - sign * 1.05)]}
    if drain == "link":
        c = drains[0]
        r("m1", c - 0.08, height, c + 0.08, link)
        return stubs
    for c in drains:
        r("m1", c - 0.08, height, c + 0.08, top)
    edge = width + 0.22
    r("m1", drains[0] - 0.08, top - 0.3, edge + 0.3, top)
    r("m1", edge, -1.5, edge + 0.3, top)
    r("v1", edge + 0.055, -1.395, edge + 0.245, -1.205)
    stubs["d"] = [(x + edge + 0.15, y - sign * 1.15)]
    return stubs


def unit_strips(cell):
    """Source and drain strip centres of a MOS PCell, and the height of its fingers."""
    height = max(b[1][1] for b in shapes(cell, "activ"))
    strips = sorted(set(round((b[0][0] + b[1][0]) / 2, 3) for b in shapes(cell, "m1")
                        if abs(b[1][1] - height) < 1e-6 and abs(b[0][1]) < 1e-6))
    return strips[0::2], strips[1::2], height


def upper_gate(d, device, x, y, via=True):
    """Places a unit with its gate strap above the fingers, a contact and pad on each drain strip."""
    cell = d.library[device]
    sources, drains, height = unit_strips(cell)
    gates = shapes(cell, "poly")
    d.place(device, x, y)
    top = y + height + 0.18
    d.rect("poly", x + min(gates[0][0][0], drains[0] - 0.15), top,
           x + max(gates[-1][1][0], drains[-1] + 0.15), top + 0.34)
    for c in drains:
        d.rect("cont", x + c - 0.08, top + 0.11, x + c + 0.08, top + 0.27)
        d.rect("m1", x + c - 0.13, top + 0.015, x + c + 0.13, top + 0.365)
        if via:
            d.rect("v1", x + c - 0.095, top + 0.095, x + c + 0.095, top + 0.285)
    return sources, drains, height


def cascode_mos(d, device, x, y):
    """An M2 unit: its sources join in a bar under the fingers, its gate strap lies above them.

    The gap under the unit then holds d1 alone. The drain is tapped low on its
    strip by a via stack to Metal4, under the d1 track that crosses the unit.
    Returns the Metal4 drain stubs.
    """
    sources, drains, _ = upper_gate(d, device, x, y)

    def r(layer, x0, y0, x1, y1):
        d.rect(layer, x + x0, y + y0, x + x1, y + y1)

    # sources down to the bar
    for c in sources:
        r("m1", c - 0.08, -0.48, c + 0.08, 0)
    r("m1", sources[0] - 0.15, -0.48, sources[-1] + 0.15, -0.18)

    # drain via stack, its Metal2 and Metal3 pads grown to their minimum area
    stubs = []
    for c in drains:
        d.via(x + c - 0.145, y + 0.35, x + c + 0.145, y + 0.64, "m1", "m4")
        r("m2", c - 0.145, 0.25, c + 0.145, 0.75)
        r("m3", c - 0.145, 0.25, c + 0.145, 0.75)
        stubs.append((x + c, y + 0.35))
    return stubs


def dump_mos(d, device, x, y):
    """An M3 unit, turned round: d1 on its middle strip and vdd on its outer strips.

    The middle strip drops to a Metal1 bar under the fingers, which the caller
    joins to d1. Each outer strip is tapped low by a via stack to the Metal3
    vdd track. Returns the x of every vdd tap.
    """
    outer, inner, _ = upper_gate(d, device, x, y)
    for c in inner:
        d.rect("m1", x + c - 0.08, y - 0.18, x + c + 0.08, y)
    taps = []
    for c in outer:
        d.via(x + c - 0.145, y + 0.35, x + c + 0.145, y + 0.64, "m1", "m3")
        d.rect("m2", x + c - 0.145, y + 0.25, x + c + 0.145, y + 0.75)
        d.rect("m3", x + c - 0.145, y + 0.25, x + c + 0.145, y + 0.75)
        taps.append(x + c)
    return taps


def cascode_dummy(d, device, x, y):
    """A dummy of the M2 and M3 rows, every terminal on a Metal1 bar 0.3 um under the fingers."""
    sources, drains, height = upper_gate(d, device, x, y, via=False)
    for c in drains:
        d.rect("m1", x + c - 0.08, y + height, x + c + 0.08, y + height + 0.195)
    for c in sources + drains:
        d.rect("m1", x + c - 0.08, y - 0.6, x + c + 0.08, y)
    d.rect("m1", x + sources[0] - 0.08, y - 0.6, x + sources[-1] + 0.08, y - 0.3)


def stub(d, x, y_top, y_bus, width=0.26):
    """M2 stub from a device terminal down (or up) to an M3 track, with Via2 at the track."""
    d.rect("m2", x - width / 2, y_top, x + width / 2, y_bus - 0.145 if y_bus < y_top else y_bus + 0.145)
    d.rect("v2", x - 0.095, y_bus - 0.095, x + 0.095, y_bus + 0.095)


def ptap(d, x0, y0, x1, y1):
    """Substrate tie: Activ in pSD, with contacts under Metal1."""
    d.rect("activ", x0, y0, x1, y1)
    d.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    d.rect("m1", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    d.array("cont", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.16, 0.2)


def ntap(d, x0, y0, x1, y1):
    d.rect("activ", x0, y0, x1, y1)
    d.rect("m1", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    d.array("cont", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.16, 0.2)


# Floorplan
#
# The centre line is x = 0, with the p side on the left and the n side on the
# right. RF inputs and the source pins leave at the bottom edge, the outputs at
# the top edge. Horizontal wiring is Metal3, vertical straps are Metal4, and
# every strap of a p net has its mirror image carrying the n net.

UNIT_PITCH = 2.0
LINK = 2.66                         # M2 unit above its M1 unit
DUMP_ROW = 3.065                    # M3 unit above its M2 unit, end bar 0.18 clear of the M2 gate pads
STACK_PITCH = 24.265
CN_PITCH = 3.65
CN_ROW_PITCH = 5.0
CN_PLATE = 0.6                      # Metal5 of the cmim PCell beyond its MIM
CN_BAR = 6.0                       # the TopMetal1 bars stay 1.64 clear of the other side's rows
CN_TIE = 29.9                       # ring rows tie down just outside the dump rows
# width and gap inside; vdump keeps 3 um off g, which picked up 3.3 fF from it at 1 um
STRAPS = [("d1", 0.5, 1.0), ("out", 2.6, 1.5), ("s", 2.6, 1.0), ("vcas", 1.0, 1.0), ("g", 1.5, 1.0),
          ("vdump", 1.0, 3.0)]
BOTH_SIDES = ("vcas", "vdump")      # one net on the straps of both sides
GATE_TRACKS = (-1.2, -2.7)          # below the M1 row
SOURCE_TRACKS = (-4.6, -7.9)
DRAIN_TRACKS = (3.4, 6.0)           # above the M3 row
D1_TRACKS = (-1.26, 1.25)           # from the M2 row: over the M1 units, over the M2 units
D1_DROP = 12.0                      # d1 of the Cn array drops here, clear of every tap and stub
RING = 1.6


class Core(Drawing):
    def __init__(self, library, half_width, height):
        super().__init__("moina_core", library)
        self.half_width = half_width
        self.height = height
        row_half = (RF_UNITS["m1"] + 2) * UNIT_PITCH / 2
        self.straps = {}
        x = row_half
        for name, width, gap in STRAPS:
            x += gap
            for sign, side in ((-1, "p"), (1, "n")):
                self.straps[name, side] = [sign * x, sign * (x + width), None, None]
            x += width

    def strap(self, net, side, y0, y1, bottom="m3", top="m4"):
        """Joins a horizontal wire at y0..y1 to a strap; top is the strap's layer (M4)."""
        if net in BOTH_SIDES and side is None:
            for s in ("p", "n"):
                self.strap(net, s, y0, y1, bottom, top)
            return
        x0, x1, low, high = self.straps[net, side]
        self.via(x0, y0, x1, y1, bottom, top)
        self.straps[net, side][2] = min(y0, low) if low is not None else y0
        self.straps[net, side][3] = max(y1, high) if high is not None else y1

    def track(self, net, side, x0, x1, y, width):
        """An M3 track from x0 to x1 that runs on to its strap."""
        if net in BOTH_SIDES:
            x0 = self.straps[net, "p"][1]
            x1 = self.straps[net, "n"][1]
        elif side == "p":
            x0 = self.straps[net, side][1]
        else:
            x1 = self.straps[net, side][1]
        self.rect("m3", x0, y - width / 2, x1, y + width / 2)
        self.strap(net, None if net in BOTH_SIDES else side, y - width / 2, y + width / 2)

    def draw_straps(self):
        """Draws every strap over the span of both sides, so the halves stay mirror images."""
        for net in {net for net, _ in self.straps}:
            spans = [self.straps[net, side][2:] for side in ("p", "n")]
            low, high = min(s[0] for s in spans), max(s[1] for s in spans)
            for side in ("p", "n"):
                self.straps[net, side][2:] = [low, high]
                x0, x1 = self.straps[net, side][:2]
                self.rect("m4", x0, low, x1, high)


def row_sides(first, count):
    """Sides along one row: a single unit at each end and pairs of one side between.

    Unit j and its mirror image count - 1 - j belong to opposite sides, which
    needs count = 2 mod 4.
    """
    other = "n" if first == "p" else "p"
    return [first if (j + 1) // 2 % 2 == 0 else other for j in range(count)]


def cascode_stack(core, y, count, first):
    """A row of M1 units at y with the rows of their M2 and M3 units above, dummies at the ends.

    Every M1 drain rises on Metal1 into the source bar of the M2 unit above it,
    and the source strips of the M2 unit rise on to a Metal1 bar under the M3
    unit above that, so d1 never leaves the column. The M3 units have d1 on
    their middle strip, which halves the junction that they add to d1. The M3
    row holds one more unit at each end, over the M2 dummy, whose bar runs on
    to the next column's.

    Neighbours of one side share a source tap below the M1 row and a d1 tap
    between the rows. The first side takes the nearer g, s and out tracks and
    the d1 track over the M1 units, the other side the rest. Returns the y of
    each side's d1 track.
    """
    if count % 4 != 2:
        sys.exit(f"draw_core.py: {count} units a row cannot mirror, give 2 mod 4")
    y2 = y + LINK
    y3 = y2 + DUMP_ROW
    sides = row_sides(first, count)
    slots = count + 2
    left = -((slots - 1) * UNIT_PITCH + 1.32) / 2
    xs = [left + (j + 1) * UNIT_PITCH for j in range(count)]
    stubs = {terminal: {"p": [], "n": []} for terminal in ("g", "s", "out", "d1")}
    outer, inner, _ = unit_strips(core.library["rf"])

    dump_taps = []
    for x in xs:
        mos(core, "rf", x, y, drain="link", link=LINK - 0.18)
        cascode_mos(core, "rf", x, y2)
        dump_taps += dump_mos(core, "rf", x, y3)
        for c in outer:
            core.rect("m1", x + c - 0.08, y2 + FINGER_W, x + c + 0.08, y3 - 0.18)
        core.rect("m1", x + outer[0] - 0.08, y3 - 0.34, x + outer[-1] + 0.08, y3 - 0.18)

    # row ends
    for x, inward in ((left, 1), (left + (slots - 1) * UNIT_PITCH, -1)):
        tie = mos(core, "rf", x, y, dummy=True)["t"][0]
        core.rect("m1", tie[0] - 0.08, y - 1.71, tie[0] + 0.22, tie[1])
        cascode_dummy(core, "rf", x, y2)

        # the end M3 unit, on the d1 of the column beside it
        dump_taps += dump_mos(core, "rf", x, y3)
        near = x + inward * UNIT_PITCH + (outer[0] if inward > 0 else outer[-1])
        middle = x + inner[0]
        core.rect("m1", min(middle, near) - 0.08, y3 - 0.34, max(middle, near) + 0.08, y3 - 0.18)

        # M3 dummy beyond it, tied to the M2 dummy under the bar
        x_dummy = x - inward * UNIT_PITCH
        cascode_dummy(core, "rf", x_dummy, y3)
        below = x + (outer[0] if inward > 0 else outer[-1])
        beyond = x_dummy + (outer[-1] if inward > 0 else outer[0])
        core.rect("m1", below - 0.08, y2 + FINGER_W, below + 0.08, y2 + 2.36)
        core.rect("m1", min(below, beyond) - 0.08, y2 + 2.2, max(below, beyond) + 0.08, y2 + 2.36)
        core.rect("m1", beyond - 0.08, y2 + 2.2, beyond + 0.08, y3 - 0.3)
    ptap(core, left - 1.0, y - 2.4, -left + 1.0, y - 1.62)
    core.rect("m1", -core.half_width, y - 2.3, core.half_width, y - 1.72)

    # A pair joins its source bars between the units, where the source and d1 taps
    # sit, its gate vias on Metal2 and its drain stacks on Metal4, with one g and
    # one out stub at the unit farther from the centre line. A single unit taps
    # its outer end.
    groups = []
    for x, side in zip(xs, sides):
        if groups and groups[-1][0] == side:
            groups[-1][1].append(x)
        else:
            groups.append((side, [x]))
    for side, members in groups:
        first_x, last_x = members[0], members[-1]
        if len(members) == 2:
            x0, x1, tap = first_x + 1.32, last_x, first_x + 1.66
        elif first_x < 0:
            x0, x1, tap = first_x - 0.35, first_x, first_x - 0.2
        else:
            x0, x1, tap = first_x + 1.32, first_x + 1.67, first_x + 1.52
        outer = (first_x if first_x < 0 else last_x) + 0.66
        core.rect("m1", x0, y - 1.05, x1, y - 0.75)
        core.rect("m1", x0, y2 - 0.48, x1, y2 - 0.18)
        core.rect("m2", first_x + 0.53, y - 0.515, last_x + 0.79, y - 0.225)
        core.rect("m4", first_x + 0.515, y2 + 0.35, last_x + 0.805, y2 + 0.64)
        core.rect("v1", tap - 0.095, y - 0.995, tap + 0.095, y - 0.805)
        core.via(tap - 0.145, y2 - 0.475, tap + 0.145, y2 - 0.185, "m1", "m3")
        core.rect("m2", tap - 0.145, y2 - 0.78, tap + 0.145, y2 - 0.185)
        stubs["g"][side].append((outer, y - 0.225))
        stubs["s"][side].append((tap, y - 0.75))
        stubs["out"][side].append((outer, y2 + 0.35))
        stubs["d1"][side].append((tap, y2 - 0.33))

    tracks = {}
    for terminal, offsets, width, base in (("g", GATE_TRACKS, 0.5, y), ("s", SOURCE_TRACKS, 1.3, y),
                                           ("out", DRAIN_TRACKS, 1.3, y3), ("d1", D1_TRACKS, 0.3, y2)):
        for side in ("p", "n"):
            y_track = base + offsets[0 if side == first else 1]
            taps = [x for x, _ in stubs[terminal][side]]
            for x_stub, y_stub in stubs[terminal][side]:
                if terminal == "d1":
                    core.rect("m3", x_stub - 0.15, y_stub, x_stub + 0.15, y_track)
                elif terminal == "out":
                    core.rect("m4", x_stub - 0.15, y_stub, x_stub + 0.15, y_track + 0.15)
                    core.via(x_stub - 0.15, y_track - 0.15, x_stub + 0.15, y_track + 0.15, "m3", "m4")
                else:
                    stub(core, x_stub, y_stub, y_track)
            core.track(terminal, side, min(taps) - 0.3, max(taps) + 0.3, y_track, width)
            if terminal == "d1":
                tracks[side] = y_track

    # vcas joins every M2 gate on one Metal2 line, out to both vcas straps
    x0, x1 = core.straps["vcas", "p"][1], core.straps["vcas", "n"][1]
    y_vcas = y2 + FINGER_W + 0.37
    core.rect("m2", x0, y_vcas - 0.145, x1, y_vcas + 0.145)
    core.strap("vcas", None, y_vcas - 0.145, y_vcas + 0.145, "m2", "m4")

    # M3 drains on a Metal3 vdd track, up to the TopMetal2 drop on the centre line
    core.rect("m3", min(dump_taps) - 0.145, y3 + 0.25, max(dump_taps) + 0.145, y3 + 1.25)
    core.via(-1.0, y3 + 0.25, 1.0, y3 + 2.15, "m3", "tm2")

    # vdump on the M3 gates, as vcas on the M2 gates
    x0, x1 = core.straps["vdump", "p"][1], core.straps["vdump", "n"][1]
    y_vdump = y3 + FINGER_W + 0.37
    core.rect("m2", x0, y_vdump - 0.145, x1, y_vdump + 0.145)
    core.strap("vdump", None, y_vdump - 0.145, y_vdump + 0.145, "m2", "m4")
    return tracks


def cn_array(core, y, vss, d1_tracks):
    """Neutralization units in rows P N N P of three inside a ring of dummies.

    Every unit of a P row has g_p on its top plate, a TopMetal1 strip that runs on to
    the g_p strap. The centre unit is an xcn_p with d1_n below, on a Metal3 line to a
    Metal4 drop that runs down to the d1_n track of the cascode stack below. The two
    spares beside it and the ring units at the row ends have g_p below as well. N rows
    mirror this with g_n and d1_p. The row order follows the Thue-Morse sequence, so
    both sides share one centroid.
    """
    columns = CN_PER_ROW + 2
    inner = [("n" if bin(i).count("1") % 2 else "p") for i in range(2 * (CN_COUNT + CN_SPARES) // CN_PER_ROW)]
    if 2 * CN_COUNT != len(inner):
        sys.exit("draw_core.py: the Cn array holds one unit at the centre of each inner row")
    kinds = ["ring"] + inner + ["ring"]
    rows = len(kinds)
    x_first = -((columns - 1) * CN_PITCH + CN_SIDE) / 2
    x_last = x_first + (columns - 1) * CN_PITCH
    left, right = x_first - CN_PLATE, x_last + CN_SIDE + CN_PLATE
    drops = {"p": [], "n": []}
    for r, kind in enumerate(kinds):
        y0 = y + r * CN_ROW_PITCH
        yc = y0 + CN_SIDE / 2
        cn_xs = []
        for c in range(columns):
            x0 = x_first + c * CN_PITCH
            core.place("cn", x0, y0)
            if kind != "ring" and c == columns // 2:
                xc = x0 + CN_SIDE / 2
                core.via(xc - 0.25, yc - 1.3, xc + 0.25, yc - 0.8, "m3", "m5")
                cn_xs.append(xc)
            elif kind != "ring" and 0 < c < columns - 1:
                # spare: its plate joins the shorted ring unit beside it
                toward = -1 if c < columns // 2 else 1
                edge = x0 - CN_PLATE if toward < 0 else x0 + CN_SIDE + CN_PLATE
                core.rect("m5", edge, y0 - CN_PLATE, edge + toward * (CN_PITCH - CN_SIDE - 2 * CN_PLATE), y0 + CN_SIDE + CN_PLATE)

        # shorted units: bottom plate to the top strip by TopVia1 beyond the row end
        for edge, out in ((left, -1), (right, 1)):
            core.rect("m5", edge, yc - 0.41, edge + out * 1.0, yc + 0.41)
            core.rect("tv1", edge + out * 0.29, yc - 0.21, edge + out * 0.71, yc + 0.21)
        strip = [left - 1.13, right + 1.13]
        if kind == "ring":
            # every plate on one Metal5 sheet, tied down beside the pair rows
            core.rect("m5", left, y0 - CN_PLATE, right, y0 + CN_SIDE + CN_PLATE)
            core.rect("tm1", strip[0], yc - 0.82, strip[1], yc + 0.82)
            for sign in (-1, 1):
                x0, x1 = sorted((sign * CN_TIE, sign * (CN_TIE + 0.64)))
                core.rect("m5", sign * right, yc - 0.41, x1 if sign > 0 else x0, yc + 0.41)
                core.via(x0, yc - 0.41, x1, yc + 0.41, "m1", "m5")
                core.rect("m1", x0, vss, x1, yc)
            continue
        drain = "n" if kind == "p" else "p"
        x_drop = D1_DROP if drain == "n" else -D1_DROP
        if kind == "p":
            strip[0] = left - CN_BAR
        else:
            strip[1] = right + CN_BAR
        core.rect("m3", cn_xs[0], yc - 1.25, x_drop, yc - 0.85)
        core.via(x_drop - 0.15, yc - 1.25, x_drop + 0.15, yc - 0.85, "m3", "m4")
        drops[drain].append(yc - 0.85)
        core.rect("tm1", strip[0], yc - 0.82, strip[1], yc + 0.82)

    # d1 drops down to the stack below, both over the span of the two, so the halves stay mirror images
    low = min(d1_tracks.values()) - 0.15
    high = max(max(tops) for tops in drops.values())
    for side in drops:
        x_drop = D1_DROP if side == "n" else -D1_DROP
        y_track = d1_tracks[side]
        core.rect("m4", x_drop - 0.15, low, x_drop + 0.15, high)
        core.via(x_drop - 0.15, y_track - 0.15, x_drop + 0.15, y_track + 0.15, "m3", "m4")

    # one TopMetal1 bar a side joins its rows and runs out to the g strap at mid height
    y_first = y + CN_ROW_PITCH + CN_SIDE / 2
    y_last = y_first + (rows - 3) * CN_ROW_PITCH
    y_mid = (y_first + y_last) / 2
    for side, x0, x1 in (("p", left - CN_BAR, left - CN_BAR + 1.64), ("n", right + CN_BAR - 1.64, right + CN_BAR)):
        core.rect("tm1", x0, y_first - 0.82, x1, y_last + 0.82)
        strap = core.straps["g", side][1]
        core.rect("tm1", strap, y_mid - 0.82, x0 if side == "p" else x1, y_mid + 0.82)
        core.strap("g", side, y_mid - 0.82, y_mid + 0.82, "m4", "tm1")
    return y + rows * CN_ROW_PITCH - CN_ROW_PITCH + CN_SIDE + CN_PLATE


def terminals(d, device, x, y, rotation=0):
    """Metal1 terminal boxes of a two-terminal device placed at x, y (rotation 0 or 90 deg)."""
    boxes = []
    for (x0, y0), (x1, y1) in shapes(d.library[device], "m1"):
        if rotation:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        boxes.append((x + x0, y + y0, x + x1, y + y1))
    return sorted(set(boxes), key=lambda b: (b[1], b[0]))


# The NMOS row drops onto the upper half of the channel and the PMOS row rises to
# the lower half, so stubs of the two rows never meet. Nets of both halves are
# joined by M4 jumpers right of the rows, or run out to the ring and the straps.
# A replica's source takes the track of its drain, left of the drain's span.
NMOS_TRACKS = ["rep", "nsrc_s", "ncas", "vb", "vcas", "sense", "iref", "en", "dump_b", "enb", "pg", "vdump",
               "vss"]
SHARED_TRACKS = {"rep_s": "rep"}
PMOS_TRACKS = ["vss", "vcas", "vdump", "pu", "sense", "vb", "iref", "en", "dump_b", "enb", "pg", "vdd"]
JUMPERS = ["vb", "sense", "iref", "en", "dump_b", "enb", "pg"]
SENSE_RISER = 55.0


def bias_block(core, y_row):
    """Replica stack, vcas loop, switches and EN inverter: NMOS over a channel, PMOS under it."""
    tracks = {"n": {}, "p": {}}
    y = y_row - 2.0
    for half, names in (("n", NMOS_TRACKS), ("p", PMOS_TRACKS)):
        for net in names:
            tracks[half][net] = y
            y -= 0.8
    for net, host in SHARED_TRACKS.items():
        tracks["n"][net] = tracks["n"][host]
    y_pmos = y + 0.8 - 2.0
    pins = {half: {net: [] for net in tracks[half]} for half in tracks}

    def wire(half, stubs, nets):
        for terminal, net in nets.items():
            for x_stub, y_stub in stubs[terminal]:
                stub(core, x_stub, y_stub, tracks[half][net])
                pins[half][net].append(x_stub)

    # rcas and the replica source resistors, turned to lie along the row
    x = -27.5
    for name, nets in (("rcas", ("ncas", "vss")), ("rsrc", ("vss", "nsrc_s")), ("rsrc", ("vss", "rep_s"))):
        (_, bottom), (_, top) = core.library[name].bounding_box()
        x_place = x + top - 0.16
        core.place(name, x_place, y_row, rotation=1.5707963267948966)
        for (x0, y0, x1, y1), net in zip(terminals(core, name, x_place, y_row, 1), nets):
            xc = (x0 + x1) / 2
            core.rect("m1", x0, y_row - 1.45, x1, y1)
            core.rect("v1", xc - 0.095, y_row - 1.3, xc + 0.095, y_row - 1.11)
            stub(core, xc, y_row - 1.06, tracks["n"][net])
            pins["n"][net].append(xc)
        x = x_place - bottom + 0.84

    # replica stacks between dummies, the same unit and orientation as M1 and M2
    replica = [None, ("rep", "vb", "rep_s"), ("iref", "vcas", "rep"), ("pg", "vb", "nsrc_s"),
               ("sense", "vcas", "ncas"), None]
    nmos_start = x
    for nets in replica:
        if nets is None:
            tie = mos(core, "rf", x, y_row, dummy=True)["t"][0]
            core.rect("v1", tie[0] - 0.095, tie[1] + 0.055, tie[0] + 0.095, tie[1] + 0.245)
            stub(core, tie[0], tie[1] + 0.3, tracks["n"]["vss"])
        else:
            wire("n", mos(core, "rf", x, y_row), dict(zip("dgs", nets)))
        x += 2.2
    x += 0.4
    for name, nets in (("mninv", ("enb", "en", "vss")), ("mnsw", ("iref", "en", "vb")),
                       ("mnoffb", ("vb", "enb", "vss")), ("mnoffc", ("vcas", "enb", "vss")),
                       ("mndump", ("vdump", "dump_b", "vss"))):
        wire("n", mos(core, name, x, y_row), dict(zip("dgs", nets)))
        x += device_width(core, name) + 1.0
    # the tie starts 0.2 um inside the row, so its pSD clears rsrc's by the 0.31 um rule
    ptap(core, nmos_start - 0.2, y_row + 3.0, x - 0.5, y_row + 3.78)

    def tied_well(start, end, net):
        """An N-well over the PMOS from start to end, its tie along the bottom
        and a Metal1 riser at the right end up to the net's track."""
        core.rect("nwell", start - 0.8, y_pmos + 1.2, end + 1.2, y_pmos - 7.6)
        ntap(core, start - 0.3, y_pmos - 6.1, end + 0.4, y_pmos - 7.1)
        track = tracks["p"][net]
        core.rect("m1", end - 0.2, track + 0.3, end + 0.33, y_pmos - 6.3)
        core.via(end - 0.2, track - 0.2, end + 0.33, track + 0.2, "m1", "m3")
        pins["p"][net].append(end)

    # PMOS in one well under the channel, tied at the bottom
    x = -25.0
    pmos_start = x
    for name, nets in (("mpinv", ("enb", "en", "vdd")), ("mpsw", ("iref", "enb", "vb")),
                       ("mpen", ("pu", "enb", "vdd")), ("mpoff", ("pg", "en", "vdd")),
                       ("mpd", ("pg", "pg", "vdd")), ("mpm", ("sense", "pg", "vdd")),
                       ("mpdump", ("vdump", "dump_b", "vcas"))):
        wire("p", mos(core, name, x, y_pmos, flip=True), dict(zip("dgs", nets)))
        x += device_width(core, name) + 1.2
    tied_well(pmos_start, x, "vdd")
    core.via(-1.0, y_pmos - 8.5, 1.0, y_pmos - 6.5, "m1", "tm2")

    # vcas pull-up left of the shared well, turned to lie along the row
    (_, bottom), (_, top) = core.library["rpu"].bounding_box()
    x_place = pmos_start - 1.8 + bottom
    y_res = y_pmos - 2.0
    core.place("rpu", x_place, y_res, rotation=1.5707963267948966)
    for (x0, y0, x1, y1), net in zip(terminals(core, "rpu", x_place, y_res, 1), ("pu", "vcas")):
        xc = (x0 + x1) / 2
        core.rect("m1", x0, y0, x1, y_pmos + 1.45)
        core.rect("v1", xc - 0.095, y_pmos + 1.11, xc + 0.095, y_pmos + 1.3)
        stub(core, xc, y_pmos + 1.06, tracks["p"][net])
        pins["p"][net].append(xc)

    # the vcas follower in a well of its own, tied to vcas, 1.8 um of p-well
    # from the shared well
    x += 3.8
    sh_start = x
    wire("p", mos(core, "mpsh", x, y_pmos, flip=True), dict(zip("dgs", ("vss", "sense", "vcas"))))
    x += device_width(core, "mpsh") + 1.2
    tied_well(sh_start, x, "vcas")

    # channel, and the nets that leave it
    jumper_x = {net: x + 0.9 + 0.8 * i for i, net in enumerate(JUMPERS)}
    exports = {"n": {"vb": (-50.3, 58.8), "sense": (SENSE_RISER, SENSE_RISER + 1.64)},
               "p": {"iref": (-24.3, -24.3), "en": (-22.3, -22.3), "dump_b": (-20.3, -20.3)}}
    for half in tracks:
        exports[half]["vss"] = (-core.half_width, core.half_width)
        for net in JUMPERS:
            if net in tracks[half]:
                span = exports[half].get(net, (jumper_x[net], jumper_x[net]))
                exports[half][net] = (min(span[0], jumper_x[net]), max(span[1], jumper_x[net] + 0.4))
        for net, y in tracks[half].items():
            x0, x1 = min(pins[half][net]) - 0.3, max(pins[half][net]) + 0.3
            if net in exports[half]:
                x0, x1 = min(x0, exports[half][net][0]), max(x1, exports[half][net][1])
            if net in BOTH_SIDES:
                core.track(net, None, x0, x1, y, 0.4)
            else:
                core.rect("m3", x0, y - 0.2, x1, y + 0.2)
    for net, xj in jumper_x.items():
        y0, y1 = tracks["p"][net], tracks["n"][net]
        core.via(xj, y0 - 0.2, xj + 0.4, y0 + 0.2, "m3", "m4")
        core.via(xj, y1 - 0.2, xj + 0.4, y1 + 0.2, "m3", "m4")
        core.rect("m4", xj, y0 - 0.2, xj + 0.4, y1 + 0.2)
    for net in ("iref", "en", "dump_b"):
        x0 = exports["p"][net][0]
        y = tracks["p"][net]
        core.via(x0, y - 0.2, x0 + 0.8, y + 0.2, "m3", "m4")
        core.rect("m4", x0, 0.3, x0 + 0.8, y + 0.2)
        core.label(net, "m4", x0 + 0.4, 1.0)
    for net in ("sense", "ncas"):
        core.label(net, "m3", min(pins["n"][net]), tracks["n"][net])
    y = tracks["n"]["sense"]
    core.via(SENSE_RISER, y - 0.2, SENSE_RISER + 1.64, y + 0.2, "m3", "m4")
    return tracks["n"], y_pmos - 8.5


def device_width(core, device):
    (x0, _), (x1, _) = max(shapes(core.library[device], "activ"),
                           key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x1 - x0


def ring(core):
    """Substrate tie around the core, with Metal1 to Metal3 over it as the vss ring."""
    w, h = core.half_width, core.height
    for x0, y0, x1, y1 in ((-w, 0, w, RING), (-w, h - RING, w, h),
                           (-w, RING, -w + RING, h - RING), (w - RING, RING, w, h - RING)):
        ptap(core, x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
        core.via(x0, y0, x1, y1, "m1", "m3")
    core.label("vss", "m1", -w + RING / 2, h / 2)


def to_ring(core, x, y0, y1, side):
    """An M3 line from x out to the ring on the given side (-1 left, 1 right)."""
    core.rect("m3", x, y0, side * core.half_width, y1)


def main():
    library = device_library()
    cin_w, cin_l = MIMS["cin"]
    cdec_w, cdec_l = MIMS["cdec"]
    half_width = 100.0
    y_bias = 34.0
    y_m1 = 44.0
    y_stack = y_m1 + STACK_PITCH
    y_cn = y_stack + LINK + DUMP_ROW + DRAIN_TRACKS[1] + 2.5
    cn_rows = 2 * (CN_COUNT + CN_SPARES) // CN_PER_ROW + 2
    y_top = y_cn + (cn_rows - 1) * CN_ROW_PITCH + CN_SIDE + CN_PLATE + 1.0
    y_side = y_m1 + 2.0 + MIMS["cvb"][1] + 3.5 + MIMS["csense"][1] + 3.0
    # the load rsil runs up from y_top to a TopMetal2 drop clear below the vdd rail
    height = max(max(y_top, y_side) + cdec_l + 5.0, y_top + RESISTORS["rl"][2] + 25.0)
    core = Core(library, half_width, height)

    ring(core)
    track_y, y_vdd = bias_block(core, y_bias)
    if RF_UNITS["m1"] != RF_UNITS["m2"]:
        sys.exit("draw_core.py: every M1 unit needs its M2 unit above it")
    if RF_UNITS["m3"] != RF_UNITS["m2"] + 2:
        sys.exit("draw_core.py: the M3 rows hold one unit over each M2 unit and one at each end")
    cascode_stack(core, y_m1, RF_UNITS["m1"], "p")
    d1_tracks = cascode_stack(core, y_stack, RF_UNITS["m1"], "n")
    cn_array(core, y_cn, y_stack - 2.0, d1_tracks)

    for sign, side in ((-1, "p"), (1, "n")):
        # input capacitor: in on TopMetal1 at the bottom edge, g on its Metal5 plate
        cin_x = -half_width + 2.5 if sign < 0 else half_width - 2.5 - cin_w
        core.place("cin", cin_x, 3.0)
        x_in = cin_x + cin_w / 2
        core.rect("tm1", x_in - 2.0, 0.3, x_in + 2.0, 5.0)
        core.label("in_" + side, "tm1", x_in, 1.0)
        g0, g1 = core.straps["g", side][:2]
        bar = (cin_x + cin_w - 1.0, g1) if sign < 0 else (g1, cin_x + 1.0)
        core.rect("m5", bar[0], 3.0 + cin_l - 1.6, bar[1], 3.0 + cin_l + 0.6)
        core.strap("g", side, 3.0 + cin_l - 1.6, 3.0 + cin_l + 0.6, "m4", "m5")

        # source pin at the bottom edge
        core.straps["s", side][2] = 0.3
        s0, s1 = core.straps["s", side][:2]
        core.label("s_" + side, "m4", (s0 + s1) / 2, 1.0)

        # gate bias resistor from the vb track up to g
        rb_w, rb_l = RESISTORS["rb"][1:]
        rb_x = sign * 50.0 - rb_w / 2
        rb_y = track_y["vb"] + 0.5
        core.place("rb", rb_x, rb_y)
        low, high = terminals(core, "rb", rb_x, rb_y)
        core.via(rb_x - 0.05, track_y["vb"] - 0.2, rb_x + rb_w + 0.05, low[3], "m1", "m3")
        core.via(rb_x - 0.05, high[1], rb_x + rb_w + 0.05, high[3] + 0.4, "m1", "m5")
        core.rect("m5", rb_x - 0.05, high[1], g1, high[3] + 0.4)
        core.strap("g", side, high[1], high[3] + 0.4, "m4", "m5")

        # load above the cascode pair: rppd from out, then rsil up to the vdd rail
        o0, o1 = core.straps["out", side][:2]
        out_x = (o0 + o1) / 2
        core.straps["out", side][3] = height - 0.3
        core.label("out_" + side, "m4", out_x, height - 1.0)

        load_x = out_x - sign * 4.0
        rlp_w = RESISTORS["rlp"][1]
        rlp_x, rlp_y = load_x - rlp_w / 2, y_top + 3.0
        core.place("rlp", rlp_x, rlp_y)
        low, top = terminals(core, "rlp", rlp_x, rlp_y)
        core.via(rlp_x, low[1] - 1.0, rlp_x + rlp_w, low[3], "m1", "m3")
        core.rect("m3", rlp_x, low[1] - 1.0, out_x, low[3])
        core.strap("out", side, low[1] - 1.0, low[3])
        rl_w = RESISTORS["rl"][1]
        rl_x, rl_y = load_x - rl_w / 2, rlp_y + 3.5
        core.place("rl", rl_x, rl_y)
        bottom, high = terminals(core, "rl", rl_x, rl_y)
        core.rect("m1", bottom[0], top[1], bottom[2], bottom[3])
        core.via(load_x - 1.0, high[1], load_x + 1.0, high[1] + 2.0, "m1", "tm2")
        core.rect("tm2", load_x - 1.0, high[1], load_x + 1.0, height - 4.0)

        # supply decoupling: vdd on TopMetal1, dec on Metal5 down to its damping resistor
        cdec_x = -half_width + 2.5 if sign < 0 else half_width - 2.5 - cdec_w
        cdec_y = height - 2.5 - cdec_l
        core.place("cdec", cdec_x, cdec_y)
        rd_w, rd_l = RESISTORS["rdec"][1:]
        rd_x = cdec_x + 2.0 if sign < 0 else cdec_x + cdec_w - 2.0 - rd_w
        rd_y = cdec_y - 3.0
        core.place("rdec", rd_x, rd_y)
        low, high = terminals(core, "rdec", rd_x, rd_y)
        core.via(rd_x, high[1], rd_x + rd_w, high[3] + 0.5, "m1", "m5")
        core.rect("m5", rd_x, high[1], rd_x + rd_w, cdec_y)
        core.rect("m1", rd_x + rd_w / 2, low[1], sign * half_width, low[3])

        # bias decoupling beside the pairs: cvcas on the p side, cvb on the n side
        name = "cvcas" if sign < 0 else "cvb"
        cw, cl = MIMS[name]
        cx = -half_width + 2.5 if sign < 0 else half_width - 2.5 - cw
        cy = y_m1 + 2.0
        core.place(name, cx, cy)
        corner = cx - 0.6 if sign < 0 else cx + cw + 0.1
        core.via(corner, cy + 1.0, corner + 0.5, cy + 1.5, "m3", "m5")
        to_ring(core, corner + (0.5 if sign > 0 else 0), cy + 1.0, cy + 1.5, sign)
        if sign < 0:
            # the tab runs to the vcas strap under the first M2 row, clear of its vcas line
            tab = cx + cw + 0.85
            core.rect("tm1", cx + cw - 2.0, cy + 0.6, tab + 1.64, cy + 2.24)
            core.via(tab, cy + 0.6, tab + 1.64, cy + 2.24, "m3", "tm1")
            core.rect("m3", tab, cy + 0.6, core.straps["vcas", "p"][1], cy + 2.24)
            core.strap("vcas", "p", cy + 0.6, cy + 2.24)
        else:
            tab = 57.16
            core.rect("tm1", tab, cy + 8.0, cx + 2.0, cy + 9.64)
            core.via(tab, cy + 8.0, tab + 1.64, cy + 9.64, "m4", "tm1")
            core.rect("m4", tab, track_y["vb"] - 0.2, tab + 1.64, cy + 9.64)
            core.via(tab, track_y["vb"] - 0.2, tab + 1.64, track_y["vb"] + 0.2, "m3", "m4")

            # loop compensation above cvb, sense on a riser of its own
            sy = cy + cl + 3.5
            core.place("csense", cx, sy)
            corner = cx + cw + 0.1
            core.via(corner, sy + 1.0, corner + 0.5, sy + 1.5, "m3", "m5")
            to_ring(core, corner + 0.5, sy + 1.0, sy + 1.5, sign)
            riser = (SENSE_RISER, SENSE_RISER + 1.64)
            core.rect("tm1", riser[0], sy + 14.0, cx + 2.0, sy + 15.64)
            core.via(riser[0], sy + 14.0, riser[1], sy + 15.64, "m4", "tm1")
            core.rect("m4", riser[0], track_y["sense"] - 0.2, riser[1], sy + 15.64)

    # vdump decoupling above cvcas, its top plate on a TopMetal1 tab to the vdump strap
    cw = MIMS["cdump"][0]
    cx, cy = -half_width + 2.5, y_m1 + 2.0 + MIMS["cvcas"][1] + 3.5
    core.place("cdump", cx, cy)
    core.via(cx - 0.6, cy + 1.0, cx - 0.1, cy + 1.5, "m3", "m5")
    to_ring(core, cx - 0.6, cy + 1.0, cy + 1.5, -1)
    inner, outer = core.straps["vdump", "p"][:2]
    core.rect("tm1", cx + cw - 2.0, cy + 0.6, inner, cy + 2.24)
    core.via(outer - 0.64, cy + 0.6, inner, cy + 2.24, "m4", "tm1")
    core.strap("vdump", "p", cy + 0.6, cy + 2.24, "m4", "m4")

    # vdd: TopMetal2 rail over the decoupling capacitors, down the centre to the bias
    rail = (height - 8.0, height - 3.5)
    core.rect("tm2", -half_width + 3.0, rail[0], half_width - 3.0, rail[1])
    for sign in (-1, 1):
        cdec_x = -half_width + 2.5 if sign < 0 else half_width - 2.5 - cdec_w
        core.array("tv2", cdec_x + 2.0, rail[0] + 0.5, cdec_x + cdec_w - 2.0, rail[1] - 0.5, 0.9, 1.06)
    core.rect("tm2", -1.0, y_vdd, 1.0, rail[1])
    core.label("vdd", "tm2", 0.0, rail[0] + 2.0)

    core.draw_straps()
    for side in ("p", "n"):
        for net in ("g", "d1"):
            x0, x1, y0, y1 = core.straps[net, side]
            core.label(f"{net}_{side}", "m4", (x0 + x1) / 2, (y0 + y1) / 2)
    x0, x1, y0, y1 = core.straps["vcas", "p"]
    core.label("vcas", "m4", (x0 + x1) / 2, (y0 + y1) / 2)
    lib = gdstk.Library("moina_core")
    lib.add(core.cell)
    lib.add(*core.cell.dependencies(True))
    lib.write_gds(os.path.join(OUT, "moina_core.gds"))
    print(f"draw_core.py: {2 * half_width:g} x {height:g} um")


if __name__ == "__main__":
    main()
