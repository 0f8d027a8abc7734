"""Two IHP SG13G2 rules measured on a GDS: LU.b and the space beside wide metal lines."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's layer map (sg13g2.map)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 64
RESOLUTION = 0.01


@dataclass(frozen=True)
class SpaceRule:
    width: float
    run: float
    space: float


# Wide-line spacing: a line wider than `width` with a parallel run above `run`
# needs `space` to its neighbour.
METAL_RULES = {
    "Metal1": ((8, 0), [SpaceRule(0.3, 1.0, 0.22), SpaceRule(10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [SpaceRule(5.0, 50.0, 5.0)]),
}
SEARCH_MARGIN = 1.0


class RuleError(Exception):
    pass


def read_top(path):
    """The layout of a GDS file and its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius, dbu):
    """A polygon inside the circle of that radius, so a Minkowski sum never covers too much."""
    r = radius / dbu
    points = [db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_distance(layout, top):
    """Largest distance from any N+ Activ outside NWell to a contacted P+ tie outside NWell.

    None when there is no such N+ area, and infinity when there is N+ but no tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    def covered(distance):
        return (nplus - ties.minkowski_sum(circle(distance, dbu))).is_empty()

    # bisect on the distance at which the grown ties cover every N+ point
    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e4:
            return math.inf
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_space(layout, top, layer, rule, search):
    """Spaces (um) of at most `search` beside lines wider than rule.width with a run above rule.run."""
    dbu = layout.dbu
    metal = region(layout, top, layer).merged()
    half = int(round(rule.width / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = metal.edges() & wide.edges()
    pairs = wide_edges.separation_check(
        metal.edges(), int(round(search / dbu)), False, db.Metrics.Euclidian, None,
        int(round(rule.run / dbu)) + 1, None)
    return [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]


def check(path):
    """Print the figures of one file; return the list of violations."""
    layout, top = read_top(path)
    violations = []
    print(f"{path} ({top.name})")

    distance = latchup_distance(layout, top)
    if distance is None:
        print("  LU.b       no N+ Activ outside NWell")
    else:
        print(f"  LU.b       largest distance from N+ outside NWell to a tie: {distance:.2f} um "
              f"(at most {LATCHUP_DISTANCE:g})")
        if distance > LATCHUP_DISTANCE:
            violations.append(f"LU.b: {distance:.2f} um from a tie")

    for name, (layer, rules) in METAL_RULES.items():
        search = max(rule.space for rule in rules) + SEARCH_MARGIN
        for rule in rules:
            smallest = min(wide_space(layout, top, layer, rule, search), default=None)
            where = f"wider than {rule.width:g} um, run above {rule.run:g} um"
            if smallest is None:
                print(f"  {name:<10} {where}: no space within {search:g} um (at least {rule.space:g})")
                continue
            print(f"  {name:<10} {where}: smallest space {smallest:.3f} um (at least {rule.space:g})")
            if smallest < rule.space - 1e-6:
                violations.append(f"{name}: {smallest:.3f} um beside a line {where}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            violations = check(path)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for violation in violations:
            print(f"  violation: {violation}")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
