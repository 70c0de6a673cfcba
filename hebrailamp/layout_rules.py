import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# RULES
TIE_REACH = 20.0  # um, LU.b
CIRCLE_SIDES = 256  # the inscribed polygon reads at most 1.5 nm long at 20 um
SEARCH = 4  # spacing is reported up to this many times the limit

WideRule = namedtuple("WideRule", "name metal width run space")  # um; width and run are exceeded

WIDE_RULES = [WideRule("metal1_wide", "metal1", 0.3, 1.0, 0.22), WideRule("metal1_wide10", "metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"metal{number}_wide", f"metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"metal{number}_wide10", f"metal{number}", 10.0, 10.0, 0.6))
WIDE_RULES.append(WideRule("topmetal2_wide", "topmetal2", 5.0, 50.0, 5.0))


class LayoutRuleError(Exception):
    pass


# LAYOUT
def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutRuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.b
def circle(radius):
    angles = [2 * math.pi * side / CIRCLE_SIDES for side in range(CIRCLE_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles])


def uncovered(areas, ties, radius):
    if radius == 0:
        return areas - ties
    return areas - ties.minkowski_sum(circle(radius))


def farthest(areas, ties):
    """Least radius, in database units, within which the ties cover every point of the areas."""
    if areas.is_empty() or uncovered(areas, ties, 0).is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    box = (areas + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_SIDES)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def substrate_ties(layers):
    """N+ areas outside the wells, and the contacted P+ Activ outside them that ties the substrate."""
    wells = layers["nwell"] + layers["pwell_block"]
    outside = layers["activ"] - wells
    n_plus = (outside - (layers["psd"] + layers["nsd_block"])).merged()
    p_plus = ((outside & layers["psd"]) - layers["salblock"]).merged()
    return n_plus, p_plus.overlapping(layers["cont"])


def lu_b(layers, dbu):
    areas, ties = substrate_ties(layers)
    figures = {"lu_b_areas": areas.count(), "lu_b_ties": ties.count()}
    if areas.is_empty():
        figures["lu_b_violations"] = 0
        return figures

    far = areas.overlapping(uncovered(areas, ties, round(TIE_REACH / dbu)))
    figures["lu_b_worst_um"] = farthest(areas, ties) * dbu
    figures["lu_b_violations"] = far.count()
    return figures


# WIDE-METAL SPACING
def places(pairs):
    return pairs.polygons(1).merged().count()


def wide_space(metal, rule, dbu):
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    run = round(rule.run / dbu) + 1
    space = round(rule.space / dbu)

    # Projection metrics, so the run is the overlap of the two facing edges. Shielding
    # stays off because a neighbour that is wide itself shields its own edge and hides the pair.
    def pairs(distance):
        return metal.separation_check(wide, distance, False, db.Metrics.Projection, None, run, None, False)

    near = pairs(SEARCH * space)
    figures = {f"{rule.name}_space_cases": places(near)}
    if near.count():
        figures[f"{rule.name}_space_min_um"] = min(pair.distance() for pair in near.each()) * dbu
    figures[f"{rule.name}_space_violations"] = places(pairs(space))
    return figures


# MEASUREMENT
def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    named = {
        "activ": ACTIV,
        "cont": CONT,
        "nsd_block": NSD_BLOCK,
        "psd": PSD,
        "salblock": SALBLOCK,
        "nwell": NWELL,
        "pwell_block": PWELL_BLOCK,
        **METALS,
    }
    layers = {name: region(layout, cell, layer) for name, layer in named.items()}
    for name in ("activ", "metal1"):
        if layers[name].is_empty():
            raise LayoutRuleError(f"cell {cell_name} has nothing on {name} ({named[name][0]}/{named[name][1]})")

    figures = lu_b(layers, layout.dbu)
    for rule in WIDE_RULES:
        figures.update(wide_space(layers[rule.metal], rule, layout.dbu))
    figures["violations"] = sum(value for name, value in figures.items() if name.endswith("_violations"))
    return figures


def text(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hebrailamp.layout_rules",
        description="Measure LU.b and the wide-metal spacing of an IHP SG13G2 cell.",
    )
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    try:
        figures = measure(args.gds, args.cell)
    except LayoutRuleError as error:
        print(f"error: {error}")
        print("layout rules FAIL")
        return 2

    for name, value in figures.items():
        print(f"{name} = {text(value)}")
    if figures["violations"]:
        print("layout rules FAIL")
        return 1
    print("layout rules PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
