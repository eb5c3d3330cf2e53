"""Latch-up and wide-metal rules on a GDS"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.gds import GdsError, read_cell  # noqa: E402
from layout.rules import RULES, UM  # noqa: E402

CIRCLE_POINTS = 64



def _wide_rules(rules):
    s = rules["space"]
    out = [("M1.e", "Metal1", s["M1.e"], s["M1.e_w"], s["M1.e_cr"]),
           ("M1.f", "Metal1", s["M1.f"], s["M1.f_w"], s["M1.f_cr"])]
    for k in range(2, 6):
        out.append((f"M{k}.e", f"Metal{k}", s["M2.e"], s["M2.e_w"], s["M2.e_cr"]))
        out.append((f"M{k}.f", f"Metal{k}", s["M2.f"], s["M2.f_w"], s["M2.f_cr"]))
    out.append(("TM2.bR", "TopMetal2", s["TM2.bR"], s["TM2.bR_w"], s["TM2.bR_cr"]))
    return out


def check(layout, top, rules=RULES):
    """Every violation as (rule, text), locations in um."""
    dbu = layout.dbu

    def d(value):
        return int(round(value / UM / dbu))

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*rules["layers"][name]))).merged()

    found = []

    # LU.b: grow every substrate tie by a polygon inscribed in a circle of
    # LU.b, so that the check errs towards a violation
    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    radius = d(rules["space"]["LU.b"])
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    for polygon in (nplus - reach).each():
        box = polygon.bbox()
        found.append(("LU.b", f"N+ Activ farther than {rules['space']['LU.b'] / UM:g} um "
                      f"from a substrate tie at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
                      f"-({box.right * dbu:.3f}, {box.top * dbu:.3f})"))

    # wide-metal space: the part wider than _w, against every other shape
    # of the layer, over a parallel run longer than _cr
    for name, layer, space, width, run in _wide_rules(rules):
        metal = region(layer)
        if metal.is_empty():
            continue
        half = d(width) // 2
        wide = metal.sized(-half - 1).sized(half + 1) & metal
        if wide.is_empty():
            continue
        # the check sees nothing between overlapping regions, so the wide
        # part is taken out of the other side
        pairs = wide.separation_check(metal - wide, d(space), False,
                                      db.Metrics.Projection, None, d(run) + 1, None)
        pairs += wide.space_check(d(space), False, db.Metrics.Projection,
                                  None, d(run) + 1, None)
        for pair in pairs.each():
            box = pair.bbox()
            found.append((name, f"{layer} space {pair.distance() * dbu:.3f} um < "
                          f"{space / UM:g} um beside a line wider than {width / UM:g} um "
                          f"at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
                          f"-({box.right * dbu:.3f}, {box.top * dbu:.3f})"))
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="LU.b and the wide-metal space rules of a GDS cell.")
    ap.add_argument("gds")
    ap.add_argument("--cell", help="cell to check (default: the top cell)")
    a = ap.parse_args(argv)
    path = Path(a.gds)
    try:
        layout, top = read_cell(path, a.cell)
    except GdsError as err:
        print(f"rulecheck: ERROR {err}")
        return 2
    print(f"rulecheck: {path} cell {top.name}")
    found = check(layout, top)
    for rule, text in found:
        print(f"rulecheck: {rule}: {text}")
    print(f"rulecheck: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
