"""Waffle transistor drawing"""

import math
import sys
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.rules import RULES, UM  # noqa: E402
from layout.waffle import geometry, waffle  # noqa: E402


def draw_waffle(layout, cell, hg, vg, x, y, rules=RULES, length=None):
    """Draw one NMOS waffle into cell and return its terminals.

    layout, cell: a klayout.db Layout and the Cell to draw into.
    hg, vg: numbers of horizontal and vertical gate lines (at least 1 each).
    x, y: lower-left corner of the drawn waffle's bounding box, in database
        units of layout.
    rules: the rule table (layout/rules.py); every size comes from it.
    length: gate length in metres (default Gat.a).

    Returns {"D": [(layer, box), ...], "S": [...], "G": [...],
    "bbox": box, "activ": box}: layer is a layer index of layout, box a
    klayout.db.Box in database units.  The terminal boxes are where the
    level above connects:

        D  Metal1 bar left of the Activ; the drain openings hang on it
           through 45-degree Metal1 lines
        S  Metal2 bar right of the Activ; each source opening has Via1 to a
           Metal2 row that runs to the bar
        G  Metal1 strip over the gate contacts below the Activ

    The cell holds Activ with a square hole at each gate crossing, the
    GatPoly grid and its strap, a Cont in every opening and on the strap,
    nSD over the Activ, Metal1, Via1 and Metal2.  No substrate tie and no
    labels are drawn.  The device is the sg13_lv_nmos of waffle(hg, vg,
    length, rules): its W, AD, AS, PD and PS.
    """
    g = geometry(hg, vg, length, rules)
    t = waffle(hg, vg, length, rules)
    w, s, o, p = (rules["width"], rules["space"], rules["overlap"],
                  rules["waffle"])
    unit = layout.dbu * UM

    def d(value):
        """Metres to database units, exactly on the grid."""
        q = value / unit
        if not math.isclose(q, round(q), abs_tol=1e-6):
            raise ValueError(f"{value:g} m is off the database grid")
        return int(round(q))

    def layer(name):
        number, datatype = rules["layers"][name]
        return layout.layer(number, datatype)

    def box(x0, y0, x1, y1):
        return db.Box(d(x0), d(y0), d(x1), d(y1))

    def square(cx, cy, side):
        return box(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    nsd = layer("nSD")

    # place the Activ at the origin, shift everything at the end
    shapes = {key: db.Region() for key in
              (activ, poly, cont, metal1, via1, metal2, nsd)}
    gate_x = [g.hw_open + k * g.pitch for k in range(vg)]
    gate_y = [g.vw_open + k * g.pitch for k in range(hg)]
    centre_x = [g.hw_open + (i - 1) * g.pitch + g.L + g.opening / 2
                for i in range(vg + 1)]
    centre_y = [g.vw_open + (j - 1) * g.pitch + g.L + g.opening / 2
                for j in range(hg + 1)]

    # cut the Activ holes at the crossings
    outline = db.Region(box(0, 0, g.width, g.height))
    holes = db.Region()
    for gx in gate_x:
        for gy in gate_y:
            holes.insert(square(gx + g.L / 2, gy + g.L / 2, g.hole))
    shapes[activ] = outline - holes
    shapes[nsd].insert(box(0, 0, g.width, g.height))

    # draw the gate grid and its strap below the Activ
    cap = o["Gat.c"]
    strap_height = w["Cnt.a"] + 2 * o["Cnt.d"]
    strap_top = -cap
    strap_bottom = strap_top - strap_height
    for gx in gate_x:
        shapes[poly].insert(box(gx, strap_bottom, gx + g.L, g.height + cap))
    for gy in gate_y:
        shapes[poly].insert(box(-cap, gy, g.width + cap, gy + g.L))
    shapes[poly].insert(box(0, strap_bottom, g.width, strap_top))
    contact_y = strap_top - o["Cnt.d"] - w["Cnt.a"] / 2
    for gx in gate_x:
        shapes[cont].insert(square(gx + g.L / 2, contact_y, w["Cnt.a"]))
    gate_strip = box(0, contact_y - w["Cnt.a"] / 2,
                     g.width, contact_y + w["Cnt.a"] / 2)
    shapes[metal1].insert(gate_strip)

    # contact every opening: drain pads on Metal1, source pads with Via1
    drain = [(i, j) for i in range(vg + 1) for j in range(hg + 1)
             if (i + j) % 2 == t.drain_colour]
    source = [(i, j) for i in range(vg + 1) for j in range(hg + 1)
              if (i + j) % 2 != t.drain_colour]
    for i, j in drain + source:
        shapes[cont].insert(square(centre_x[i], centre_y[j], w["Cnt.a"]))
    for i, j in drain:
        shapes[metal1].insert(square(centre_x[i], centre_y[j], p["pad_drain"]))
    for i, j in source:
        shapes[metal1].insert(square(centre_x[i], centre_y[j],
                                     p["pad_source"]))
        shapes[via1].insert(square(centre_x[i], centre_y[j], w["V1.a"]))

    # join diagonal drain neighbours by 45-degree Metal1 lines
    h = p["line_offset"]
    for i, j in drain:
        for step in (1, -1):
            if i + 1 > vg or not 0 <= j + step <= hg:
                continue
            ax, ay = centre_x[i], centre_y[j]
            bx, by = centre_x[i + 1], centre_y[j + step]
            shapes[metal1].insert(db.Polygon([
                db.Point(d(ax - h), d(ay)), db.Point(d(ax + h), d(ay)),
                db.Point(d(bx + h), d(by)), db.Point(d(bx - h), d(by))]))

    # bring the drain out to a Metal1 bar on the left
    bar_right = -s["M1.b"]
    bar_left = bar_right - p["pad_drain"]
    drain_bar = box(bar_left, 0, bar_right, g.height)
    shapes[metal1].insert(drain_bar)
    for i, j in drain:
        if i == 0:
            shapes[metal1].insert(box(bar_left, centre_y[j] - p["pad_drain"] / 2,
                                      centre_x[0], centre_y[j] + p["pad_drain"] / 2))

    # run a Metal2 row through the source vias of each row to a bar on the right
    row_height = max(w["M2.a"], w["V1.a"] + 2 * o["M2.c"])
    bar_left_s = g.width
    bar_right_s = g.width + p["pad_source"]
    for j in range(hg + 1):
        first = min(centre_x[i] for i, jj in source if jj == j)
        shapes[metal2].insert(box(first - w["V1.a"] / 2 - o["M2.c1"],
                                  centre_y[j] - row_height / 2,
                                  bar_right_s, centre_y[j] + row_height / 2))
    source_bar = box(bar_left_s, 0, bar_right_s, g.height)
    shapes[metal2].insert(source_bar)

    # shift to (x, y) by the lower-left corner of the whole drawing
    everything = db.Box()
    for region in shapes.values():
        everything += region.bbox()
    shift = db.Trans(x - everything.left, y - everything.bottom)
    for key, region in shapes.items():
        cell.shapes(key).insert(region.merged().transformed(shift))
    return {
        "D": [(metal1, drain_bar.transformed(shift))],
        "S": [(metal2, source_bar.transformed(shift))],
        "G": [(metal1, gate_strip.transformed(shift))],
        "bbox": everything.transformed(shift),
        "activ": box(0, 0, g.width, g.height).transformed(shift),
    }


def draw_tie(layout, cell, x, y, rules=RULES):
    """Substrate tie (P+ Activ in pSD, one contact, a Metal1 pad with Via1)
    whose pSD has its lower-left corner at (x, y) in database units.
    Returns {"B": [(metal1, pad), (metal2, pad)], "bbox": pSD box}."""
    w, s, o, p = (rules["width"], rules["space"], rules["overlap"],
                  rules["waffle"])
    unit = layout.dbu * UM

    def d(value):
        return int(round(value / unit))

    def layer(name):
        return layout.layer(*rules["layers"][name])

    grid = rules["grid"]
    side = max(w["Cnt.a"] + 2 * o["Cnt.c"], math.sqrt(w["Act.d"]))
    side = math.ceil(side / grid - 1e-6) * grid
    implant = max(side + 2 * o["pSD.c1"], w["pSD.a"], math.sqrt(w["pSD.k"]))
    implant = math.ceil(implant / grid - 1e-6) * grid
    pad = max(p["pad_source"], w["M2.a"] + 2 * o["M2.c"])
    centre = implant / 2

    def square(side_m):
        return db.Box(d(centre - side_m / 2), d(centre - side_m / 2),
                      d(centre + side_m / 2), d(centre + side_m / 2)).moved(x, y)

    cell.shapes(layer("pSD")).insert(square(implant))
    cell.shapes(layer("Activ")).insert(square(side))
    cell.shapes(layer("Cont")).insert(square(w["Cnt.a"]))
    cell.shapes(layer("Metal1")).insert(square(pad))
    cell.shapes(layer("Via1")).insert(square(w["V1.a"]))
    cell.shapes(layer("Metal2")).insert(square(pad))
    return {"B": [(layer("Metal1"), square(pad)), (layer("Metal2"), square(pad))],
            "bbox": square(implant)}


def lone_waffle(hg, vg, rules=RULES, length=None):
    """A layout holding one labelled waffle, cell waffle_HGxVG, with D, G
    and S ports and a substrate tie on S."""
    layout = db.Layout()
    layout.dbu = 0.001
    name = f"waffle_{hg}x{vg}"
    top = layout.create_cell(name)
    terminals = draw_waffle(layout, top, hg, vg, 0, 0, rules, length)
    unit = layout.dbu * UM
    s = rules["space"]

    # tie the substrate to the source bar with a Metal2 stub
    source_layer, source_bar = terminals["S"][0]
    gap = int(round(max(s["pSD.j"], s["pSD.d"]) / unit))
    tie = draw_tie(layout, top, terminals["bbox"].right + gap,
                   source_bar.center().y, rules)
    tie_pad = tie["B"][1][1]
    top.shapes(source_layer).insert(db.Box(source_bar.left, tie_pad.bottom,
                                           tie_pad.right, tie_pad.top))

    # label the ports on their metal
    for port, key in (("D", "D"), ("G", "G"), ("S", "S")):
        layer_index, shape = terminals[key][0]
        info = layout.get_info(layer_index)
        pin = "Metal1" if (info.layer, info.datatype) == rules["layers"]["Metal1"] \
            else "Metal2"
        top.shapes(layout.layer(*rules["layers"][pin + ".pin"])).insert(shape)
        top.shapes(layout.layer(*rules["layers"][pin + ".text"])).insert(
            db.Text(port, db.Trans(shape.center())))
    return layout, top, terminals


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="Write one lone waffle as GDS.")
    ap.add_argument("hg", type=int)
    ap.add_argument("vg", type=int)
    ap.add_argument("-o", "--output", required=True, help="GDS file to write")
    a = ap.parse_args(argv)
    layout, top, terminals = lone_waffle(a.hg, a.vg)
    Path(a.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(a.output)
    t = waffle(a.hg, a.vg)
    print(f"{a.output}: cell {top.name}, {terminals['bbox'].width() * layout.dbu:.3f} x "
          f"{terminals['bbox'].height() * layout.dbu:.3f} um, w={t.w / UM:.4g}u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
