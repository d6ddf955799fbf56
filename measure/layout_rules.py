"""Two kit rules measured on a GDS: substrate-tie distance (LU.b) and wide-line spacing.

    python -m measure.layout_rules GDS [CELL]

Prints each figure as 'name = value' with its limit; exits 1 when a rule is broken, 2 when the
layout cannot be read. Distances come from growing one region by a 64-gon disc, so a diagonal
distance reads at most 0.2% high.
"""
import math
import sys
from pathlib import Path

import klayout.db as kdb

# layer: (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LU_B_UM = 20.0   # N+ Activ in PWell to a pSD-PWell tie, at most

# layer: [(line wider than, parallel run above, space at least)], in um, as the specification
# states them (Metal1 with no run condition, stricter than the kit's M1.e)
WIDE_RULES = {
    "Metal1": [(0.30, 0.0, 0.22)],
    **{m: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]
       for m in ("Metal2", "Metal3", "Metal4", "Metal5")},
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
SEARCH_FACTOR = 4   # facing edges looked at up to 4 x the rule's space


class RuleError(RuntimeError):
    """The layout cannot be measured."""


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RuleError(f"{path}: unreadable: {err}") from err
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    ln, dt = LAYERS[name]
    idx = layout.find_layer(ln, dt)
    if idx is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(idx)).merged()


def disc(r):
    return kdb.Polygon.ellipse(kdb.Box(-r, -r, r, r), 64)


def grown(reg, r):
    """reg grown by r database units (Minkowski sum with a disc)."""
    if r <= 0:
        return reg.dup()
    out = kdb.Region()
    for poly in reg.each():
        out.insert(poly.minkowski_sum(disc(r), False))
    return out.merged()


def tie_distance_um(layout, top):
    """Largest distance from any part of N+ Activ outside NWell to a substrate tie (pSD
    Activ outside NWell), or 0.0 when there is no such N+."""
    act = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    nplus = (act - psd) - nwell
    ties = (act & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ in PWell but no substrate tie")
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, int(math.hypot(box.width(), box.height())) + 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (nplus - grown(ties, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi * layout.dbu


def wide_space_um(layout, top, name, width, run, space):
    """Smallest space between a part of `name` wider than `width` and any other edge of that
    layer facing it over a parallel run above `run`; None when no such pair lies within
    SEARCH_FACTOR x space."""
    dbu = layout.dbu
    r = region(layout, top, name)
    if r.is_empty():
        return None
    h = int(round(width / 2 / dbu))
    wide = (r.sized(-h).sized(h)) & r
    if wide.is_empty():
        return None
    wide_edges = wide.edges()
    search = int(round(SEARCH_FACTOR * space / dbu))
    pairs = r.space_check(search, False, kdb.Region.Projection, None, None, None)
    best = None
    for pair in pairs.each():
        e1, e2 = pair.first, pair.second
        on_wide = any((kdb.Edges([e]) & wide_edges).length() > 0 for e in (e1, e2))
        if not on_wide or min(e1.length(), e2.length()) * dbu <= run:
            continue
        d = pair.distance() * dbu
        best = d if best is None else min(best, d)
    return best


def figures(path, cell=None):
    """[(name, value, limit, kind, ok)]: kind 'max' or 'min'; value None means no such line."""
    layout, top = load(path, cell)
    out = []
    d = tie_distance_um(layout, top)
    out.append(("lu_b_tie_distance_um", d, LU_B_UM, "max", d <= LU_B_UM))
    for name, rules in WIDE_RULES.items():
        for width, run, space in rules:
            s = wide_space_um(layout, top, name, width, run, space)
            key = f"wide_space_{name.lower()}_w{width:g}_um"
            out.append((key, s, space, "min", s is None or s >= space - 1e-9))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python -m measure.layout_rules GDS [CELL]", file=sys.stderr)
        return 2
    try:
        rows = figures(*argv)
    except RuleError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for key, value, limit, kind, ok in rows:
        verdict = "ok" if ok else "BROKEN"
        if value is None:
            print(f"{key} = none  # no such wide line with a neighbour in reach, {verdict}")
        else:
            print(f"{key} = {value:.3f}  # {kind} {limit:g}, {verdict}")
    return 0 if all(row[4] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
