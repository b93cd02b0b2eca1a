#!/usr/bin/env python3
"""Latch-up distance and wide-line spacing of a drawn layout."""
import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# IHP SG13G2 GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

LU_B_UM = 20.0
GRID_UM = 0.05  # sample step inside the N+ areas, besides every corner

# (wider than, run above, least space) in um, for each layer
WIDE_RULES = {
    "metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}
SEARCH_FACTOR = 4.0  # neighbours are looked for out to this many times the rule's space
TEXT_DATATYPE = 25  # Magic writes a label on a metal as text on the metal's layer, datatype 25


class RuleError(Exception):
    """A layout that can't be read or measured."""


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def netlist_ports(path, cell_name):
    """Port names of one subcircuit of a SPICE netlist, with continuation lines joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell_name.lower():
            return {field.lower() for field in fields[2:] if "=" not in field}
    raise RuleError(f"{path}: no subcircuit {cell_name}")


def labels(layout, top):
    """Text labels of the top cell itself on the metal layers."""
    names = set()
    for datatype_layer in METALS.values():
        index = layout.find_layer(datatype_layer[0], TEXT_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string.lower())
    return names


def check_netlist(layout, top, netlist):
    """The layout measured must be the one whose netlist is signed off: every port of the
    netlist's subcircuit of the same name is labelled on metal in the top cell."""
    missing = sorted(netlist_ports(netlist, top.name) - labels(layout, top))
    if missing:
        raise RuleError(f"ports of {top.name} in {netlist} with no label in the layout: {' '.join(missing[:8])}")


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes_um(shapes, dbu):
    """The shapes cut into boxes, as an array of rows x1 y1 x2 y2 in um."""
    pieces = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise RuleError("a shape is not Manhattan; its distance can't be sampled by boxes")
        pieces.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(pieces, dtype=float).reshape(-1, 4)


def sample_points(pieces, step):
    """Every corner of each box and a grid inside it."""
    points = []
    for x1, y1, x2, y2 in pieces:
        xs = np.unique(np.append(np.arange(x1, x2, step), x2))
        ys = np.unique(np.append(np.arange(y1, y2, step), y2))
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.vstack(points) if points else np.zeros((0, 2))


def farthest_from(points, targets, chunk=20000):
    """The largest distance from a point to its nearest target box, and that point."""
    worst, where = -1.0, None
    for start in range(0, len(points), chunk):
        block = points[start:start + chunk]
        dx = np.maximum(np.maximum(targets[None, :, 0] - block[:, None, 0], 0.0),
                        block[:, None, 0] - targets[None, :, 2])
        dy = np.maximum(np.maximum(targets[None, :, 1] - block[:, None, 1], 0.0),
                        block[:, None, 1] - targets[None, :, 3])
        nearest = np.hypot(dx, dy).min(axis=1)
        index = int(np.argmax(nearest))
        if nearest[index] > worst:
            worst, where = float(nearest[index]), tuple(block[index])
    return worst, where


def latch_up(layout, top):
    """Farthest point of an N+ area outside a well from a substrate tie with a contact."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        raise RuleError("no N+ area outside a well: nothing to measure")
    if ties.is_empty():
        raise RuleError("N+ areas but no substrate tie")
    dbu = layout.dbu
    distance, where = farthest_from(sample_points(boxes_um(nplus, dbu), GRID_UM), boxes_um(ties, dbu))
    return distance, where


def least_space(metal, width_um, run_um, reach_um, dbu):
    """Least space from an edge of a part wider than width_um to any other edge of the layer
    that faces it over a parallel run above run_um; None where nothing lies within reach_um."""
    half = int(round(width_um / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    outline = metal.edges()
    wide_edges = wide.edges() & outline
    pairs = wide_edges.separation_check(outline, int(round(reach_um / dbu)), False, db.Edges.Euclidian,
                                        None, int(round(run_um / dbu)) + 1, None)
    count = wide.count()
    if pairs.is_empty():
        return count, None
    return count, min(pair.distance() for pair in pairs.each()) * dbu


def wide_lines(layout, top):
    """For each layer: wide lines, least space of the first tier and least margin of any tier."""
    results = {}
    for name, layer in METALS.items():
        metal = region(layout, top, layer)
        result = {"count": 0, "space": None, "margin": None, "reach": None}
        for number, (width, run, space) in enumerate(WIDE_RULES[name]):
            reach = SEARCH_FACTOR * space
            count, found = least_space(metal, width, run, reach, layout.dbu)
            if number == 0:
                result["count"] = count
                result["reach"] = reach
            if count == 0:
                continue
            if number == 0:
                result["space"] = found
            margin = (found if found is not None else reach) - space
            if result["margin"] is None or margin < result["margin"]:
                result["margin"] = margin
        results[name] = result
    return results


def report(path, cell_name=None, netlist=None):
    layout, top = load(path, cell_name)
    print(f"rules: {path}, cell {top.name}")
    if netlist:
        check_netlist(layout, top, netlist)
        print(f"rules: every port of {top.name} in {netlist} is labelled in the layout")
    figures = {}

    distance, where = latch_up(layout, top)
    print(f"rules: farthest N+ from a substrate tie at ({where[0]:.2f}, {where[1]:.2f}) um")
    figures["lu_b_farthest_um"] = distance
    figures["lu_b_margin_um"] = LU_B_UM - distance

    least = None
    for name, result in wide_lines(layout, top).items():
        figures[f"{name}_wide_lines"] = result["count"]
        if result["count"] == 0:
            print(f"rules: {name}: no line wider than {WIDE_RULES[name][0][0]} um")
            continue
        if result["space"] is None:
            print(f"rules: {name}: no neighbour within {result['reach']:.2f} um of a wide line")
        else:
            figures[f"{name}_wide_space_um"] = result["space"]
        figures[f"{name}_wide_margin_um"] = result["margin"]
        least = result["margin"] if least is None else min(least, result["margin"])
    if least is not None:
        figures["wide_space_margin_um"] = least
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b distance and wide-line spacing of a layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose subcircuit of the top cell's name must match the labels")
    args = parser.parse_args(argv)
    try:
        figures = report(args.gds, args.cell, args.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if isinstance(value, float):
            if not math.isfinite(value):
                print(f"rules: {name} is not finite", file=sys.stderr)
                return 2
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
