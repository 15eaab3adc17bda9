#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of SG13G2, measured on a flattened GDS cell."""
import argparse
import math
import sys
import time

import gdstk
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)

# SG13G2 layout rules, 7.2 Latch-up
# LU.b: Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie (20.00 um)
# The kit's deck passes an N+ area once any part of it reaches a grown tie. We
# measure every point of the area, as the rule is worded.
TIE_DISTANCE = 20.0

# We sample every N+ area on a grid of this pitch and on its edges. Any point of
# the area lies within (1/sqrt(2) + 1/2) pitch of a sample, so a distance is
# under-read by at most 1.21 pitch (0.06 um).
PITCH = TIE_DISTANCE / 400
PITCH_ERROR = (1 / math.sqrt(2) + 0.5) * PITCH

# SG13G2 layout rules, 5.16 Metal1, 5.17 Metal(n) and 5.25 TopMetal2
# M1.e: Min. space of Metal1 lines if, at least one line is wider than 0.3 um and the parallel run is more than 1.0 um
# M1.f: Min. space of Metal1 lines if, at least one line is wider than 10.0 um and the parallel run is more than 10.0 um
# Mn.e: Min. space of Metal(n) lines if, at least one line is wider than 0.39 um and the parallel run is more than 1.0 um
# Mn.f: Min. space of Metal(n) lines if, at least one line is wider than 10.0 um and the parallel run is more than 10.0 um
# TM2.bR: Min. space of TopMetal2 lines if, at least one line is wider than 5.0 um and the parallel run
#         is more than 50.0 um (Not checked within IND regions)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
WIDE_SPACING = [
    # rule, layer, wider than, run above, space at least (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                             (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# coordinates are on a 1 nm grid
EPSILON = 1e-6


class InputError(Exception):
    pass


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


# reading

def load(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot open {path}: {error.strerror}")
    if header != b"\x00\x06\x00\x02":
        raise InputError(f"{path} is not a GDS file (no HEADER record at its start)")
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except OSError as error:
        raise InputError(f"cannot read {path} as GDS: {error}")

    cells = {cell.name: cell for cell in library.cells}
    if cell_name is not None:
        if cell_name not in cells:
            raise InputError(f"{path} has no cell {cell_name} (cells: {', '.join(sorted(cells)) or 'none'})")
        return cells[cell_name]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


# geometry helpers

def outline_points(polygon, pitch):
    points = polygon.points
    ends = np.roll(points, -1, axis=0)
    samples = []
    for start, end in zip(points, ends):
        steps = max(1, math.ceil(np.hypot(*(end - start)) / pitch))
        fractions = np.arange(steps)[:, None] / steps
        samples.append(start + fractions * (end - start))
    return np.concatenate(samples)


def area_points(polygon, pitch):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = x0 + pitch * np.arange(math.ceil((x1 - x0) / pitch) + 1)
    ys = y0 + pitch * np.arange(math.ceil((y1 - y0) / pitch) + 1)
    grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
    inside = np.array(gdstk.inside(grid, [polygon]), dtype=bool)
    return np.concatenate([outline_points(polygon, pitch), grid[inside]])


def segments(polygons):
    starts = [polygon.points for polygon in polygons]
    ends = [np.roll(points, -1, axis=0) for points in starts]
    return np.concatenate(starts), np.concatenate(ends)


def distance_to_segments(points, starts, ends):
    span = ends - starts
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-18)
    nearest = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(starts))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        t = np.clip(((block - starts) * span).sum(axis=2) / length2, 0.0, 1.0)
        gap = block - (starts + t[..., None] * span)
        nearest[first:first + chunk] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def counterclockwise(polygon):
    points = polygon.points
    x, y = points[:, 0], points[:, 1]
    twice_area = x @ np.roll(y, -1) - y @ np.roll(x, -1)
    return points if twice_area > 0 else points[::-1]


def clean_edges(polygons):
    """Edges of merged polygons with collinear pieces joined and keyhole cuts removed.

    Each edge is (direction key, offset, start, end), with the direction as a unit
    vector along a counterclockwise outline, offset = normal . point and start < end
    measured along the direction.
    """
    lines = {}
    for polygon in polygons:
        points = counterclockwise(polygon)
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            span = end - start
            length = np.hypot(*span)
            if length < EPSILON:
                continue
            direction = span / length
            key = (round(direction[0], 9) + 0.0, round(direction[1], 9) + 0.0)
            normal = np.array([direction[1], -direction[0]])
            offset = round(float(normal @ start), 6)
            along = sorted((float(direction @ start), float(direction @ end)))
            lines.setdefault((key, offset), []).append(along)

    # A keyhole cut runs both ways along one line, so the overlap of opposite
    # pieces on the same line is inside the shape and is dropped.
    edges = []
    for (key, offset), pieces in lines.items():
        opposite = lines.get(((-key[0] + 0.0, -key[1] + 0.0), -offset + 0.0), [])
        flipped = [(-b, -a) for a, b in opposite]
        for a, b in subtract(union(pieces), union(flipped)):
            if b - a > EPSILON:
                edges.append((key, offset, a, b))
    return edges


def union(intervals):
    merged = []
    for a, b in sorted(intervals):
        if merged and a <= merged[-1][1] + EPSILON:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    return [tuple(interval) for interval in merged]


def subtract(intervals, holes):
    pieces = list(intervals)
    for c, d in holes:
        cut = []
        for a, b in pieces:
            cut += [piece for piece in ((a, min(b, c)), (max(a, d), b)) if piece[1] - piece[0] > EPSILON]
        pieces = cut
    return pieces


# LU.b

def check_latchup(cell):
    activ, psd, nwell = (shapes(cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not") if activ else []
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not") if activ and psd else []
    violations = []

    if nplus and not ties:
        for area in nplus:
            x, y = area.points[0]
            violations.append(f"LU.b at ({x:.3f}, {y:.3f}) um: N+ Activ outside NWell and no substrate tie in the cell")
        return violations, None

    starts, ends = segments(ties) if ties else (None, None)
    farthest = 0.0
    sampled = 0
    for area in nplus:
        points = area_points(area, PITCH)
        distance = distance_to_segments(points, starts, ends)
        sampled += len(points)
        worst = int(np.argmax(distance))
        farthest = max(farthest, distance[worst])
        if distance[worst] > TIE_DISTANCE + EPSILON:
            x, y = points[worst]
            violations.append(f"LU.b at ({x:.3f}, {y:.3f}) um: N+ Activ {distance[worst]:.3f} um "
                              f"from the nearest substrate tie, limit {TIE_DISTANCE:g} um")

    summary = (f"LU.b: {len(nplus)} N+ areas outside NWell, {len(ties)} substrate ties, "
               f"{sampled} points every {PITCH:g} um (read low by {PITCH_ERROR:.2f} um at most), "
               f"farthest {farthest:.3f} um from a tie, limit {TIE_DISTANCE:g} um")
    return violations, summary


# wide-metal spacing

def opening(polygons, width):
    eroded = gdstk.offset(polygons, -width / 2, join="miter")
    return gdstk.offset(eroded, width / 2, join="miter", use_union=True) if eroded else []


def check_spacing(cell, rule, layer_label, width, run, space):
    layer = METALS[layer_label]
    metal = merge(shapes(cell, layer))
    if layer_label == "TopMetal2":
        candidates = gdstk.boolean(metal, shapes(cell, IND), "not") if metal else []
    else:
        candidates = metal
    wide = opening(candidates, width) if candidates else []

    neighbours = {}
    for key, offset, a, b in clean_edges(metal):
        neighbours.setdefault(key, []).append((offset, a, b))

    reach = 2 * space
    violations = {}
    pairs = 0
    closest = math.inf
    for key, offset, a, b in clean_edges(wide):
        direction = np.array(key)
        normal = np.array([key[1], -key[0]])
        origin = offset * normal
        # Every facing edge is measured, one behind a nearer line too, as the kit's deck does.
        for other_offset, c, d in neighbours.get((-key[0] + 0.0, -key[1] + 0.0), []):
            gap = -other_offset - offset
            low, high = max(a, -d), min(b, -c)
            if not (EPSILON < gap < reach) or high - low <= run + EPSILON:
                continue
            pairs += 1
            closest = min(closest, gap)
            if gap < space - EPSILON:
                middle = origin + (low + high) / 2 * direction + gap / 2 * normal
                place = (round(middle[0], 3), round(middle[1], 3))
                violations[place] = (f"{rule} at ({place[0]:.3f}, {place[1]:.3f}) um: {layer_label} space "
                                     f"{gap:.3f} um over a run of {high - low:.3f} um beside a line wider than "
                                     f"{width:g} um, limit {space:g} um")

    nearest = f"closest {closest:.3f} um" if closest < math.inf else f"none closer than {reach:g} um"
    summary = (f"{rule}: {len(metal)} {layer_label} ({layer_name(layer)}) shapes, {len(wide)} wider than {width:g} um, "
               f"{pairs} facing edge pairs within {reach:g} um over a run above {run:g} um, {nearest}, "
               f"limit {space:g} um")
    return list(violations.values()), summary


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(arguments)

    began = time.process_time()
    try:
        cell = load(options.gds, options.cell)
        layers = [ACTIV, *METALS.values()]
        if not any(shapes(cell, layer) for layer in layers):
            raise InputError(f"cell {cell.name} has no shapes on Activ or on any metal the rules read")
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    violations, summaries = [], []
    found, summary = check_latchup(cell)
    violations += found
    summaries.append(summary)
    for rule in WIDE_SPACING:
        found, summary = check_spacing(cell, *rule)
        violations += found
        summaries.append(summary)

    for line in violations:
        print(line)
    for line in summaries:
        if line:
            print(line)
    seconds = time.process_time() - began
    verdict = f"{len(violations)} violation{'s' * (len(violations) > 1)}" if violations else "no violations"
    print(f"rules: {cell.name}: {verdict}, {seconds:.2f} s CPU")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
