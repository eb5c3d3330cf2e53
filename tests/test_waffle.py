"""Tests of layout/waffle.py and layout/rules.py"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout.rules import RULES, UM, table
from layout.waffle import folded, geometry, read_waffles, spice_number, waffle

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "waffle_sample.sp"
WRITEDRV = ROOT / "spice" / "writedrv.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

U, P = 1e-6, 1e-12  # the hand arithmetic below is in um and um^2


def close(x, y, rel=1e-12):
    return math.isclose(x, y, rel_tol=rel)


# --- the table's waffle entries, worked from the kit rules ------------------
#
# hole  = sqrt(Act.e) = sqrt(0.15) = 0.3873, up to the 5 nm grid    = 0.39
#         (above Act.b = 0.21, the notch rule)
# source pad = max(Cnt.a + 2*M1.c1, V1.a + 2*V1.c1, sqrt(M1.d))
#            = max(0.26, 0.29, 0.30)                                 = 0.30
# line_offset = M1.g*sqrt(2)/2 = 0.1414, up to the grid              = 0.145
# drain pad  = max(Cnt.a + 2*M1.c1, 2*line_offset) = max(0.26, 0.29) = 0.29
# pitch = max(pad + line_offset + sqrt(2)*M1.i = 0.30 + 0.145 + 0.3111,
#             hole + Cnt.a + sqrt(2)*Cnt.c     = 0.39 + 0.16 + 0.0990,
#             hole + Act.a                     = 0.39 + 0.15)
#       = max(0.7561, 0.6490, 0.54), up to the grid                  = 0.76
# dg = pitch - hole = 0.37
# hw = vw = (dg + Cnt.a)/2 + Cnt.c = 0.265 + 0.07 = 0.335
def test_table_entries():
    p = RULES["waffle"]
    for key, value in [("hole", 0.39), ("pad_source", 0.30), ("pad_drain", 0.29),
                       ("line_offset", 0.145), ("dg", 0.37), ("hw", 0.335),
                       ("vw", 0.335)]:
        assert close(p[key], value * U, 1e-9), key
    assert p["gc"] == 0


# --- (a) hand-worked case: hg = vg = 3, the table's numbers -------------------
#
# L = 0.13, gc = 0, dg = 0.37, hw = vw = 0.335, hole = 0.39
# W = (vg-1)*hg*dg = 2*3*0.37 = 2.22
#   + (hg-1)*vg*dg = 2*3*0.37 = 2.22
#   + vg*2*vw      = 3*0.67   = 2.01
#   + hg*2*hw      = 3*0.67   = 2.01
#   = 8.46 um
#
# Drawn openings: notch n = (hole - L)/2 = 0.13, inner opening
# pitch - L = 0.76 - 0.13 = 0.63, edge openings hw + n = vw + n = 0.465.
# 4 x 4 openings, colour (i+j) mod 2; each colour holds 2 corners, 2 inner,
# 2 in the top/bottom rows, 2 in the left/right columns: a tie, so the drain
# is the colour of opening (1,0) and AD = AS.
# Before the notches: 2*0.63^2 + 2*0.63*0.465 + 2*0.465*0.63 + 2*0.465^2
#                   = 0.7938 + 0.5859 + 0.5859 + 0.43245 = 2.39805 um^2
# Each of the 9 holes notches two openings of each colour by n^2:
# AD = 2.39805 - 9*2*0.0169 = 2.39805 - 0.3042 = 2.09385 um^2
# field-oxide edge = (2 + 2)*0.63 + 2*(0.465 + 0.465) + 9*4*0.13
#                  = 2.52 + 1.86 + 4.68 = 9.06 um
# PD = 9.06 + W = 17.52 um  (the model takes W off again)
# Check: Activ 2.58 x 2.58 = 6.6564, less 9 holes of 0.1521 (1.3689) and
# the gates W*L = 1.0998, leaves 4.1877 = 2*AD.
def test_hand_worked_3x3():
    t = waffle(3, 3, 0.13 * U)
    assert close(t.w, 8.46 * U)
    assert close(t.ad, 2.09385 * P)
    assert close(t.as_, 2.09385 * P)
    assert close(t.pd, 17.52 * U)
    assert close(t.ps, 17.52 * U)
    assert close(t.pd_field, 9.06 * U)
    assert (t.n_drain, t.n_source) == (8, 8)
    assert waffle(3, 3) == t  # L defaults to Gat.a


# --- (a) the holed geometry: hg = vg = 2, the write driver's pull-down ---------
#
# Gate pieces, each a rectangle over Activ between a hole and a hole or the
# outline: 4 inner pieces of dg = 0.37 (one on each gate line), 8 end pieces
# of hw = vw = 0.335 (two on each gate line).
# W = 1*2*0.37 + 1*2*0.37 + 2*2*0.335 + 2*2*0.335 = 1.48 + 2.68 = 4.16 um
# Openings 3 x 3: colour 0 = 4 corners + the centre, colour 1 = the 4 edge
# middles.  Every opening next to a hole loses a notch n^2 = 0.0169 and
# gains 2n = 0.26 of field-oxide edge; 4 holes, 2 notches per colour each.
# colour 1: 4*0.63*0.465 - 8*0.0169 = 1.1718 - 0.1352 = 1.0366 um^2
# colour 0: 4*0.465^2 + 0.63^2 - 0.1352 = 0.8649 + 0.3969 - 0.1352
#         = 1.1266 um^2
# drain = colour 1, with no corner:
# PD = 4*0.63 + 8*0.26 + W = 2.52 + 2.08 + 4.16 = 8.76 um
# PS = 4*(0.465 + 0.465) + 8*0.26 + W = 3.72 + 2.08 + 4.16 = 9.96 um
def test_hand_worked_2x2_holes():
    t = waffle(2, 2, 0.13 * U)
    assert close(t.w, 4.16 * U)
    assert close(t.ad, 1.0366 * P) and close(t.as_, 1.1266 * P)
    assert close(t.pd, 8.76 * U) and close(t.ps, 9.96 * U)
    assert (t.n_drain, t.n_source) == (4, 5)
    g = geometry(2, 2, 0.13 * U)
    assert close(g.notch, 0.13 * U) and close(g.hole, 0.39 * U)
    assert close(g.opening, 0.63 * U) and close(g.hw_open, 0.465 * U)
    assert close(g.width, 1.82 * U) and close(g.height, 1.82 * U)


# --- (b) hg != vg, gc != 0, hw != vw -------------------------------------------
#
# With hw = vw the waffle is symmetric in hg and vg (the drawing turned by
# 90 degrees), so a swap shows only with hw != vw: take vw = 0.55 um.
# hg = 2, vg = 4, L = 0.13, gc = 0, dg = 0.37, hw = 0.335, vw = 0.55:
# W = (vg-1)*hg*dg = 3*2*0.37 = 2.22
#   + (hg-1)*vg*dg = 1*4*0.37 = 1.48
#   + vg*2*vw      = 4*1.10   = 4.40
#   + hg*2*hw      = 2*0.67   = 1.34
#   = 9.44 um
# hg, vg swapped: 1.48 + 2.22 + 2*1.10 + 4*0.67 = 8.58 um
# gc = 0.5 (the paper's term, not drawable here): 9.44 + 2*hg*vg*gc*L
#   = 9.44 + 16*0.065 = 10.48 um
# Openings: columns 0.465 0.63 0.63 0.63 0.465, rows 0.68 0.63 0.68
# (vw + n = 0.68); 8 holes take 8*2*0.0169 = 0.2704 from each colour.
#   colour 0: 4 corners, 2 top/bottom, 2 inner
#     A = 4*0.465*0.68 + 2*0.63*0.68 + 2*0.63^2 - 0.2704
#       = 1.2648 + 0.8568 + 0.7938 - 0.2704 = 2.6450
#   colour 1: 4 top/bottom, 2 left/right, 1 inner
#     A = 4*0.63*0.68 + 2*0.465*0.63 + 0.63^2 - 0.2704
#       = 1.7136 + 0.5859 + 0.3969 - 0.2704 = 2.4260
#   drain = colour 1: field edge (4 + 2)*0.63 + 8*4*0.13 = 3.78 + 4.16
#     = 7.94, PD = 7.94 + 9.44 = 17.38
#   source: 2*0.63 + 4*(0.465 + 0.68) + 4.16 = 1.26 + 4.58 + 4.16 = 10.00,
#     PS = 19.44
def test_catches_swap_and_lost_gc():
    r = table()
    r["waffle"]["vw"] = 0.55 * UM
    t = waffle(2, 4, 0.13 * U, r)
    assert close(t.w, 9.44 * U)
    assert close(t.ad, 2.426 * P) and close(t.as_, 2.645 * P)
    assert close(t.pd, 17.38 * U) and close(t.ps, 19.44 * U)
    assert (t.n_drain, t.n_source) == (7, 8)
    assert close(waffle(4, 2, 0.13 * U, r).w, 8.58 * U)
    r["waffle"]["gc"] = 0.5
    assert close(waffle(2, 4, 0.13 * U, r).w, 10.48 * U)


# --- (c) garbled input fails ----------------------------------------------------

@pytest.mark.parametrize("hg, vg", [(0, 3), (3, 0), (-1, 2), (2, -3), (0, 0)])
def test_no_gate_segments(hg, vg):
    with pytest.raises(ValueError):
        waffle(hg, vg)


@pytest.mark.parametrize("hg, vg", [(2.5, 2), (2, "3"), (None, 2), (True, 2)])
def test_not_integers(hg, vg):
    with pytest.raises(TypeError):
        waffle(hg, vg)


@pytest.mark.parametrize("gc", [-0.01, 1.01, 2.0, float("nan")])
def test_gc_outside_0_1(gc):
    r = table()
    r["waffle"]["gc"] = gc
    with pytest.raises(ValueError):
        waffle(3, 3, rules=r)


@pytest.mark.parametrize("L", [0.12 * U, 0.131 * U, -0.13 * U, 0.0])
def test_bad_gate_length(L):
    with pytest.raises(ValueError):
        waffle(3, 3, L)


@pytest.mark.parametrize("entry, value", [
    ("dg", 0.36 * UM),      # drain line within M1.i of a source pad
    ("dg", 0.372 * UM),     # off the grid
    ("hw", 0.33 * UM),      # edge contact without Cnt.c
    ("vw", 0.20 * UM),
    ("hole", 0.38 * UM),    # below Act.e
    ("pad_source", 0.29 * UM),  # below M1.d
])
def test_openings_below_the_rules(entry, value):
    r = table()
    r["waffle"][entry] = value
    with pytest.raises(ValueError):
        waffle(3, 3, rules=r)


@pytest.mark.parametrize("ng", [0, -2])
def test_folded_bad_ng(ng):
    with pytest.raises(ValueError):
        folded(10 * U, ng)


# --- geometry invariants --------------------------------------------------------

@pytest.mark.parametrize("hg, vg", [(1, 1), (1, 4), (2, 3), (4, 4), (5, 2), (6, 7)])
def test_openings_fill_the_activ(hg, vg):
    """Drain plus source is the Activ less the holes and the gate pieces;
    their field-oxide edges are the Activ outline less the gate ends plus
    the hole edges less the gate crossings."""
    r = table()
    r["waffle"]["vw"] = 0.45 * UM
    L = 0.15 * U
    p = r["waffle"]
    t = waffle(hg, vg, L, r)
    n = (p["hole"] - L) / 2
    x = 2 * (p["hw"] + n) + (vg - 1) * (p["dg"] + 2 * n) + vg * L
    y = 2 * (p["vw"] + n) + (hg - 1) * (p["dg"] + 2 * n) + hg * L
    assert close(t.ad + t.as_, x * y - hg * vg * p["hole"] ** 2 - t.w * L)
    assert close(t.pd_field + t.ps_field,
                 2 * (x + y) - 2 * (hg + vg) * L + 4 * hg * vg * (p["hole"] - L))
    assert t.n_drain + t.n_source == (hg + 1) * (vg + 1)
    assert t.ad <= t.as_
    # turned by 90 degrees: hg <-> vg together with hw <-> vw
    q = table()
    q["waffle"]["hw"], q["waffle"]["vw"] = p["vw"], p["hw"]
    u = waffle(vg, hg, L, q)
    assert close(u.w, t.w) and close(u.ad, t.ad) and close(u.pd, t.pd)


def test_gc_term_is_two_per_crossing():
    r = table()
    r["waffle"]["gc"] = 0.5
    for hg, vg in [(2, 3), (4, 5)]:
        extra = waffle(hg, vg, rules=r).w - waffle(hg, vg).w
        assert close(extra, 2 * hg * vg * 0.5 * 0.13 * U)


def test_hole_follows_odd_gate_length():
    """L = 0.135 um leaves (hole - L)/2 off the grid, so the hole grows by
    one grid step to 0.395 um; the gate pieces stay as they are."""
    g = geometry(2, 2, 0.135 * U)
    assert close(g.hole, 0.395 * U) and close(g.notch, 0.13 * U)
    assert close(waffle(2, 2, 0.135 * U).w, waffle(2, 2).w)


# --- folded: the kit's formulas ---------------------------------------------------
# W = 9.81 um (a width, not a waffle's), z1 = 0.34, z2 = 0.38:
#   ng = 6 (even): wf = 1.635, ad = wf*z2/2*ng = 1.635*0.19*6 = 1.8639 um^2,
#                  pd = (wf + z2)*ng = 2.015*6 = 12.09 um, field edge 6*0.38
#   ng = 3 (odd):  wf = 3.27, ad = wf*(z1 + z2) = 3.27*0.72 = 2.3544 um^2,
#                  pd = 2*(wf*2 + z1 + z2) = 2*7.26 = 14.52 um
#   ng = 1:        pd = 2*(w + z1), the stripe's whole outline
def test_folded_hand_worked():
    f = folded(9.81 * U, 6)
    assert close(f.ad, 1.8639 * P) and close(f.pd, 12.09 * U)
    assert close(f.pd_field, 2.28 * U)
    assert close(f.as_, 1.635 * U * (2 * 0.34 + 2 * 0.38) * U)
    g = folded(9.81 * U, 3)
    assert close(g.ad, 2.3544 * P) and close(g.pd, 14.52 * U)
    assert g.ad == g.as_ and g.pd == g.ps
    h = folded(2 * U, 1)
    assert close(h.pd, 2 * (2 + 0.34) * U) and close(h.ad, 2 * 0.34 * P)


# --- the rule table against the kit -------------------------------------------------

def test_kit_rule_sums():
    """The kit's folded defaults z1, z2 are contact-rule sums: a check on
    the reading of the rules."""
    w, s, o = RULES["width"], RULES["space"], RULES["overlap"]
    assert close(RULES["kit"]["z1"], o["Cnt.c"] + w["Cnt.a"] + s["Cnt.f"])
    assert close(RULES["kit"]["z2"], w["Cnt.a"] + 2 * s["Cnt.f"])
    assert close(RULES["kit"]["wmin"], w["Act.a"])


def test_rules_match_kit_drc_table():
    path = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert path.is_file(), f"kit rule table not found under {KIT}"
    kit = json.loads(path.read_text())["drc_rules"]
    # rules that the value table lacks (M2.c1) are read from the listing
    listing = (path.parent / "sg13g2_maximal.drc").read_text()
    for group in ("width", "space", "overlap"):
        for name, value in RULES[group].items():
            key = re.sub(r"^V[2-4]\.", "Vn.", re.sub(r"^M[2-5]\.", "Mn.", name))
            key = key.replace(".", "_")
            if key in kit:
                want = kit[key]
            else:
                m = re.search(rf'output\("{re.escape(name)}", "[^"]*= ([0-9.]+)"\)',
                              listing)
                assert m, f"{name} is in neither the value table nor the listing"
                want = float(m.group(1))
            # lengths are in m, areas (Act.e, M1.d, ...) in m^2
            assert (close(value / UM, want, 1e-9)
                    or close(value / (UM * UM), want, 1e-9)), name


def test_model_card_convention():
    """What the perimeter convention rests on: sg13_lv_nmos passes given
    as/ad/ps/pd through, its defaults z1, z2, wmin are the table's, and the
    PSP cards use SWJUNCAP = 3 (PD includes the gate edge) with WOT = -10 nm."""
    models = KIT / "libs.tech/ngspice/models"
    mod, parm = models / "sg13g2_moslv_mod.lib", models / "sg13g2_moslv_parm.lib"
    assert mod.is_file() and parm.is_file(), f"kit model cards not found under {KIT}"
    text = mod.read_text()
    m = re.search(r"^\.subckt sg13_lv_nmos .*?(?=^\.include)", text, re.M | re.S)
    assert m
    head = m.group(0)
    for key in ("z1", "z2", "wmin"):
        value = re.search(rf"\b{key}=(\S+)", head).group(1)
        assert close(spice_number(value), RULES["kit"][key], 1e-9), key
    body = text[m.end():re.compile(r"^\.ends", re.M).search(text, m.end()).start()]
    assert "as='as' ad='ad' pd='pd' ps='ps'" in body
    cards = parm.read_text().lower()
    nmos = cards[cards.index("sg13g2_lv_nmos_psp"):cards.index("sg13g2_lv_pmos_psp")]
    assert set(re.findall(r"swjuncap\s*=\s*(\S+)", nmos)) == {"3.0"}
    assert set(re.findall(r"\bwot\s*=\s*(\S+)", nmos)) == {"-1e-08"}


# --- command line -------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "waffle.py"),
                           *args], capture_output=True, text=True)


def test_command_line():
    r = run("3", "3", "0.13u")
    assert r.returncode == 0
    assert r.stdout == ("w=8.46u ad=2.09385p as=2.09385p pd=17.52u ps=17.52u\n")
    r = run("--compare", "3", "3")
    assert r.returncode == 0 and "folded ng=6" in r.stdout
    assert "ad=1.6074p" in r.stdout  # 8.46/6 * 0.38/2 * 6
    assert run("0", "3").returncode != 0
    assert run("3", "3", "0.1u").returncode != 0


def test_spice_number():
    assert close(spice_number("0.13u"), 1.3e-7)
    assert close(spice_number("1.0368p"), 1.0368e-12)
    assert close(spice_number("2meg"), 2e6)
    assert close(spice_number("1.3e-7"), 1.3e-7)
    assert close(spice_number("0.13um"), 1.3e-7)
    for bad in ("", "u", "{w}", "1..2", "x1"):
        with pytest.raises(ValueError):
            spice_number(bad)


# --- (d) the netlist's waffle numbers are the function's ----------------------------

def check_netlist(text, tol=0.005):
    """Every '* waffle hg=H vg=V' device of a netlist against waffle();
    AssertionError on a mismatch beyond tol or on no waffle device at all."""
    found = read_waffles(text)
    assert found, "no '* waffle hg=H vg=V' marker followed by a device line"
    bad = []
    for d in found:
        t = waffle(d.hg, d.vg, d.params["l"])
        want = {"w": t.w, "as": t.as_, "ad": t.ad, "ps": t.ps, "pd": t.pd}
        for key, value in want.items():
            got = d.params[key]
            if abs(got - value) > tol * abs(value):
                bad.append(f"line {d.line} {d.name} hg={d.hg} vg={d.vg}: "
                           f"{key}={got:.5g}, waffle() gives {value:.5g}")
    assert not bad, "\n".join(bad)
    return found


def test_sample_netlist():
    found = check_netlist(SAMPLE.read_text())
    assert [(d.name, d.hg, d.vg) for d in found] == [
        ("XMdl", 4, 4), ("XMdlb", 2, 4), ("XMx", 3, 3)]


GARBLE = {
    "ad off by 10%":        ("ad=3.3904p", "ad=3.7294p"),
    "hg/vg of the marker":  ("* waffle hg=3 vg=3", "* waffle hg=3 vg=4"),
    "w in the wrong unit":  ("w=14.24u", "w=14.24n"),
    "l changed":            ("w=7.72u l=0.13u", "w=7.72u l=0.15u"),
    "pd missing":           (" pd=27.6u", ""),
    "as is an expression":  ("as=1.9742p", "as={as_dlb}"),
    "marker, no device":    ("XMx dl dlb", "* XMx dl dlb"),
    "marker garbled":       ("* waffle hg=2 vg=4", "* waffle hg=2 vg="),
    "no marker at all":     ("* waffle hg=", "* hg="),
}


@pytest.mark.parametrize("what", GARBLE)
def test_garbled_sample_fails(what):
    old, new = GARBLE[what]
    text = SAMPLE.read_text()
    assert old in text
    with pytest.raises((AssertionError, ValueError)):
        check_netlist(text.replace(old, new))


def test_writedrv_waffles():
    """The waffle devices of spice/writedrv.sp carry waffle()'s numbers."""
    assert WRITEDRV.is_file(), f"{WRITEDRV.relative_to(ROOT)} is missing"
    check_netlist(WRITEDRV.read_text())


def test_lone_waffle_schematic():
    """The lone waffle's schematic under tests/cases carries waffle()'s numbers."""
    found = check_netlist((ROOT / "tests" / "cases" / "waffle_2x2.sp").read_text())
    assert [(d.hg, d.vg) for d in found] == [(2, 2)]
