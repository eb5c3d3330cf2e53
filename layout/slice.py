"""MIYO column slice layout."""

import math
import os
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent if "__file__" in globals() else Path("layout").resolve()
sys.path.insert(0, str(HERE.parent))
from layout.rules import RULES, UM  # noqa: E402
from layout.waffle import read_waffles  # noqa: E402
from layout.waffle_cell import draw_waffle  # noqa: E402

if "SG13_dev" not in db.Library.library_names():
    kit_python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(kit_python), str(kit_python / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = HERE.parent / "build" / "slice.gds"


def width(name):
    return RULES["width"][name] / UM


def space(name):
    return RULES["space"][name] / UM


def overlap(name):
    return RULES["overlap"][name] / UM


GRID = RULES["grid"] / UM
PITCH = RULES["column_pitch"] / UM
COLUMNS = 4
SLICE_WIDTH = COLUMNS * PITCH


def snap(x):
    return round(x / GRID) * GRID


def snap_up(x):
    return math.ceil(x / GRID - 1e-6) * GRID


def side(area):
    return snap_up(math.sqrt(area / (UM * UM)))


# derive sizes from the rules, in um
CONT = width("Cnt.a")
VIA = width("V1.a")
VIA2 = width("V2.a")
PAD1 = snap_up(max(CONT + 2 * overlap("M1.c1"), VIA + 2 * overlap("V1.c1"),
                   side(RULES["width"]["M1.d"])))
POLY_PAD = CONT + 2 * overlap("Cnt.d")
WIRE2 = max(width("M2.a"), VIA + 2 * overlap("M2.c"), VIA2 + 2 * overlap("V2.c"))
WIRE3 = max(width("M3.a"), VIA2 + 2 * overlap("M3.c"))
END2 = VIA / 2 + max(overlap("M2.c1"), overlap("V2.c1"))
END3 = VIA2 / 2 + overlap("M3.c1")
PAD2 = side(RULES["width"]["M2.d"])
STEP2 = WIRE2 + space("M2.b")
STEP3 = WIRE3 + space("M3.b")
M1_SPACE = max(space("M1.b"), space("M1.e"))
TAP = CONT + 2 * overlap("Cnt.c")
TAP_STEP = CONT + space("Cnt.b")
RAIL = 2 * PAD1
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


class Slice:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = db.Technology.technology_by_name("sg13g2").dbu
        self.cell = self.layout.create_cell("slice")
        self.layers = {name: self.layout.layer(*number)
                       for name, number in RULES["layers"].items()}
        self.variants = {}

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                      snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, w=None, end=None):
        """Straight horizontal or vertical wire between two centre points."""
        w = {"Metal1": PAD1, "Metal2": WIRE2, "Metal3": WIRE3}[layer] if w is None else w
        end = {"Metal1": w / 2, "Metal2": END2, "Metal3": END3}[layer] if end is None else end
        if y1 == y2:
            return self.box(layer, min(x1, x2) - end, y1 - w / 2, max(x1, x2) + end, y1 + w / 2)
        return self.box(layer, x1 - w / 2, min(y1, y2) - end, x1 + w / 2, max(y1, y2) + end)

    def via1(self, x, y, pad=True):
        self.square("Via1", x, y, VIA)
        if pad:
            self.square("Metal1", x, y, PAD1)

    def via2(self, x, y):
        self.square("Via2", x, y, VIA2)

    def stack(self, x, y):
        """Metal1 pad to Metal3 at one point."""
        self.via1(x, y)
        self.square("Metal2", x, y, PAD2)
        self.via2(x, y)
        self.square("Metal3", x, y, max(PAD2, WIRE3))

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, POLY_PAD)
        self.square("Cont", x, y, CONT)
        self.square("Metal1", x, y, PAD1)

    def tap_row(self, y, x1, x2, kind):
        """Substrate (p) or well (n) tie strip under a Metal1 rail at y."""
        x1, x2 = x1 + overlap("NW.e"), x2 - overlap("NW.e")
        self.box("Activ", x1, y - TAP / 2, x2, y + TAP / 2)
        count = int((x2 - x1 - space("Cnt.b")) // TAP_STEP)
        start = (x1 + x2) / 2 - (count - 1) * TAP_STEP / 2
        for k in range(count):
            self.square("Cont", start + k * TAP_STEP, y, CONT)
        if kind == "p":
            grow = overlap("pSD.c1")
            self.box("pSD", x1 - grow, y - TAP / 2 - grow, x2 + grow, y + TAP / 2 + grow)

    def rail(self, y, kind):
        self.box("Metal1", 0, y - RAIL / 2, SLICE_WIDTH, y + RAIL / 2)
        self.tap_row(y, 0, SLICE_WIDTH, kind)

    def dummy_poly(self, x_edge, y1, y2, length, direction):
        """A gate-length poly line on field beside an Activ edge, no device."""
        x = x_edge + direction * (space("Gat.d") + length / 2)
        self.box("GatPoly", x - length / 2, y1 - overlap("Gat.c"), x + length / 2, y2 + overlap("Gat.c"))

    def label(self, name, layer, box):
        x, y = box.center().x, box.center().y
        self.cell.shapes(self.layers[layer + ".pin"]).insert(box)
        for suffix in (".pin", ".text"):
            self.cell.shapes(self.layers[layer + suffix]).insert(
                db.DText(name, db.DTrans(db.DVector(x, y))))

    # devices

    def variant(self, model, w, l, ng=1):
        key = (model, w, l, ng)
        if key not in self.variants:
            cell = self.layout.create_cell(
                "nmos" if model == NMOS else "pmos", "SG13_dev",
                {"model": model, "w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
            if cell is None:
                raise RuntimeError(f"the kit's PCell refused {key}")
            metal = db.Region(cell.begin_shapes_rec(self.layers["Metal1"]))
            poly = db.Region(cell.begin_shapes_rec(self.layers["GatPoly"]))
            dbu = self.layout.dbu
            stripes = sorted({(b.left + b.right) / 2 * dbu for b in
                              (p.bbox() for p in metal.merged().each())})
            gates = sorted((b.left + b.right) / 2 * dbu for b in
                           (p.bbox() for p in poly.merged().each()))
            self.variants[key] = (cell, stripes, gates)
        return self.variants[key]

    def mos(self, model, w, l, x, y, ng=1):
        """One PCell with its Activ's lower left corner at (x, y); returns
        stripe and gate centre x values."""
        cell, stripes, gates = self.variant(model, w, l, ng)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return [snap(x + s) for s in stripes], [snap(x + g) for g in gates]

    def chain(self, model, l, widths, x, y, align="bottom"):
        """ng = 1 devices sharing diffusion, left to right; y is the common
        bottom (or top) edge of their Activ."""
        _, stripes, _ = self.variant(model, widths[0], l)
        step = stripes[1] - stripes[0]
        all_stripes, all_gates = [], []
        for k, w in enumerate(widths):
            y0 = y if align == "bottom" else y - w
            s, g = self.mos(model, w, l, x + k * step, y0)
            all_stripes += s if k == 0 else s[1:]
            all_gates += g
        return all_stripes, all_gates

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# device sizes from the netlists

def read_devices(*names):
    """{instance: (model, w, l, ng)} of each subcircuit, w and l in um."""
    scale = {"u": 1.0, "n": 1e-3}
    found = {}
    for name in names:
        for line in (HERE.parent / "spice" / f"{name}.sp").read_text().splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X") or "sg13_lv" not in line:
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            model = next(word for word in words if word.startswith("sg13_lv"))

            def number(text):
                return float(text[:-1]) * scale[text[-1]]
            found[(name, words[0])] = (model, number(values["w"]), number(values["l"]),
                                       int(values.get("ng", "1")))
    return found


DEVICES = read_devices("precharge", "colmux4", "writedrv", "senseamp")


def size(block, instance):
    return DEVICES[(block, instance)]


# the slice

def column_tracks(column, step):
    """Metal2 tracks beside column's diffusion, half a contact pitch from
    each column edge."""
    x0 = column * PITCH
    return snap(x0 + step / 2), snap(x0 + PITCH - step / 2)


def build():
    s = Slice()
    gate_ext = overlap("Gat.c")
    stripe_gap = M1_SPACE
    contact_drop = stripe_gap + PAD1 / 2          # stripe end to a contact pad centre
    well_gap = overlap("NW.c") + space("NW.d")

    print("slice: precharge and column mux")

    # draw the top rail and well tie
    y_top = 0.0
    y_vddp = y_top - overlap("NW.e") - TAP / 2
    s.rail(y_vddp, "n")

    # place the bitline precharge pair with tied dummies
    model, w_pre, l_pre, _ = size("precharge", "XPB")
    w_eq = size("precharge", "XEQ")[1]
    _, stripes, _ = s.variant(model, w_pre, l_pre)
    step = stripes[1] - stripes[0]
    half = stripes[0]                              # stripe centre to Activ edge
    y_pre = min(y_vddp - RAIL / 2 - stripe_gap,
                y_vddp - TAP / 2 - overlap("pSD.i") - space("pSD.d1"),
                y_vddp - TAP / 2 - space("Gat.d") - POLY_PAD - space("Cnt.e"))
    bitline = {}
    for column in range(COLUMNS):
        x0 = column * PITCH
        centre = x0 + PITCH / 2
        x_bl, x_blb = snap(centre - step / 2), snap(centre + step / 2)
        bitline[column] = (x_bl, x_blb)
        left, g_left = s.chain(model, l_pre, [w_pre, w_pre], x_bl - half - 2 * step, y_pre, "top")
        right, g_right = s.chain(model, l_pre, [w_pre, w_pre], x_blb - half, y_pre, "top")
        # tie the dummies to VDDP above
        for x_gate, pair in ((g_left[0], left[:2]), (g_right[1], right[1:])):
            s.poly_contact(x_gate, y_pre + space("Cnt.e") + CONT / 2)
            s.box("Metal1", pair[0] - width("M1.a") / 2, y_pre - w_pre, pair[1] + width("M1.a") / 2,
                  y_vddp)
        # contact the precharge gates below the row
        y_gate = y_pre - w_pre - contact_drop
        for x_gate in (g_left[1], g_right[0]):
            s.box("GatPoly", x_gate - l_pre / 2, y_pre - w_pre, x_gate + l_pre / 2, y_gate)
            s.poly_contact(x_gate, y_gate)
        s.wire("Metal1", g_left[1], y_gate, g_right[0], y_gate)
        # centre the equaliser on the bitlines
        y_eq = y_gate - PAD1 / 2 - stripe_gap
        eq_stripes, eq_gates = s.mos(model, w_eq, l_pre, x_bl - half, y_eq - w_eq)
        # join the gates around the equaliser
        y_line = y_eq - w_eq - contact_drop
        x_side = (snap(g_left[0]), snap(g_right[1]))
        s.wire("Metal1", x_side[0], y_gate, x_side[1], y_gate)
        for x in x_side:
            s.wire("Metal1", x, y_gate, x, y_line)
        s.box("GatPoly", eq_gates[0] - l_pre / 2, y_eq - w_eq, eq_gates[0] + l_pre / 2, y_line)
        s.poly_contact(eq_gates[0], y_line)
    y_pre_n = y_line
    pre_n = s.wire("Metal1", 0, y_pre_n, SLICE_WIDTH, y_pre_n, end=0)
    s.label("PRE_N", "Metal1", pre_n)
    s.label("VDDP", "Metal1", db.DBox(0, y_vddp - RAIL / 2, SLICE_WIDTH, y_vddp + RAIL / 2))

    # place the column mux rows
    model_p, w_mux, l_mux, _ = size("colmux4", "XP0")
    model_n = size("colmux4", "XN0")[0]
    y_mux_p = y_pre_n - PAD1 / 2 - stripe_gap - POLY_PAD - gate_ext
    y_mux_n = y_mux_p - w_mux - well_gap
    tracks = [column_tracks(c, step) for c in range(COLUMNS)]
    select_track = [tracks[0][0], tracks[1][0], tracks[2][1], tracks[3][1]]
    data_stripes = {"DL": [], "DLB": []}
    y_bar_p = y_mux_p + gate_ext + POLY_PAD / 2
    y_bar_n = y_mux_n - w_mux - gate_ext - POLY_PAD / 2
    for column in range(COLUMNS):
        x_bl, x_blb = bitline[column]
        x_track = select_track[column]
        for model, y, y_bar in ((model_p, y_mux_p - w_mux, y_bar_p), (model_n, y_mux_n - w_mux, y_bar_n)):
            a_stripes, a_gates = s.mos(model, w_mux, l_mux, x_bl - half - step, y)
            b_stripes, b_gates = s.mos(model, w_mux, l_mux, x_blb - half, y)
            data_stripes["DL"].append((a_stripes[0], y, y + w_mux))
            data_stripes["DLB"].append((b_stripes[1], y, y + w_mux))
            s.box("GatPoly", min(x_track - POLY_PAD / 2, a_gates[0] - l_mux / 2), y_bar - POLY_PAD / 2,
                  max(x_track + POLY_PAD / 2, b_gates[0] + l_mux / 2), y_bar + POLY_PAD / 2)
            for x_gate in (a_gates[0], b_gates[0]):
                edge = y + w_mux if y_bar > y else y
                s.box("GatPoly", x_gate - l_mux / 2, edge, x_gate + l_mux / 2, y_bar)
            s.poly_contact(x_track, y_bar)
            s.via1(x_track, y_bar)

    # cover the upper PMOS with well and implant
    y_well = y_mux_p - w_mux - overlap("NW.c")
    s.box("NWell", 0, y_top, SLICE_WIDTH, y_well)
    s.box("pSD", 0, y_pre + overlap("pSD.i"), SLICE_WIDTH, y_mux_p - w_mux - overlap("pSD.i"))

    # run the bitlines on Metal2
    y_rows = [(y_pre - w_pre, y_pre), (y_eq - w_eq, y_eq), (y_mux_p - w_mux, y_mux_p),
              (y_mux_n - w_mux, y_mux_n)]
    for column in range(COLUMNS):
        for x, name in zip(bitline[column], ("BL", "BLB")):
            for low, high in y_rows:
                s.via1(x, (low + high) / 2)
            y_end = (y_rows[-1][0] + y_rows[-1][1]) / 2
            line = s.box("Metal2", x - WIRE2 / 2, y_end - END2, x + WIRE2 / 2, y_top)
            s.label(f"{name}{column}", "Metal2", db.DBox(line.left, y_top - WIRE2, line.right, y_top))

    # run the column selects on Metal3
    select_order = [2, 0, 1, 3]
    stub_extra = snap_up(max(0, RULES["width"]["M2.d"] / UM ** 2 / WIRE2 - 2 * END2 - STEP3))
    for column in range(COLUMNS):
        x = select_track[column]
        for name, y_bar, sign in (("YB", y_bar_p, 1), ("Y", y_bar_n, -1)):
            y_line = y_bar + sign * (select_order[column] + 1) * STEP3
            s.wire("Metal2", x, y_bar - sign * stub_extra, x, y_line)
            s.via2(x, y_line)
            line = s.wire("Metal3", 0, y_line, SLICE_WIDTH, y_line, end=0)
            s.label(f"{name}{column}", "Metal3", line)
    y_selects_bottom = y_bar_n - COLUMNS * STEP3 - WIRE3 / 2

    # join the data lines between the mux rows
    y_gap = y_mux_p - w_mux - well_gap / 2
    data_line = {"DL": y_gap + STEP3 / 2, "DLB": y_gap - STEP3 / 2}
    data_down = {"DL": tracks[1][1], "DLB": tracks[2][0]}
    for name, found in data_stripes.items():
        xs = sorted({x for x, _, _ in found})
        y_line = data_line[name]
        for x in xs:
            ends = [low + PAD1 / 2 for x_s, low, high in found if x_s == x and low > y_gap] + \
                   [high - PAD1 / 2 for x_s, low, high in found if x_s == x and high < y_gap]
            for y in ends:
                s.via1(x, y)
            s.wire("Metal2", x, min(ends), x, max(ends))
            s.via2(x, y_line)
        s.wire("Metal3", min(xs + [data_down[name]]), y_line, max(xs + [data_down[name]]), y_line)
        s.via2(data_down[name], y_line)

    # take PRE_N and VDDP to the lower half
    level = PAD1 + M1_SPACE
    x_pre_n, x_vddp = tracks[0][1], tracks[3][0]
    y_jog = y_bar_n - (COLUMNS + 1) * STEP3
    channel = {"PRE_N": tracks[0][0], "D": tracks[0][0] + STEP2}
    s.via1(x_pre_n, y_pre_n)
    s.wire("Metal2", x_pre_n, y_pre_n, x_pre_n, y_jog)
    s.via2(x_pre_n, y_jog)
    s.wire("Metal3", x_pre_n, y_jog, channel["PRE_N"], y_jog)
    s.via2(channel["PRE_N"], y_jog)
    s.via1(x_vddp, y_vddp)
    s.wire("Metal2", x_vddp, y_vddp, x_vddp, y_jog)
    s.via2(x_vddp, y_jog)

    # draw the mux substrate rail
    y_vss_mux = y_bar_n - POLY_PAD / 2 - M1_SPACE - RAIL / 2
    s.rail(y_vss_mux, "p")

    print("slice: waffle pull-downs")

    # place the four waffle pull-downs, drains inward
    waffle_cell = s.layout.create_cell("waffle")
    marker = read_waffles((HERE.parent / "spice" / "writedrv.sp").read_text())
    hg, vg = marker[0].hg, marker[0].vg
    terminals = draw_waffle(s.layout, waffle_cell, hg, vg, 0, 0)
    dbu = s.layout.dbu

    def extent(layer):
        return waffle_cell.dbbox_per_layer(s.layers[layer])
    outline = terminals["bbox"].to_dtype(dbu)
    drain_bar = terminals["D"][0][1].to_dtype(dbu)
    source_bar = terminals["S"][0][1].to_dtype(dbu)
    gate_strip = terminals["G"][0][1].to_dtype(dbu)
    m2 = extent("Metal2")
    x_dl, x_dlb = data_down["DL"], data_down["DLB"]
    x_right = snap(max(x_dl + PAD1 / 2 + space("M1.b"), x_dlb + WIRE2 / 2 + space("M2.b") - m2.left))
    x_left = SLICE_WIDTH - x_right                 # right edge of the mirrored ones
    top_gap = outline.top - extent("Metal1").top
    y_upper = snap(y_vss_mux - RAIL / 2 - M1_SPACE + top_gap - outline.height())
    y_lower = snap(y_upper - max(space("M2.b"), space("Gat.b"), space("M1.b")) - outline.height())
    waffles = {}
    for name, y in (("upper", y_upper), ("lower", y_lower)):
        for side_name, trans in (("left", db.DTrans(db.DTrans.M90, db.DVector(x_left, y))),
                                 ("right", db.DTrans(db.DVector(x_right, y)))):
            s.cell.insert(db.DCellInstArray(waffle_cell.cell_index(), trans))
            waffles[(name, side_name)] = {key: trans * box for key, box in
                                          (("D", drain_bar), ("S", source_bar), ("G", gate_strip))}
    for side_name, x_data in (("left", x_dl), ("right", x_dlb)):
        for name in ("upper", "lower"):
            bar = waffles[(name, side_name)]["D"]
            s.via1(x_data, bar.center().y)
        bar = waffles[("upper", side_name)]["S"]
        x = bar.center().x
        y_vss_driver = snap(y_lower - M1_SPACE - RAIL / 2)
        s.box("Metal2", bar.left, y_vss_driver - END2, bar.right, bar.top)
        s.via1(x, y_vss_driver)
    y_vss_driver = snap(y_lower - M1_SPACE - RAIL / 2)
    s.rail(y_vss_driver, "p")

    print("slice: write-driver gates")

    # place the write-driver gates
    islands = [
        # name, gate nets, NMOS stripes, PMOS stripes, NMOS and PMOS instance
        ("G0F", ["fastb", "D", "wdenb"], ["g0f", "VSS", "g0f", "VSS"], ["g0f", "h0b", "h0a", "VDDP"], "XH0NA", "XH0PA"),
        ("G0", ["D", "wdenb"], ["VSS", "g0", "VSS"], ["g0", "g0a", "VDDP"], "XG0NA", "XG0PA"),
        ("INV3", ["FAST"], ["VSS", "fastb"], ["VDDP", "fastb"], "XI3N", "XI3P"),
        ("INV12", ["WDEN", "D"], ["wdenb", "VSS", "dn"], ["wdenb", "VDDP", "dn"], "XI1N", "XI1P"),
        ("G1", ["wdenb", "dn"], ["VSS", "g1", "VSS"], ["VDDP", "g1a", "g1"], "XG1NA", "XG1PA"),
        ("G1F", ["wdenb", "dn", "fastb"], ["VSS", "g1f", "VSS", "g1f"], ["VDDP", "h1a", "h1b", "g1f"], "XH1NA", "XH1PA"),
    ]
    outputs = {"G0F": ["g0f"], "G0": ["g0"], "INV3": ["fastb"], "INV12": ["wdenb", "dn"],
               "G1": ["g1"], "G1F": ["g1f"]}
    gap = space("Act.b")
    x = channel["D"] + STEP2 - half
    placed = {}
    for name, gates, n_nets, p_nets, n_dev, p_dev in islands:
        if name == "INV12":
            x = x_dlb + STEP2 - half
        placed[name] = x
        x += len(gates) * step + 2 * half + gap
    y_driver_n = snap(y_vss_driver - RAIL / 2 - M1_SPACE)
    w_n_max = max(size("writedrv", n)[1] for *_, n, _ in islands)
    w_p_max = max(size("writedrv", p)[1] for *_, p in islands)
    y_bridge = y_driver_n - w_n_max - contact_drop
    net_level = {"wdenb": 1, "D": 2, "dn": 3, "fastb": 4, "WDEN": 5, "FAST": 5}
    y_level = {net: y_bridge - k * level for net, k in net_level.items()}
    y_driver_p_top = y_bridge - max(net_level.values()) * level - contact_drop
    y_driver_p = y_driver_p_top - w_p_max
    spans = {}

    def extend(net, x):
        spans.setdefault(net, []).append(x)
    driver_out = {}
    for name, gates, n_nets, p_nets, n_dev, p_dev in islands:
        model_n, w_n, l_n, _ = size("writedrv", n_dev)
        model_p, w_p, l_p, _ = size("writedrv", p_dev)
        x = placed[name]
        n_stripes, n_gates = s.chain(model_n, l_n, [w_n] * len(gates), x, y_driver_n, "top")
        p_stripes, p_gates = s.chain(model_p, l_p, [w_p] * len(gates), x, y_driver_p, "bottom")
        for x_gate, net in zip(n_gates, gates):
            s.box("GatPoly", x_gate - l_n / 2, y_driver_p + w_p, x_gate + l_n / 2, y_driver_n - w_n)
            s.poly_contact(x_gate, y_level[net])
            extend(net, x_gate)
        for x_s, net in zip(n_stripes, n_nets):
            if net == "VSS":
                s.box("Metal1", x_s - width("M1.a") / 2, y_driver_n, x_s + width("M1.a") / 2, y_vss_driver)
        for x_s, net in zip(p_stripes, p_nets):
            if net == "VDDP":
                s.box("Metal1", x_s - width("M1.a") / 2, y_driver_p, x_s + width("M1.a") / 2,
                      y_driver_p - contact_drop)
        for out in outputs[name]:
            x_out = p_stripes[p_nets.index(out)]
            s.via1(x_out, y_driver_p + w_p / 2)
            n_out = [x_s for x_s, net in zip(n_stripes, n_nets) if net == out]
            if x_out in n_out:
                s.via1(x_out, y_driver_n - w_n / 2)
            if n_out != [x_out]:
                for x_s in n_out:
                    s.box("Metal1", x_s - width("M1.a") / 2, y_driver_n - w_n, x_s + width("M1.a") / 2, y_bridge)
                s.wire("Metal1", min(n_out + [x_out]), y_bridge, max(n_out + [x_out]), y_bridge)
                s.via1(x_out, y_bridge)
            driver_out[out] = (x_out, y_driver_p + w_p / 2)
            if out in y_level:
                s.via1(x_out, y_level[out])
                extend(out, x_out)
                s.wire("Metal2", x_out, y_driver_p + w_p / 2, x_out, y_driver_n - w_n / 2)

    # connect the write-driver inputs
    s.via1(channel["D"], y_level["D"])
    extend("D", channel["D"])
    # put each input stack midway between two outputs
    for net, pair, y_line in (("WDEN", ("dn", "g1"), y_level["fastb"]), ("FAST", ("g0", "fastb"), y_level["FAST"])):
        x_stack = snap((driver_out[pair[0]][0] + driver_out[pair[1]][0]) / 2)
        extend(net, x_stack)
        s.via1(x_stack, y_level[net])
        s.square("Metal2", x_stack, (y_level[net] + y_line) / 2, PAD2)
        s.wire("Metal2", x_stack, y_level[net], x_stack, y_line)
        s.via2(x_stack, y_line)
        line = s.wire("Metal3", 0, y_line, SLICE_WIDTH, y_line, end=0)
        s.label(net, "Metal3", line)
    for net, xs in spans.items():
        s.wire("Metal1", min(xs), y_level[net], max(xs), y_level[net])

    # drive the waffle gates
    for out, (name, side_name) in (("g0", ("lower", "left")), ("g0f", ("upper", "left")),
                                   ("g1", ("lower", "right")), ("g1f", ("upper", "right"))):
        x_out, y_out = driver_out[out]
        strip = waffles[(name, side_name)]["G"]
        y_gate = strip.center().y
        s.box("Metal1", min(x_out, strip.left), strip.bottom, max(x_out, strip.right), strip.top)
        s.via1(x_out, y_gate)
        s.wire("Metal2", x_out, y_out, x_out, y_gate)

    # draw the second VDDP rail and link the rails
    y_vddp2 = snap(y_driver_p - M1_SPACE - RAIL / 2)
    s.rail(y_vddp2, "n")
    s.wire("Metal3", x_vddp, y_jog, x_vddp + 2 * STEP2, y_jog)
    s.via2(x_vddp + 2 * STEP2, y_jog)
    s.wire("Metal2", x_vddp + 2 * STEP2, y_jog, x_vddp + 2 * STEP2, y_vddp2)
    s.via1(x_vddp + 2 * STEP2, y_vddp2)
    s.wire("Metal2", channel["D"], y_vss_mux, channel["D"], y_vss_driver)
    s.via1(channel["D"], y_vss_mux)
    s.via1(channel["D"], y_vss_driver)

    print("slice: sense amplifier")

    # place the sense-amplifier PMOS islands
    model_p, w_sp, l_sp, _ = size("senseamp", "XP1")
    w_eq_sa = size("senseamp", "XPEQ")[1]
    w_out_p = size("senseamp", "XSOP")[1]
    w_out_n = size("senseamp", "XSON")[1]
    y_sa_p = snap(y_vddp2 - RAIL / 2 - M1_SPACE)
    left, left_gates = s.chain(model_p, l_sp, [w_sp] * 2, x_dl - half - 2 * step, y_sa_p, "top")
    right, right_gates = s.chain(model_p, l_sp, [w_sp] * 2, x_dlb - half, y_sa_p, "top")
    s.dummy_poly(left[0] - half, y_sa_p - w_sp, y_sa_p, l_sp, -1)
    s.dummy_poly(right[-1] + half, y_sa_p - w_sp, y_sa_p, l_sp, 1)
    for x_s in (left[1], right[1]):
        s.box("Metal1", x_s - width("M1.a") / 2, y_sa_p, x_s + width("M1.a") / 2, y_vddp2)
    y_mid_p = y_sa_p - w_sp / 2
    for x_s in (left[0], left[2], right[0], right[2]):
        s.via1(x_s, y_mid_p)

    # cross-couple the PMOS pair
    y_cross_1 = y_sa_p - w_sp - contact_drop
    y_cross_2 = y_cross_1 - level
    for x_gate, y, x_to in ((left_gates[1], y_cross_1, x_dlb), (right_gates[0], y_cross_2, x_dl)):
        s.box("GatPoly", x_gate - l_sp / 2, y_sa_p - w_sp, x_gate + l_sp / 2, y)
        s.poly_contact(x_gate, y)
        s.wire("Metal1", x_gate, y, x_to, y)
        s.via1(x_to, y)

    # centre the equaliser under the islands
    y_eq_sa = y_cross_2 - PAD1 / 2 - M1_SPACE
    eq_stripes, eq_gates = s.mos(model_p, w_eq_sa, l_sp, x_dl - half, y_eq_sa - w_eq_sa)
    for x_s in eq_stripes:
        s.via1(x_s, y_eq_sa - w_eq_sa / 2)
    y_pre_sa = y_eq_sa - w_eq_sa - contact_drop
    for x_gate, y_from in ((left_gates[0], y_sa_p - w_sp), (right_gates[1], y_sa_p - w_sp),
                           (eq_gates[0], y_eq_sa - w_eq_sa)):
        s.box("GatPoly", x_gate - l_sp / 2, y_from, x_gate + l_sp / 2, y_pre_sa)
        s.poly_contact(x_gate, y_pre_sa)
    s.wire("Metal1", channel["PRE_N"], y_pre_sa, right_gates[1], y_pre_sa)
    s.via1(channel["PRE_N"], y_pre_sa)
    s.wire("Metal2", channel["PRE_N"], y_jog, channel["PRE_N"], y_pre_sa)

    # run the sense lines on Metal3
    y_sense = {"DL": y_pre_sa, "DLB": y_pre_sa - STEP3}
    for x_s, name in ((left[0], "DL"), (right[2], "DLB")):
        s.wire("Metal2", x_s, y_mid_p, x_s, y_sense[name])
        s.via2(x_s, y_sense[name])
    for x_data, name in ((x_dl, "DL"), (x_dlb, "DLB")):
        s.wire("Metal2", x_data, data_line[name], x_data, y_sense[name])
        s.via2(x_data, y_sense[name])

    # place the tail and the NMOS pair, common centroid
    model_n, w_pair, l_pair, ng_pair = size("senseamp", "XN1")
    _, w_tail, l_tail, ng_tail = size("senseamp", "XT")
    y_sa_n = snap(y_pre_sa - PAD1 - M1_SPACE - level - contact_drop)
    _, tail_stripes, _ = s.variant(model_n, w_tail, l_tail, ng_tail)
    tail_x = snap(SLICE_WIDTH / 2 - (tail_stripes[0] + tail_stripes[-1]) / 2)
    t_stripes, t_gates = s.mos(model_n, w_tail, l_tail, tail_x, y_sa_n - w_tail / ng_tail, ng_tail)
    finger = w_pair / ng_pair
    _, pair_stripes, _ = s.variant(model_n, finger, l_pair)
    pair_step = pair_stripes[1] - pair_stripes[0]
    island = 2 * pair_step + 2 * half
    x_island = [snap(min(tail_x - STEP2, left[0] - STEP2 + half) - island)]
    x_island.append(snap(SLICE_WIDTH - x_island[0] - island))
    islands_n = []
    for x in x_island:
        stripes_n, gates_n = s.chain(model_n, l_pair, [finger] * 2, x, y_sa_n, "top")
        islands_n.append((stripes_n, gates_n))
        s.dummy_poly(x, y_sa_n - finger, y_sa_n, l_pair, -1)
        s.dummy_poly(x + island, y_sa_n - finger, y_sa_n, l_pair, 1)
    y_bottom_n = y_sa_n - finger
    y_mid_n = y_sa_n - finger / 2
    y_a = y_sa_n + contact_drop
    y_b = y_a + level
    y_dummy_n = y_bottom_n - contact_drop
    for k, (st, gt) in enumerate(islands_n):
        if k == 1:
            st, gt = st[::-1], gt[::-1]
        # stripes DL, tail, DLB; gates XN1 (on DLB), XN2 (on DL)
        s.via1(st[0], y_mid_n)
        s.via1(st[2], y_mid_n)
        s.wire("Metal2", st[0], y_mid_n, st[0], y_sense["DL"])
        s.via2(st[0], y_sense["DL"])
        s.wire("Metal2", st[2], y_mid_n, st[2], y_sense["DLB"])
        s.via2(st[2], y_sense["DLB"])
        for x_gate, y, x_to in ((gt[1], y_a, st[0]), (gt[0], y_b, st[2])):
            s.box("GatPoly", x_gate - l_pair / 2, y_sa_n, x_gate + l_pair / 2, y)
            s.poly_contact(x_gate, y)
            s.wire("Metal1", x_gate, y, x_to, y)
            s.via1(x_to, y)
        s.stack(st[1], y_mid_n)
    s.stack(t_stripes[1], y_mid_n)
    s.wire("Metal3", islands_n[0][0][1], y_mid_n, islands_n[1][0][1], y_mid_n)

    # connect the tail gates to SAE
    y_sae = y_dummy_n
    s.box("GatPoly", t_gates[0] - l_tail / 2, y_sae - POLY_PAD / 2, t_gates[-1] + l_tail / 2,
          y_bottom_n - gate_ext)
    s.poly_contact(t_stripes[1], y_sae)
    s.via1(t_stripes[1], y_sae)

    # place the output inverters
    model_out_n = size("senseamp", "XSON")[0]
    x_out = snap(channel["D"] + STEP2 + PAD2)
    out_sites = [(x_out, "DL", "SOB"), (SLICE_WIDTH - x_out - 2 * half - step, "DLB", "SO")]
    out_drain = {}
    for k, (x, gate_net, out) in enumerate(out_sites):
        p_st, p_g = s.mos(model_p, w_out_p, l_sp, x, y_sa_p - w_out_p)
        n_st, n_g = s.mos(model_out_n, w_out_n, l_sp, x, y_sa_n - w_out_n)
        source, drain = (p_st[0], p_st[1]) if k == 0 else (p_st[1], p_st[0])
        s.box("GatPoly", p_g[0] - l_sp / 2, y_sa_n, p_g[0] + l_sp / 2, y_sa_p - w_out_p)
        s.box("Metal1", source - width("M1.a") / 2, y_sa_p, source + width("M1.a") / 2, y_vddp2)
        s.poly_contact(p_g[0], y_cross_1)
        s.wire("Metal1", p_g[0], y_cross_1, source, y_cross_1)
        s.via1(source, y_cross_1)
        s.wire("Metal2", source, y_cross_1, source, y_sense[gate_net])
        s.via2(source, y_sense[gate_net])
        s.via1(drain, y_sa_p - w_out_p / 2)
        s.via1(drain, y_sa_n - w_out_n / 2)
        out_drain[out] = (drain, source)
    sense_taps = {"DL": [out_drain["SOB"][1], left[0], x_dl, islands_n[0][0][0], islands_n[1][0][2]],
                  "DLB": [out_drain["SO"][1], right[2], x_dlb, islands_n[0][0][2], islands_n[1][0][0]]}
    reach = max(SLICE_WIDTH / 2 - min(sense_taps["DL"]), max(sense_taps["DLB"]) - SLICE_WIDTH / 2)
    for name in ("DL", "DLB"):
        s.wire("Metal3", SLICE_WIDTH / 2 - reach, y_sense[name], SLICE_WIDTH / 2 + reach, y_sense[name])

    # draw the bottom rail and the bottom ports
    y_vss = snap(y_dummy_n - PAD1 / 2 - M1_SPACE - RAIL / 2)
    s.rail(y_vss, "p")
    y_edge = y_vss - RAIL / 2
    for x_s in (t_stripes[0], t_stripes[2]):
        s.box("Metal1", x_s - width("M1.a") / 2, y_bottom_n, x_s + width("M1.a") / 2, y_vss)
    for out, (drain, source) in out_drain.items():
        n_source = source
        s.box("Metal1", n_source - width("M1.a") / 2, y_sa_n - w_out_n, n_source + width("M1.a") / 2, y_vss)
        line = s.box("Metal2", drain - WIRE2 / 2, y_edge, drain + WIRE2 / 2, y_sa_p - w_out_p / 2 + END2)
        s.label(out, "Metal2", db.DBox(line.left, y_edge, line.right, y_edge + WIRE2))
    s.wire("Metal2", t_stripes[1], y_sae, t_stripes[1], y_vss)
    s.via2(t_stripes[1], y_vss)
    sae = s.wire("Metal3", 0, y_vss, SLICE_WIDTH, y_vss, end=0)
    s.label("SAE", "Metal3", sae)
    d_in = s.box("Metal2", channel["D"] - WIRE2 / 2, y_edge, channel["D"] + WIRE2 / 2, y_level["D"] + END2)
    s.label("D", "Metal2", db.DBox(d_in.left, y_edge, d_in.right, y_edge + WIRE2))
    x_vss_low = tracks[3][1]
    s.wire("Metal2", x_vss_low, y_vss_driver, x_vss_low, y_vss)
    s.via1(x_vss_low, y_vss_driver)
    s.via1(x_vss_low, y_vss)
    s.label("VSS", "Metal1", db.DBox(0, y_vss - RAIL / 2, SLICE_WIDTH, y_vss + RAIL / 2))

    # cover the lower PMOS with well and implant
    y_well_top = y_driver_p + w_p_max + overlap("NW.c")
    y_well_bottom = y_eq_sa - w_eq_sa - overlap("NW.c")
    s.box("NWell", 0, y_well_top, SLICE_WIDTH, y_well_bottom)
    s.box("pSD", 0, y_driver_p - overlap("pSD.i"), SLICE_WIDTH, y_driver_p + w_p_max + overlap("pSD.i"))
    s.box("pSD", 0, y_sa_p + overlap("pSD.i"), SLICE_WIDTH, y_eq_sa - w_eq_sa - overlap("pSD.i"))

    # label the data lines
    for name in ("DL", "DLB"):
        x = data_down[name]
        s.label(name, "Metal3", db.DBox(x - WIRE3 / 2, data_line[name] - WIRE3 / 2,
                                        x + WIRE3 / 2, data_line[name] + WIRE3 / 2))
    return s, locals()


def main():
    s, _ = build()
    bottom = s.cell.dbbox().bottom
    s.cell.transform(db.DTrans(db.DVector(0, -snap(bottom))))
    s.write(OUTPUT)
    box = s.cell.dbbox()
    print(f"slice: {SLICE_WIDTH:.3f} um pitch x {box.height():.3f} um "
          f"(drawn box {box.width():.3f} um wide with the wells), written to {OUTPUT}")


if __name__ == "__main__":
    main()
