import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# (layer, datatype) as in the kit's sg13g2.lyp and layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU_b in drc/rule_decks/sg13g2_tech_default.json
LATCHUP_REACH = 20.0

# the reach is an inscribed polygon, whose 256 sides fall short of the circle
# by at most 20 um * (1 - cos(pi / 256)) = 1.5 nm
CIRCLE_SIDES = 256

# (rule, minimum space, wider than, parallel run above) in um, from M1_e, M1_f,
# Mn_e, Mn_f and TM2_bR in sg13g2_tech_default.json with their _w and _cr
WIDE_RULES = {
    "Metal1": [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)],
    **{
        f"Metal{n}": [(f"M{n}.e", 0.24, 0.39, 1.0), (f"M{n}.f", 0.6, 10.0, 10.0)]
        for n in range(2, 6)
    },
    "TopMetal2": [("TM2.bR", 5.0, 5.0, 50.0)],
}

# TM2.bR in beol/5_25_topmetal2.drc leaves inductors out of the wide lines
WIDE_EXCLUDED = {"TopMetal2": "IND"}


class LayoutError(Exception):
    pass


def to_units(value, dbu):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise LayoutError(f"{value} um is not a whole number of database units ({dbu} um)")
    return round(units)


def load(path, cell_name=None):
    """The layout and the cell to measure."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path} has several top cells ({names}); choose one with --cell")
    return layout, tops[0]


def flat_regions(layout, cell):
    """Every layer of LAYERS as a flat region of the cell, empty where not drawn."""
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
    return regions


def circle(radius):
    points = [
        db.Point(
            round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
            round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)),
        )
        for step in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def latchup_violations(regions, dbu):
    """The substrate ties, and N+ regions with the part beyond LATCHUP_REACH of every tie."""
    if regions["Activ"].is_empty():
        raise LayoutError("no Activ (1/0) is drawn, so LU.b cannot be measured")

    # pwell and n/p active as in ihp-sg13g2.drc
    no_pwell = regions["NWell"] + regions["PWell.block"]
    nplus = (regions["Activ"] - (regions["pSD"] + regions["nSD.block"]) - no_pwell).merged()
    pplus = (regions["Activ"] & regions["pSD"]) - no_pwell

    # a tie needs a contact, which the kit's ptap does not ask for
    ties = pplus.merged().overlapping(regions["Cont"])

    reach = ties.minkowski_sum(circle(to_units(LATCHUP_REACH, dbu))).merged()
    beyond = nplus - reach
    violations = []
    for polygon in nplus.overlapping(beyond).each():
        region = db.Region(polygon)
        violations.append((polygon, beyond & region))
    return ties, violations


def pair_key(pair):
    edges = []
    for edge in (pair.first, pair.second):
        edges.append(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))))
    return tuple(sorted(edges))


def wide_spacing_violations(regions, dbu):
    """Offending edge pairs as (layer, rule, edge pair), each gap once."""
    if all(regions[layer].is_empty() for layer in WIDE_RULES):
        names = ", ".join(f"{layer} {LAYERS[layer][0]}/{LAYERS[layer][1]}" for layer in WIDE_RULES)
        raise LayoutError(f"none of {names} is drawn, so wide-line spacing cannot be measured")

    violations = []
    for layer, rules in WIDE_RULES.items():
        metal = regions[layer]
        if metal.is_empty():
            continue
        source = metal - regions[WIDE_EXCLUDED[layer]] if layer in WIDE_EXCLUDED else metal
        seen = set()
        for rule, space, width, run in rules:
            half = to_units(width / 2, dbu)
            distance = to_units(space, dbu)
            longer = to_units(run, dbu) + 1

            # wide parts as in the kit deck, where a line of exactly the width vanishes
            wide_edges = source.sized(-half).sized(half).edges()

            # the kit's metal.sep(wide) misses the gap between two wide lines and
            # sees through a line between them, so every facing gap of the metal
            # counts where one of its sides runs along a wide part for the run
            gaps = metal.space_check(distance, False, db.Region.Projection, None, longer, None, True)
            for pair in gaps.each():
                sides = db.Edges([pair.first, pair.second]) & wide_edges
                if not any(side.length() >= longer for side in sides.each()):
                    continue
                key = pair_key(pair)
                if key not in seen:
                    seen.add(key)
                    violations.append((layer, rule, pair))
    return violations


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def same_cell(netlist, name):
    """Fail unless the netlist defines a subcircuit of the measured cell's name."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"can't read the netlist {netlist}: {error}") from None
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)
    if name.lower() not in (found.lower() for found in names):
        raise LayoutError(f"{netlist} defines no subcircuit {name}, so it was not extracted from this layout")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules", description="LU.b and wide-line spacing of an IHP SG13G2 layout"
    )
    parser.add_argument("gds", help="the layout (GDS or OASIS)")
    parser.add_argument("--cell", help="the cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="a netlist extracted from this layout, whose subcircuit must be the cell measured")
    arguments = parser.parse_args(argv)

    # layout checks
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            same_cell(arguments.netlist, cell.name)
        dbu = layout.dbu
        regions = flat_regions(layout, cell)
        ties, latchup = latchup_violations(regions, dbu)
        spacing = wide_spacing_violations(regions, dbu)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    # violation report
    print(f"lu_b: {ties.count()} substrate ties in {cell.name}", file=sys.stderr)
    for polygon, beyond in latchup:
        print(
            f"lu_b: N+ at {box_text(polygon.bbox(), dbu)} lies beyond "
            f"{LATCHUP_REACH:g} um of every tie within {box_text(beyond.bbox(), dbu)}",
            file=sys.stderr,
        )
    for layer, rule, pair in spacing:
        run = min(pair.first.length(), pair.second.length())
        print(
            f"wide_spacing: {layer} {rule} space {pair.distance() * dbu:.3f} um over "
            f"{run * dbu:.3f} um at {box_text(pair.bbox(), dbu)}",
            file=sys.stderr,
        )

    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_spacing_violations = {len(spacing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
