#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as kdb

# LAYERS
# GDS numbers as the kit's KLayout DRC deck reads them (layers_def), drawing purpose only.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0)}
TOPMETAL2 = (134, 0)

# RULE VALUES
LU_B_UM = 20.0
SPACING_RULES = [  # figure prefix, layer, width above, run above, space (um)
    ("m1_wide", "m1", 0.30, 1.0, 0.22),  # M1.e
    ("m1_10um", "m1", 10.0, 10.0, 0.60),  # M1.f
]
for metal in ("m2", "m3", "m4", "m5"):  # Mn.e and Mn.f
    SPACING_RULES += [
        (f"{metal}_wide", metal, 0.39, 1.0, 0.24),
        (f"{metal}_10um", metal, 10.0, 10.0, 0.60),
    ]
SPACING_RULES.append(("tm2_wide", "tm2", 5.0, 50.0, 5.0))  # TM2.bR

SEARCH_FACTOR = 5      # smallest space is sought out to 5 times the rule, inf beyond
CIRCLE_POINTS = 128    # inscribed polygon, reads at most 0.03 % long
DISTANCE_STEP_UM = 0.005


class RuleError(Exception):
    pass


# INPUT
def load(path, top_name=None):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops) or "none"
            raise RuleError(f"{path} needs --top, its top cells are: {names}")
        top = layout.cell(tops[0])

    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# LU.B
def circle(radius):
    points = [
        kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return kdb.Polygon(points)


def uncovered(areas, ties, radius):
    return areas - ties.minkowski_sum(circle(radius))


def latchup(layers, dbu):
    # Derivations of the kit's deck (pwell, nactiv, pactiv, ptap, nact_fet).
    chip = kdb.Region(layers["extent"])
    digisub_gap = layers["digisub"] - layers["digisub"].sized(-max(1, round(0.001 / dbu)))
    pwell = chip - layers["pwell_block"] - layers["nwell"] - digisub_gap
    nactiv = layers["activ"] - (layers["psd"] + layers["nsd_block"])
    pactiv = layers["activ"] & layers["psd"]
    ties = (pactiv & pwell).merged()
    areas = (nactiv & pwell).merged()

    if areas.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, areas.count()

    # The kit's LU.b flags only an area that has no part within 20 um of a tie.
    # Every part of the area is held to the limit here instead, so the far end of a long area counts.
    limit = round(LU_B_UM / dbu)
    violations = areas.interacting(uncovered(areas, ties, limit)).count()

    low, high = 0, (areas + ties).bbox().width() + (areas + ties).bbox().height()
    step = max(1, round(DISTANCE_STEP_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


# WIDE-METAL SPACING
def wide_space(metal, width_um, run_um, space_um, dbu, exclude=None):
    # Opening by half the width keeps only the parts strictly wider than the width, as in the kit's deck.
    half = round(width_um / 2 / dbu)
    wide = (metal - exclude if exclude is not None else metal).sized(-half).sized(half)
    if wide.is_empty():
        return 0, math.inf

    # Projection counts the run from the neighbour's edge too, so a narrow line beside a wide one is caught.
    # Shielding is off. With it on, as in the kit's deck, a wide line's own edge hides a wide neighbour,
    # and a pair of wide lines is never reported.
    min_projection = round(run_um / dbu) + 1

    def check(distance):
        return metal.separation_check(wide, distance, False, kdb.Region.Euclidian, None,
                                      min_projection, None, False)

    errors = check(round(space_um / dbu))
    violations = errors.polygons().merged().count()
    near = check(round(SEARCH_FACTOR * space_um / dbu))
    smallest = min((pair.distance() for pair in near.each()), default=None)
    return violations, math.inf if smallest is None else smallest * dbu


# FIGURES
def measure(path, top_name=None):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    layers = {
        "activ": region(layout, top, ACTIV),
        "psd": region(layout, top, PSD),
        "nsd_block": region(layout, top, NSD_BLOCK),
        "nwell": region(layout, top, NWELL),
        "pwell_block": region(layout, top, PWELL_BLOCK),
        "digisub": region(layout, top, DIGISUB),
        "ind": region(layout, top, IND),
        "tm2": region(layout, top, TOPMETAL2),
    }
    for name, layer in METALS.items():
        layers[name] = region(layout, top, layer)
    needed = ["activ", "tm2", *METALS]
    if all(layers[name].is_empty() for name in needed):
        raise RuleError(f"{path} has no shapes on Activ, Metal1 to Metal5 or TopMetal2 in {top.name}")
    layers["extent"] = top.bbox()

    figures = {}
    figures["lu_b_max_um"], figures["lu_b_violations"] = latchup(layers, dbu)
    for prefix, layer, width, run, space in SPACING_RULES:
        exclude = layers["ind"] if layer == "tm2" else None  # TM2.bR is not checked within IND
        violations, smallest = wide_space(layers[layer], width, run, space, dbu, exclude)
        figures[f"{prefix}_space_violations"] = violations
        figures[f"{prefix}_space_min_um"] = smallest
    return figures


def failed(figures):
    return any(count > 0 for name, count in figures.items() if name.endswith("_violations"))


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return "inf" if math.isinf(value) else f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.gds, args.top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        print("rules: fail")
        return 2

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    if failed(figures):
        print("rules: fail")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
