#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LATCHUP_LIMIT = 20.0  # um, LU.b
CIRCLE_POINTS = 256
BISECTION_STEP = 5  # dbu

LAYERS = {
    "active": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "inductor": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

# SPACING RULES
# name, layer, wider than (um), run over (um), minimum space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


# LAYER MAP

def layer_map_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read layer map {path}: {error}")
    sources = {}
    for entry in tree.getroot().iter("properties"):
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if match:
            sources[(entry.findtext("name") or "").strip()] = (int(match[1]), int(match[2]))
    missing = [name for name in LAYERS.values() if name not in sources]
    if missing:
        raise InputError(f"layer map {path} lacks {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYERS.items()}


# LAYOUT

def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise InputError(f"{path} has several top cells ({names}), pick one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def micron(layout, value):
    return value * layout.dbu


# LU.B

def farthest_distance(nplus, ties):
    span = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 1
    outside = nplus - ties
    if outside.is_empty():
        return 0, nplus.bbox().center()

    # The ties are grown by a 256-point polygon inscribed in the circle, so the
    # distance can read up to 0.01 % high but never low.
    while high - low > BISECTION_STEP:
        middle = (low + high) // 2
        circle = db.Polygon.ellipse(db.Box(-middle, -middle, middle, middle), CIRCLE_POINTS)
        remainder = nplus - ties.minkowski_sum(circle)
        if remainder.is_empty():
            high = middle
        else:
            low, outside = middle, remainder
    return high, next(outside.each()).bbox().center()


def check_latchup(layout, cell, layers):
    def region(key):
        return flat_region(layout, cell, layers[key])

    # PWell is whatever is neither NWell nor PWell:block
    no_pwell = region("nwell") + region("pwell_block")
    active = region("active")
    nplus = active - region("psd") - region("nsd_block") - no_pwell
    ties = (active & region("psd")) - no_pwell

    if nplus.is_empty():
        print(f"LU.b largest distance none, no N+ area outside NWell (limit {LATCHUP_LIMIT:g} um): ok")
        return True
    if ties.is_empty():
        print(f"LU.b largest distance unbounded, N+ area and no substrate tie (limit {LATCHUP_LIMIT:g} um): fail")
        return False
    distance, point = farthest_distance(nplus, ties)
    distance = micron(layout, distance)
    verdict = "ok" if distance <= LATCHUP_LIMIT else "fail"
    print(f"LU.b largest distance {distance:.2f} um at ({micron(layout, point.x):.3f}, "
          f"{micron(layout, point.y):.3f}) (limit {LATCHUP_LIMIT:g} um): {verdict}")
    return verdict == "ok"


# WIDE LINE SPACING

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_spaces(metal, wide, distance, run):
    # Shielding is off because the wide copy's edges lie on the metal's own
    # edges and would hide a space between two wide lines or inside a notch.
    pairs = metal.separation_check(wide, distance, False, db.Metrics.Projection,
                                   None, run + 1, None, False)
    found = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        found[key] = (pair.distance(), pair.bbox().center())
    return sorted(found.values(), key=lambda item: (item[0], item[1].x, item[1].y))


def check_spacing(layout, cell, layers, rule):
    name, layer, width, run, space = rule

    def dbu(value):
        return int(round(value / layout.dbu))

    metal = flat_region(layout, cell, layers[layer])
    shapes = metal - flat_region(layout, cell, layers["inductor"]) if name == "TM2.bR" else metal

    # Sizing down by half the width and back up keeps only the parts that are
    # strictly wider than the width.
    half = dbu(width / 2)
    wide = shapes.sized(-half).sized(half)

    # Spaces are searched up to twice the limit, so a clean layout still
    # shows its margin.
    window = wide_spaces(metal, wide, 2 * dbu(space), dbu(run))
    violations = [item for item in window if item[0] < dbu(space)]
    smallest = f"{micron(layout, window[0][0]):.3f} um" if window else "none"
    verdict = "fail" if violations else "ok"
    print(f"{name} smallest space {smallest} beside {layer} wider than {width:g} um "
          f"with run over {run:g} um (limit {space:g} um): {verdict}")
    for distance, point in violations:
        print(f"  {name} space {micron(layout, distance):.3f} um at "
              f"({micron(layout, point.x):.3f}, {micron(layout, point.y):.3f})")
    return not violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-line spacing rules of SG13G2 on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        layers = read_layer_map(layer_map_path())
        layout, cell = read_layout(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    results = [check_latchup(layout, cell, layers)]
    results += [check_spacing(layout, cell, layers, rule) for rule in SPACING_RULES]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
