import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0  # LU.b, um
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float  # a line wider than this
    run: float  # over a parallel run longer than this
    space: float


WIDE_RULES = [WideRule("M1.e", METAL1, 0.3, 1.0, 0.22), WideRule("M1.f", METAL1, 10.0, 10.0, 0.6)]
for _name, _layer in METALS.items():
    _number = _name[-1]
    WIDE_RULES += [WideRule(f"M{_number}.e", _layer, 0.39, 1.0, 0.24),
                   WideRule(f"M{_number}.f", _layer, 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))


class RuleError(ValueError):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu):
    """A polygon inside a circle of the radius, so reach is never overstated."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def untied(layout, cell, reach=TIE_REACH):
    """The parts of N+ active outside any well that lie farther than reach from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)
    nplus = activ - psd - well
    ties = ((activ & psd) - well).interacting(contacts)
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    covered = ties.minkowski_sum(disc(reach - layout.dbu, layout.dbu))
    return nplus - covered


def wide_spacing(layout, cell, rule):
    """Edge pairs closer than the rule's space where one edge bounds a line wider than its width."""
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return []
    half = int(round(rule.width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(int(round(rule.space / dbu)), False, db.Metrics.Euclidian, None,
                              int(math.floor(rule.run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges(edge) & wide_edges).is_empty():
                found.append(pair)
                break
    return found


def check(path):
    """Every violation in one GDS, as (rule, place in um) pairs."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path} is empty")

    violations = []
    for polygon in untied(layout, top).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        violations.append(("LU.b", f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})"))
    for rule in WIDE_RULES:
        for pair in wide_spacing(layout, top, rule):
            box = pair.bbox().to_dtype(layout.dbu)
            violations.append((rule.name, f"({box.left:.2f}, {box.bottom:.2f})"))
    return top.name, violations


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, violations = check(path)
        except (OSError, RuleError) as error:
            print(f"rules: {error}")
            failed = True
            continue
        for rule, place in violations:
            print(f"{name}: {rule} at {place}")
        print(f"{name}: {len(violations)} violations of LU.b and the wide-metal spacing rules")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
