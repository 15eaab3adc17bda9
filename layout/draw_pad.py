#!/usr/bin/env python3
"""Draws the RF pad on IHP SG13G2 and writes build/gds/moina_pad.gds."""

import math
import os

import gdstk

# Pad sizes (um)
PAD_WIDTH = 60.0                    # TopMetal2 octagon, across flats
PASSIV_ENCLOSURE = 2.1              # Pas.c
FEED_WIDTH = 4.0
FEED_LENGTH = 40.0                  # from the plate's edge toward the core
FEED_OVERLAP = 2.0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYER = {"passiv": (9, 0), "dfpad": (41, 0), "tm2": (134, 0)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def octagon(half_width):
    """A regular octagon centred on the origin, flats on the axes, as the kit's bondpad draws it."""
    corner = snap(half_width * (1 - 1 / (math.sqrt(2) + 1)))
    r = snap(half_width)
    return [(-r, -r + corner), (-r, r - corner), (-r + corner, r), (r - corner, r),
            (r, r - corner), (r, -r + corner), (r - corner, -r), (-r + corner, -r)]


def polygon(cell, layer, points):
    number, datatype = LAYER[layer]
    cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))


def plate(cell):
    half = PAD_WIDTH / 2
    polygon(cell, "tm2", octagon(half))
    polygon(cell, "dfpad", octagon(half))
    polygon(cell, "passiv", octagon(half - PASSIV_ENCLOSURE))
    number, _ = LAYER["tm2"]
    cell.add(gdstk.Label("pad", (0, 0), layer=number, texttype=25))


def main():
    os.makedirs(OUT, exist_ok=True)

    # the plate alone, which the extraction compares against the whole pad
    alone = gdstk.Cell("moina_pad_plate")
    plate(alone)

    # plate and feed; the feed leaves the top flat toward the core
    pad = gdstk.Cell("moina_pad")
    plate(pad)
    half = PAD_WIDTH / 2
    number, datatype = LAYER["tm2"]
    pad.add(gdstk.rectangle((snap(-FEED_WIDTH / 2), snap(half - FEED_OVERLAP)),
                            (snap(FEED_WIDTH / 2), snap(half + FEED_LENGTH)),
                            layer=number, datatype=datatype))

    lib = gdstk.Library("moina_pad")
    lib.add(pad, alone)
    lib.write_gds(os.path.join(OUT, "moina_pad.gds"))
    print(f"draw_pad.py: {PAD_WIDTH:g} um octagon, feed {FEED_WIDTH:g} x {FEED_LENGTH:g} um")


if __name__ == "__main__":
    main()
