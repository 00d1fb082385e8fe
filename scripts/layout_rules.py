"""plumram layout rule measurement: LU.b and wide-line spacing, Metal1 to TopMetal2."""
import argparse
import math
import sys
import traceback
from pathlib import Path

try:
    import klayout.db as db
except ImportError as err:
    print(f"layout_rules: error: {err} (pip install -r requirements.txt)", file=sys.stderr)
    sys.exit(2)

# GDS layers (SG13G2 Layout Rules Rev. 0.4, chapter 2)
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "nSD:block": (7, 21), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "PWell": (46, 0), "PWell:block": (46, 21), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
# A column without these is not a drawn column.
REQUIRED = ("Activ", "Cont", "pSD", "NWell", "Metal1")

# Kit values (Layout Rules Rev. 0.4, 7.2.2, 5.16, 5.17, 5.25)
LU_B = 20.0
# rule, layer, wider than (um), parallel run more than (um), min space (um), IND exempt
WIDE = [("M1.e", "Metal1", 0.30, 1.0, 0.22, False), ("M1.f", "Metal1", 10.0, 10.0, 0.60, False)]
for _n in range(2, 6):
    WIDE += [("Mn.e", f"Metal{_n}", 0.39, 1.0, 0.24, False),
             ("Mn.f", f"Metal{_n}", 10.0, 10.0, 0.60, False)]
WIDE += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00, True)]

# 256-gon inside the circle: under-covers by at most r (1 - cos(pi/256)), 1.5 nm at 20 um.
CIRCLE_SIDES = 256


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RuleError(f"cannot read {path}: {err}") from err
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    return layout, top


def read_layers(layout, top, required):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if name in required and region.is_empty():
            raise RuleError(f"layer {name} ({layer}/{datatype}) has no shapes under {top.name}")
        regions[name] = region.merged()
    return regions


def circle(radius):
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


# LU.b: N+Activ in PWell to substrate tie
def latchup(regions, chip, dbu):
    """Largest distance (um) from N+Activ in PWell to a contacted substrate tie, and the count of
    N+Activ shapes with a part beyond LU_B."""
    # Derived layers as in Layout Rules 4.2.
    pwell = (chip - (regions["NWell"] + regions["PWell:block"])) + regions["PWell"]
    nsd = (chip - (regions["pSD"] + regions["nSD:block"])) + regions["nSD"]
    nplus = (regions["Activ"] & nsd & pwell).merged()
    # A tie counts only with a contact on it.
    ties = (regions["Activ"] & regions["pSD"] & pwell).merged().overlapping(regions["Cont"])
    if nplus.is_empty():
        raise RuleError("no N+Activ in PWell: LU.b has nothing to measure")

    def uncovered(radius_dbu):
        cover = ties if radius_dbu <= 0 else ties.minkowski_sum(circle(radius_dbu)).merged()
        return nplus - cover

    limit = round(LU_B / dbu)
    if ties.is_empty():
        return math.inf, nplus.count()
    beyond = uncovered(limit)
    violations = nplus.interacting(beyond).count()
    # Bisect for the smallest radius (dbu) that covers all N+Activ.
    box = chip.bbox()
    low, high = 0, limit if beyond.is_empty() else int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


# Wide-line spacing
def runs(pairs, cutoff):
    """Facing pairs closer than cutoff (dbu), grouped into runs along each wide edge: a list of
    (run length, largest space in it, pairs)."""
    lines = {}
    for pair in pairs:
        if pair.distance() >= cutoff:
            continue
        edge = pair.first
        dx, dy = edge.dx(), edge.dy()
        length = math.hypot(dx, dy)
        ux, uy = dx / length, dy / length
        key = (round(ux, 9), round(uy, 9), round(edge.p1.x * uy - edge.p1.y * ux))
        t1 = edge.p1.x * ux + edge.p1.y * uy
        t2 = edge.p2.x * ux + edge.p2.y * uy
        lines.setdefault(key, []).append((min(t1, t2), max(t1, t2), pair))
    found = []
    for spans in lines.values():
        spans.sort(key=lambda s: s[0])
        start, end, members = spans[0][0], spans[0][1], [spans[0][2]]
        for t1, t2, pair in spans[1:]:
            if t1 <= end:
                end = max(end, t2)
                members.append(pair)
            else:
                found.append((end - start, max(p.distance() for p in members), members))
                start, end, members = t1, t2, [pair]
        found.append((end - start, max(p.distance() for p in members), members))
    return found


def wide_spacing(metal, ind, wider, run, space, ind_exempt, dbu):
    """Smallest space (um) beside a line wider than `wider` over a run above `run`, searched up to
    twice `space` (None if none that close), and the count of places under `space`."""
    # Opening by a square of side 2h keeps the parts wider than 2h (thresholds are even in dbu).
    half = math.ceil(round(wider / dbu) / 2)
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    if ind_exempt:
        wide_edges = wide_edges - ind
    run_dbu = run / dbu
    window = 2 * round(space / dbu)
    facing = wide_edges.separation_check(metal.edges(), window, False, db.Edges.Projection)
    pairs = list(facing.each())
    # The smallest cutoff at which some run exceeds `run` is the critical space.
    worst = None
    for distance in sorted({p.distance() for p in pairs}):
        if any(length > run_dbu for length, _, _ in runs(pairs, distance + 1)):
            worst = distance * dbu
            break
    markers = db.Region()
    for length, _, members in runs(pairs, round(space / dbu)):
        if length > run_dbu:
            for pair in members:
                markers.insert(pair.polygon(0))
    return worst, markers.merged().count()


def measure(path, cell_name, expect):
    layout, top = load(path, cell_name)
    dbu = layout.dbu
    regions = read_layers(layout, top, set(REQUIRED) | set(expect))
    chip = db.Region(top.bbox())
    lines, total = [], 0

    worst, count = latchup(regions, chip, dbu)
    figure = "no contacted substrate tie" if math.isinf(worst) else f"{worst:.3f} um"
    lines.append(f"LU.b   N+Activ in PWell to substrate tie: worst {figure}, "
                 f"limit <= {LU_B:.2f} um, violations = {count}")
    total += count

    for rule, layer, wider, run, space, ind_exempt in WIDE:
        label = f"{rule:<6} {layer} wider than {wider:g} um, run > {run:g} um:"
        metal = regions[layer]
        if metal.is_empty():
            lines.append(f"{label} not drawn, not measured")
            continue
        worst, count = wide_spacing(metal, regions["IND"], wider, run, space, ind_exempt, dbu)
        figure = f"{worst:.3f} um" if worst is not None else f"none under {2 * space:.2f} um"
        lines.append(f"{label} worst space {figure}, limit >= {space:.2f} um, violations = {count}")
        total += count
    lines.append("TM1    TopMetal1: the kit has no wide-line rule (TM1.b applies at every width), "
                 "not measured")
    return top.name, lines, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--expect", default="",
                        help="comma-separated layers that must hold shapes, beside "
                             + ", ".join(REQUIRED))
    args = parser.parse_args()
    expect = [name for name in args.expect.split(",") if name]
    try:
        unknown = [name for name in expect if name not in LAYERS]
        if unknown:
            raise RuleError(f"unknown layer(s) {', '.join(unknown)}; known: {', '.join(LAYERS)}")
        cell, lines, total = measure(args.gds, args.cell, expect)
    except RuleError as err:
        print(f"layout_rules: error: {err}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("layout_rules: error: crashed, no figures", file=sys.stderr)
        return 2
    print(f"layout_rules: {args.gds}, top cell {cell}")
    print("\n".join(lines))
    print(f"total violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
