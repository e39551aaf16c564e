"""Space beside wide metal lines, the kit's rules M1.e, M1.f, Mn.e and Mn.f.

The kit's layout rules (Metal1, section 5.16, and Metal(n), section 5.17) ask
for more space beside a line wider than a limit, where the two run parallel
for more than a length: M2.e, for one, asks for 0.24 um beside a line wider
than 0.39 um over a run of more than 1.0 um. The space, width and run of each
rule are read from the rule table that the kit's KLayout deck reads, for
Metal1 and for Metal2 to Metal5.

That deck, as signoff runs it, reports these rules only where the line beside
the wide one is itself narrow: it passed 72 places in the npn array where two
lines wider than 0.39 um stood 0.23 um apart on Metal2. This script finds
every pair of edges closer than the space over a projection longer than the
run, where either edge bounds a part of its metal wider than the width over
more than the run. It prints each rule's count and the first places, and
exits 1 where any is found and 2 where the layout or the rule table can't be
read.
"""

import argparse
import json
import os
import sys

import klayout.db as db

KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# Rule name, the table's key for its metal, and the metal's GDS layer
METALS = [("M1", "M1", (8, 0)), ("M2", "Mn", (10, 0)), ("M3", "Mn", (30, 0)), ("M4", "Mn", (50, 0)), ("M5", "Mn", (67, 0))]


class LayoutError(Exception):
    pass


def rules(path=None):
    """[(name, GDS layer, space, width, run in um), ...] from the kit's rule table."""
    if path is None:
        path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_RULES)
    try:
        with open(path) as table:
            values = json.load(table)["drc_rules"]
        return [(f"{metal}.{rule}", layer, float(values[f"{key}_{rule}"]), float(values[f"{key}_{rule}_w"]),
                 float(values[f"{key}_{rule}_cr"]))
                for metal, key, layer in METALS for rule in "ef"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise LayoutError(f"no rule table at {path}: {err!r}") from None


def read(path, top=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LayoutError(f"{path} is not a readable layout: {err}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
        return layout, tops[0]
    if not layout.has_cell(top):
        raise LayoutError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def metal(layout, cell, gds_layer):
    index = layout.find_layer(*gds_layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def violations(region, dbu, space, width, run):
    """Edge pairs closer than space over more than run, beside a part wider than width.

    Returns (space in um, x, y in um of the pair's centre) for each."""
    half = int(round(width / dbu / 2))
    # A line exactly as wide as the limit vanishes here: the rule is 'wider than'.
    wide_edges = region.sized(-half).sized(half).edges()
    limit = int(round(space / dbu))
    projection = int(round(run / dbu)) + 1
    pairs = region.space_check(limit, False, db.Metrics.Euclidian, None, projection, None)
    found = []
    for pair in pairs.each():
        beside = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if beside > run / dbu:
            centre = pair.bbox().center()
            found.append((pair.distance() * dbu, centre.x * dbu, centre.y * dbu))
    return sorted(found, key=lambda f: (f[1], f[2]))


def check(path, top=None, rule_table=None):
    """{rule: [(space, x, y), ...]} for every rule, empty lists where clean."""
    table = rules(rule_table)
    layout, cell = read(path, top)
    regions = {}
    result = {}
    for name, gds_layer, space, width, run in table:
        if gds_layer not in regions:
            regions[gds_layer] = metal(layout, cell, gds_layer)
        result[name] = violations(regions[gds_layer], layout.dbu, space, width, run)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f)")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check; default the layout's one top cell")
    parser.add_argument("--show", type=int, default=5, help="places printed for each rule")
    parser.add_argument("--rules", help="the kit's rule table; default the one under $PDK_ROOT")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.top, args.rules)
    except LayoutError as err:
        print(f"wide_space: {err}", file=sys.stderr)
        return 2
    total = 0
    for name, found in result.items():
        total += len(found)
        places = ", ".join(f"{s:.3f} um at ({x:g}, {y:g})" for s, x, y in found[: args.show])
        more = f" and {len(found) - args.show} more" if len(found) > args.show else ""
        print(f"{name:<5} {len(found):4d}" + (f": {places}{more}" if found else ""))
    print(f"wide_space: {total} violations in {args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
