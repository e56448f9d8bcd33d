#!/usr/bin/env python3
import argparse
import bisect
import sys
from pathlib import Path

import gdstk

# LAYERS (layer, datatype) of SG13G2
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES (um): kit rule, space, wider than, parallel run above
LATCHUP = 20.0                # LU.b
WIDE = {
    "Metal1": [("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0)],
    "Metal2": [("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.60, 10.0, 10.0)],
    "Metal3": [("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.60, 10.0, 10.0)],
    "Metal4": [("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.60, 10.0, 10.0)],
    "Metal5": [("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.60, 10.0, 10.0)],
    "TopMetal2": [("TM2.bR", 5.0, 5.0, 50.0)],
}
EPS = 1e-4


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged stream
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if top is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    elif top in cells:
        cell = cells[top]
    else:
        raise LayoutError(f"{path}: no cell {top}")
    shapes = {}
    for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


# LATCH-UP

def latchup(shapes):
    """N+ Activ outside NWell that lies farther than 20 um from every substrate tie."""
    activ, psd, nwell = shapes.get(ACTIV, []), shapes.get(PSD, []), shapes.get(NWELL, [])
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    contacts = [polygon.bounding_box() for polygon in shapes.get(CONT, [])]
    centres = [((a[0] + b[0]) / 2, (a[1] + b[1]) / 2) for a, b in contacts]
    ties = [tie for tie in pplus if centres and any(gdstk.inside(centres, tie))]
    if not nplus:
        return []
    if not ties:
        return [("LU.b", box_of(polygon), "no substrate tie at all") for polygon in nplus]
    reach = gdstk.offset(ties, LATCHUP, join="round", tolerance=0.002)
    far = gdstk.boolean(nplus, reach, "not")
    return [("LU.b", box_of(polygon), f"N+ Activ more than {LATCHUP:g} um from a substrate tie")
            for polygon in far if polygon.area() > EPS]


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


# WIDE METAL

def edges_of(polygons):
    """Axis-parallel edges as (axis, position, low, high, outward sign), axis 'x' for vertical edges."""
    found = []
    for polygon in polygons:
        points = polygon.points
        turn = 1 if signed_area(points) > 0 else -1
        for k in range(len(points)):
            (xa, ya), (xb, yb) = points[k], points[(k + 1) % len(points)]
            # outward is to the right of a counter-clockwise edge
            if abs(xa - xb) < EPS and abs(ya - yb) > EPS:
                found.append(("x", xa, min(ya, yb), max(ya, yb), turn * (1 if yb > ya else -1)))
            elif abs(ya - yb) < EPS and abs(xa - xb) > EPS:
                found.append(("y", ya, min(xa, xb), max(xa, xb), turn * (-1 if xb > xa else 1)))
            elif abs(xa - xb) > EPS and abs(ya - yb) > EPS:
                raise LayoutError(f"off-axis edge at ({xa:.3f}, {ya:.3f}); only Manhattan metal is measured")
    return found


def signed_area(points):
    return sum(points[k][0] * points[(k + 1) % len(points)][1] - points[(k + 1) % len(points)][0] * points[k][1]
               for k in range(len(points))) / 2


def wide_part(polygons, width):
    """The metal that holds a square wider than width."""
    half = width / 2 + EPS
    core = gdstk.offset(polygons, -half, join="miter", use_union=True)
    return gdstk.offset(core, half, join="miter", use_union=True) if core else []


def on_boundary(edge, boundary):
    """Pieces of a wide edge that lie on the metal's own outline."""
    axis, position, low, high, sign = edge
    pieces = []
    for other in boundary.get((axis, sign), []):
        if abs(other[0] - position) < 2 * EPS:
            a, b = max(low, other[1]), min(high, other[2])
            if b - a > EPS:
                pieces.append((axis, position, a, b, sign))
    return pieces


def wide_spacing(shapes):
    problems = []
    for name, (layer, datatype) in METALS.items():
        metal = merged(shapes.get((layer, datatype), []))
        if not metal:
            continue
        outline = edges_of(metal)
        boundary, facing = {}, {}
        for axis, position, low, high, sign in outline:
            boundary.setdefault((axis, sign), []).append((position, low, high))
            facing.setdefault((axis, sign), []).append((position, low, high))
        for key in facing:
            facing[key].sort()
        for rule, space, width, run in WIDE[name]:
            wide = wide_part(metal, width)
            for edge in edges_of(wide):
                for axis, position, low, high, sign in on_boundary(edge, boundary):
                    candidates = facing.get((axis, -sign), [])
                    positions = [item[0] for item in candidates]
                    if sign > 0:
                        first, last = bisect.bisect_right(positions, position + EPS), bisect.bisect_left(positions, position + space - EPS)
                    else:
                        first, last = bisect.bisect_right(positions, position - space + EPS), bisect.bisect_left(positions, position - EPS)
                    for other, other_low, other_high in candidates[first:last]:
                        overlap = min(high, other_high) - max(low, other_low)
                        if overlap > run + EPS:
                            gap = abs(other - position)
                            middle = (max(low, other_low) + min(high, other_high)) / 2
                            where = ((position + other) / 2, middle) if axis == "x" else (middle, (position + other) / 2)
                            problems.append((f"{name} wide space", (round(float(where[0]), 3), round(float(where[1]), 3)),
                                             f"{gap:.3f} um beside a line wider than {width:g} um over {overlap:.3f} um,"
                                             f" needs {space:g} um ({rule})"))
    return problems


def check(path, top=None):
    shapes = load(path, top)
    if not any(shapes.get(key) for key in [ACTIV, *METALS.values()]):
        raise LayoutError(f"{path}: no Activ and no metal to measure")
    return latchup(shapes) + wide_spacing(shapes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacings of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout rules: cannot measure: {error}")
        return 2
    for rule, where, text in problems:
        print(f"{rule} at {where}: {text}")
    print(f"layout rules: {len(problems)} violations of LU.b and the wide-metal spacings in {args.gds}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
