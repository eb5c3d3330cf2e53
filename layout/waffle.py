"""Waffle transistor geometry."""

import argparse
import math
import operator
import re
import sys
from pathlib import Path
from typing import NamedTuple

if __package__ in (None, ""):  # run as python3 layout/waffle.py
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.rules import RULES, UM  # noqa: E402


class Geometry(NamedTuple):
    """Drawn sizes of one waffle (metres).  Columns of openings are
    hw_open, then vg-1 of opening, then hw_open wide; rows likewise with
    vw_open.  Gate k starts at k*pitch after the first edge opening."""
    hg: int
    vg: int
    L: float
    hole: float         # side of the square Activ hole at a crossing
    notch: float        # (hole - L)/2, the notch cut into each opening corner
    pitch: float        # gate pitch, dg + hole
    opening: float      # inner opening between two parallel gates
    hw_open: float      # left and right columns of openings
    vw_open: float      # bottom and top rows of openings
    clearance: float    # contact to gate edge
    width: float        # Activ outline
    height: float
    dg: float           # gate pieces over Activ
    hw: float
    vw: float
    gc: float


class Waffle(NamedTuple):
    """SI units: metres, square metres."""
    w: float
    ad: float
    as_: float
    pd: float
    ps: float
    n_drain: int
    n_source: int
    drain_colour: int   # (i + j) mod 2 of the drain openings

    @property
    def pd_field(self):
        """Drain perimeter on field oxide (what the model keeps of pd)."""
        return self.pd - self.w

    @property
    def ps_field(self):
        return self.ps - self.w


class Folded(NamedTuple):
    """The kit's sg13_lv_nmos junction geometry for w, ng (SI units)."""
    w: float
    ng: int
    ad: float
    as_: float
    pd: float
    ps: float
    wf: float       # finger width, max(w/ng, wmin)

    @property
    def pd_field(self):
        """Drain perimeter on field oxide: pd less its gate edges, which
        are ng*wf for either parity (every finger has one drain side)."""
        return self.pd - self.ng * self.wf


def _at_least(x, minimum):
    return x >= minimum or math.isclose(x, minimum)


def _on_grid(x, grid):
    q = x / grid
    return math.isclose(q, round(q), abs_tol=1e-6)


def _count(hg, vg):
    """Openings of each checkerboard colour by kind: n[colour][kind]."""
    n = [dict(inner=0, h=0, v=0, corner=0) for _ in range(2)]
    for i in range(vg + 1):
        for j in range(hg + 1):
            edge_x, edge_y = i in (0, vg), j in (0, hg)
            kind = ("corner" if edge_x and edge_y else
                    "v" if edge_x else "h" if edge_y else "inner")
            n[(i + j) % 2][kind] += 1
    return n


def geometry(hg, vg, L=None, rules=RULES):
    """Drawn sizes of a waffle with hg horizontal and vg vertical gates of
    length L (default Gat.a); ValueError where a rule would be broken.

    The gate lines cut one Activ rectangle into a (vg+1) x (hg+1) grid of
    openings, contacted as source and drain like a checkerboard.  The kit
    forbids a non-rectangular gate over Activ (Gat.f), so every crossing
    sits over field oxide in a square Activ hole (Act.e).  The holes notch
    the corners of the four openings around each crossing, and each gate
    line falls apart into rectangular pieces:

        +-------+---+-------+---+-------+
        |  S    |   |  D    |   |  S    |    vw: end piece of a vertical
        +----+ +-+ +-+ +---+ +-+ +------+        gate, hole to outline
        |  D | |  #  | | S | |  #  | D  |    dg: inner piece, hole to hole
        +----+ +-+ +-+ +---+ +-+ +------+    hw: end piece of a horizontal
        |  S    |   |  D    |   |  S    |        gate, hole to outline
        +-------+---+-------+---+-------+    #: crossing in its Activ hole
    """
    for name, value in (("hg", hg), ("vg", vg)):
        if isinstance(value, bool):
            raise TypeError(f"{name} must be an integer, not {value!r}")
        operator.index(value)  # TypeError for 2.5, "3", None
        if value < 1:
            raise ValueError(f"{name} = {value}: a waffle needs at least "
                             "one gate segment each way")
    w, s, o, p = (rules["width"], rules["space"], rules["overlap"],
                  rules["waffle"])
    grid = rules["grid"]
    if L is None:
        L = w["Gat.a"]
    if not (isinstance(L, (int, float)) and math.isfinite(L)):
        raise TypeError(f"L = {L!r} is not a length")
    if not _at_least(L, w["Gat.a"]):
        raise ValueError(f"L = {L:g} m is below Gat.a = {w['Gat.a']:g} m")
    if not _on_grid(L, grid):
        raise ValueError(f"L = {L:g} m is off the {grid:g} m grid")
    if not 0 <= p["gc"] <= 1:
        raise ValueError(f"gc = {p['gc']!r} lies outside 0 <= gc <= 1")
    for name in ("dg", "hw", "vw", "hole"):
        if not _on_grid(p[name], grid):
            raise ValueError(f"{name} = {p[name]:g} m is off the grid")

    # centre the hole on the crossing: grow it by one grid step if needed
    hole = p["hole"]
    if not _on_grid((hole - L) / 2, grid):
        hole += grid
    notch = (hole - L) / 2
    pitch = p["dg"] + hole
    opening = pitch - L
    clearance = (opening - w["Cnt.a"]) / 2

    # the hole
    if not _at_least(hole * hole, s["Act.e"]):
        raise ValueError(f"hole {hole:g} m is below Act.e")
    if not _at_least(hole, s["Act.b"]):
        raise ValueError(f"hole {hole:g} m is below Act.b")
    if not _at_least(notch, s["Gat.d"]):
        raise ValueError(f"L = {L:g} m leaves the hole edge closer than "
                         "Gat.d to the gate")

    # gate pieces, and Activ between holes
    for name in ("dg", "hw", "vw"):
        if not _at_least(p[name], w["Act.a"]):
            raise ValueError(f"{name} = {p[name]:g} m is below Act.a")

    # contacts: Cnt.f to the gate, Cnt.c to the notch corner (diagonally)
    if not _on_grid(clearance, grid):
        raise ValueError("the contact does not centre on the grid")
    if not _at_least(clearance, s["Cnt.f"]):
        raise ValueError(f"dg = {p['dg']:g} m leaves no Cnt.f to the gate")
    if not _at_least(math.sqrt(2) * (clearance - notch), o["Cnt.c"]):
        raise ValueError(f"dg = {p['dg']:g} m: the contact clips the notch "
                         "(Cnt.c)")
    edge = (p["dg"] + w["Cnt.a"]) / 2 + o["Cnt.c"]
    for name in ("hw", "vw"):
        if not _at_least(p[name], edge):
            raise ValueError(f"{name} = {p[name]:g} m holds no contact "
                             "(Cnt.f, Cnt.a, Cnt.c)")

    # Metal1: a 45-degree drain line passes between two source pads
    line = p["line_offset"]
    if not _at_least(math.sqrt(2) * line, max(w["M1.a"], w["M1.g"])):
        raise ValueError("the drain line is below M1.a or M1.g")
    if not _at_least((pitch - line - p["pad_source"]) / math.sqrt(2),
                     s["M1.i"]):
        raise ValueError(f"dg = {p['dg']:g} m: the drain line comes closer "
                         "than M1.i to a source pad")
    if not _at_least(p["pad_source"] ** 2, w["M1.d"]):
        raise ValueError("the source pad is below M1.d")
    if not _at_least(pitch - (p["pad_source"] + p["pad_drain"]) / 2,
                     s["M1.b"]):
        raise ValueError("Metal1 pads of neighbouring openings violate M1.b")

    hw_open, vw_open = p["hw"] + notch, p["vw"] + notch
    return Geometry(
        hg=hg, vg=vg, L=L, hole=hole, notch=notch, pitch=pitch,
        opening=opening, hw_open=hw_open, vw_open=vw_open,
        clearance=clearance,
        width=2 * hw_open + (vg - 1) * opening + vg * L,
        height=2 * vw_open + (hg - 1) * opening + hg * L,
        dg=p["dg"], hw=p["hw"], vw=p["vw"], gc=p["gc"])


def waffle(hg, vg, L=None, rules=RULES):
    """W, AD, AS, PD, PS (m, m^2) and the counts of drain and source
    openings of a waffle transistor with hg horizontal and vg vertical gate
    segments of length L (default: Gat.a).

    W is the equation of section 6, "Waffle shaped transistor", of
    "Procedural analog layout generators for the Cadence Opus framework",
    with the crossings counted as nothing (gc = 0) and dg, hw, vw the
    lengths of the drawn pieces:

        W = (vg-1)*hg*(dg+gc*L) + (hg-1)*vg*(dg+gc*L)
          + vg*(2*vw+gc*L) + hg*(2*hw+gc*L)

    which is exactly the sum of the rectangles that an extractor finds.

    Every gate piece needs source on one side and drain on the other, hence
    the full checkerboard.  The drain is the colour with the smaller
    junction area (then the smaller perimeter; on a tie the colour of
    opening (1, 0)).  Every hole notches two openings of each colour, so
    each colour loses 2*n^2 of area and gains 4*n of field-oxide edge per
    crossing, where n = (hole - L)/2 is the notch.

    PD and PS include the gate edge, as the kit's own folded formulas do.
    sg13_lv_nmos hands as/ad/ps/pd to PSP 103 unchanged (nf = ng), and the
    kit's cards set SWJUNCAP = 3, so JUNCAP2 takes W/NF - 2*WOT as the gate
    edge and PD/NF - WE as the field-oxide edge (WOT = -10 nm in the kit).
    Netlist a waffle with ng = 1."""
    g = geometry(hg, vg, L, rules)
    L, gc, dg, hw, vw = g.L, g.gc, g.dg, g.hw, g.vw

    W = ((vg - 1) * hg * (dg + gc * L)
         + (hg - 1) * vg * (dg + gc * L)
         + vg * (2 * vw + gc * L)
         + hg * (2 * hw + gc * L))

    d, n = g.opening, g.notch
    crossings = hg * vg

    def area(k):
        return (k["inner"] * d * d + k["h"] * d * g.vw_open
                + k["v"] * g.hw_open * d + k["corner"] * g.hw_open * g.vw_open
                - crossings * 2 * n * n)

    def field_edge(k):
        return ((k["h"] + k["v"]) * d + k["corner"] * (g.hw_open + g.vw_open)
                + crossings * 4 * n)

    count = _count(hg, vg)
    odd, even = count[1], count[0]
    if (area(even), field_edge(even)) < (area(odd), field_edge(odd)):
        drain, source, colour = even, odd, 0
    else:
        drain, source, colour = odd, even, 1

    return Waffle(
        w=W,
        ad=area(drain),
        as_=area(source),
        pd=field_edge(drain) + W,
        ps=field_edge(source) + W,
        n_drain=sum(drain.values()),
        n_source=sum(source.values()),
        drain_colour=colour,
    )


def folded(W, ng, rules=RULES):
    """Junction geometry the kit gives an sg13_lv_nmos of width W and ng
    fingers when as is not given: the formulas of subcircuit sg13_lv_nmos
    in the kit's model card, with its defaults z1, z2, wmin (rules["kit"]).
    Odd ng: source and drain alike; even ng: the drain takes the inner
    stripes, the source the two outer ones."""
    if isinstance(ng, bool):
        raise TypeError("ng must be an integer")
    ng = operator.index(ng)
    if ng < 1:
        raise ValueError(f"ng = {ng}: at least one finger")
    if not (isinstance(W, (int, float)) and W > 0):
        raise ValueError(f"W = {W!r} is not a width")
    z1, z2, wmin = rules["kit"]["z1"], rules["kit"]["z2"], rules["kit"]["wmin"]
    wf = max(W / ng, wmin)
    if ng % 2:
        as_ = ad = wf * (z1 + ((ng - 1) / 2) * z2)
        ps = pd = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
    else:
        as_ = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
        ad = wf * z2 / 2 * ng
        ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1
                  + max(ng - 2, 0) / 2 * z2)
        pd = (wf + z2) * ng
    return Folded(w=W, ng=ng, ad=ad, as_=as_, pd=pd, ps=ps, wf=wf)


# --- SPICE numbers and netlists -------------------------------------------

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
                     r"(meg|mil|[tgkmunpf])?[a-z]*", re.I)


def spice_number(text):
    """'0.13u' -> 1.3e-7, as ngspice reads a number (suffix, then unit
    letters ignored).  ValueError for anything else."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1)


def spice_length(x):
    return f"{x / UM:.6g}u"


def spice_area(x):
    return f"{x / (UM * UM):.6g}p"


class WaffleLine(NamedTuple):
    line: int       # line number of the marker comment
    hg: int
    vg: int
    name: str       # instance name
    params: dict    # w, l, as, ad, ps, pd in SI units


_MARKER = re.compile(r"\*\s*waffle\s+hg\s*=", re.I)
_MARKER_FULL = re.compile(r"\*\s*waffle\s+hg\s*=\s*(\d+)\s+vg\s*=\s*(\d+)\b",
                          re.I)
_GEOMETRY = ("w", "l", "as", "ad", "ps", "pd")


def read_waffles(text):
    """Every waffle device of a netlist: a comment line '* waffle hg=H vg=V'
    followed by the device line (with its '+' continuations), which carries
    w= l= as= ad= ps= pd= as numbers.  ValueError on a marker without a
    device line, a missing or non-numeric parameter."""
    logical = []  # [line number, text, is_comment]
    for number, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s:
            continue
        if s.startswith("*"):
            logical.append([number, s, True])
        elif s.startswith("+"):
            for entry in reversed(logical):
                if not entry[2]:
                    entry[1] += " " + s[1:]
                    break
            else:
                raise ValueError(f"line {number}: continuation of nothing")
        else:
            logical.append([number, s, False])

    found = []
    for k, (number, s, is_comment) in enumerate(logical):
        if not (is_comment and _MARKER.match(s)):
            continue
        m = _MARKER_FULL.match(s)
        if not m:
            raise ValueError(f"line {number}: garbled waffle marker {s!r}")
        nxt = logical[k + 1] if k + 1 < len(logical) else None
        if nxt is None or nxt[2]:
            raise ValueError(f"line {number}: waffle marker not followed "
                             "by a device line")
        device = re.split(r"\s[$;]", " " + nxt[1])[0]  # inline comment
        device = re.sub(r"\s*=\s*", "=", device).split()
        params = {}
        for token in device[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = value
        missing = [key for key in _GEOMETRY if key not in params]
        if missing:
            raise ValueError(f"line {nxt[0]}: {device[0]} lacks "
                             + ", ".join(f"{key}=" for key in missing))
        try:
            values = {key: spice_number(params[key]) for key in _GEOMETRY}
        except ValueError as err:
            raise ValueError(f"line {nxt[0]}: {device[0]}: {err}") from None
        found.append(WaffleLine(number, int(m.group(1)), int(m.group(2)),
                                device[0], values))
    return found


# --- command line -----------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Waffle transistor geometry in ngspice units.")
    ap.add_argument("--compare", action="store_true",
                    help="waffle against an equal-W folded sg13_lv_nmos")
    ap.add_argument("--ng", type=int,
                    help="fingers of the folded device (default hg+vg, "
                         "the waffle's number of gate lines)")
    ap.add_argument("hg", type=int)
    ap.add_argument("vg", type=int)
    ap.add_argument("L", nargs="?", type=spice_number,
                    help="gate length, e.g. 0.13u (default Gat.a)")
    a = ap.parse_args(argv)
    try:
        t = waffle(a.hg, a.vg, a.L)
        L = RULES["width"]["Gat.a"] if a.L is None else a.L
        if not a.compare:
            print(f"w={spice_length(t.w)} ad={spice_area(t.ad)} "
                  f"as={spice_area(t.as_)} pd={spice_length(t.pd)} "
                  f"ps={spice_length(t.ps)}")
            return 0
        f = folded(t.w, a.ng if a.ng else a.hg + a.vg)
    except (TypeError, ValueError) as err:
        ap.error(str(err))
    print(f"hg={a.hg} vg={a.vg} l={spice_length(L)} "
          f"gc={RULES['waffle']['gc']:g}: w={spice_length(t.w)}")
    print(f"{'':14s} {'drain area':>12s} {'drain perim.':>13s} "
          f"{'on field ox.':>13s}")
    print(f"{'waffle':14s} {'ad=' + spice_area(t.ad):>12s} "
          f"{'pd=' + spice_length(t.pd):>13s} {spice_length(t.pd_field):>13s}"
          f"   {t.n_drain} drain, {t.n_source} source openings")
    print(f"{f'folded ng={f.ng}':14s} {'ad=' + spice_area(f.ad):>12s} "
          f"{'pd=' + spice_length(f.pd):>13s} {spice_length(f.pd_field):>13s}")
    print(f"{'waffle/folded':14s} {t.ad / f.ad:12.3f} {t.pd / f.pd:13.3f} "
          f"{t.pd_field / f.pd_field:13.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
