"""Tests of layout/waffle.py and layout/rules.py.

(a) a hand-worked case, (b) a case that catches swapped hg/vg or a lost gc
term, (c) garbled input, (d) the waffle numbers of spice/writedrv.sp are the
function's; plus checks of the rule table against the kit.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout.rules import RULES, UM, table
from layout.waffle import folded, read_waffles, spice_number, waffle

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "writedrv_sample.sp"
WRITEDRV = ROOT / "spice" / "writedrv.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

U, P = 1e-6, 1e-12  # the hand arithmetic below is in um and um^2


def close(x, y, rel=1e-12):
    return math.isclose(x, y, rel_tol=rel)


# --- (a) hand-worked case: hg = vg = 3, the table's numbers -------------------
#
# Table: L = Gat.a = 0.13, gc = 0.5,
#        dg = Cnt.a + 2*Cnt.f = 0.16 + 2*0.11 = 0.38,
#        hw = vw = Cnt.f + Cnt.a + Cnt.c = 0.11 + 0.16 + 0.07 = 0.34 (> Act.c 0.23)
# gc*L = 0.065, dg + gc*L = 0.445, 2*hw + gc*L = 2*vw + gc*L = 0.745
#
# W = (vg-1)*hg*(dg+gc*L) = 2*3*0.445 = 2.670
#   + (hg-1)*vg*(dg+gc*L) = 2*3*0.445 = 2.670
#   + vg*(2*vw+gc*L)      = 3*0.745   = 2.235
#   + hg*(2*hw+gc*L)      = 3*0.745   = 2.235
#   = 9.810 um
#
# Openings: 4 x 4, colour (i+j) mod 2.  Each colour holds 2 corners,
# 2 inner, 2 in the top/bottom rows, 2 in the left/right columns: a tie, so
# the drain is the colour of opening (1,0) and AD = AS.
# AD = 2*dg*dg + 2*dg*vw + 2*hw*dg + 2*hw*vw
#    = 2*0.1444 + 2*0.1292 + 2*0.1292 + 2*0.1156
#    = 0.2888 + 0.2584 + 0.2584 + 0.2312 = 1.0368 um^2
# (both colours: 2.0736 = (2*0.34 + 2*0.38)^2 = 1.44^2, the openings' total)
# field-oxide edge = (2 + 2)*dg + 2*(hw + vw) = 1.52 + 1.36 = 2.88 um
# PD = field edge + W = 2.88 + 9.81 = 12.69 um  (the model takes W off again)
# counts: 8 drain, 8 source openings
def test_hand_worked_3x3():
    t = waffle(3, 3, 0.13 * U)
    assert close(t.w, 9.81 * U)
    assert close(t.ad, 1.0368 * P)
    assert close(t.as_, 1.0368 * P)
    assert close(t.pd, 12.69 * U)
    assert close(t.ps, 12.69 * U)
    assert close(t.pd_field, 2.88 * U)
    assert (t.n_drain, t.n_source) == (8, 8)
    assert waffle(3, 3) == t  # L defaults to Gat.a


# hg = vg = 2: W = 1*2*0.445 + 1*2*0.445 + 2*0.745 + 2*0.745 = 4.76 um.
# Openings 3 x 3: colour 0 = 4 corners + the centre, colour 1 = the 4 edge
# middles.  AD(colour 1) = 4*dg*vw = 4*0.38*0.34 = 0.5168 um^2, smaller than
# 4*hw*vw + dg*dg = 0.4624 + 0.1444 = 0.6068 um^2, so it is the drain;
# PD = 4*dg + W = 1.52 + 4.76 = 6.28 um, PS = 4*(hw+vw) + W = 2.72 + 4.76.
def test_hand_worked_2x2_drain_has_no_corner():
    t = waffle(2, 2, 0.13 * U)
    assert close(t.w, 4.76 * U)
    assert close(t.ad, 0.5168 * P) and close(t.as_, 0.6068 * P)
    assert close(t.pd, 6.28 * U) and close(t.ps, 7.48 * U)
    assert (t.n_drain, t.n_source) == (4, 5)


# --- (b) hg != vg, gc != 0, hw != vw -------------------------------------------
#
# With hw = vw the waffle is symmetric in hg and vg (the drawing turned by
# 90 degrees), so a swap shows only with hw != vw: take vw = 0.50 um.
# hg = 2, vg = 4, L = 0.13, gc = 0.5, dg = 0.38, hw = 0.34, vw = 0.50:
# W = (vg-1)*hg*(dg+gc*L) = 3*2*0.445   = 2.67
#   + (hg-1)*vg*(dg+gc*L) = 1*4*0.445   = 1.78
#   + vg*(2*vw+gc*L)      = 4*1.065     = 4.26
#   + hg*(2*hw+gc*L)      = 2*0.745     = 1.49
#   = 10.20 um
# hg, vg swapped: 1.78 + 2.67 + 2*1.065 + 4*0.745 = 9.56 um
# gc dropped:     2.28 + 1.52 + 4*1.00 + 2*0.68   = 9.16 um
#                 (= 10.20 - 2*hg*vg*gc*L = 10.20 - 16*0.065)
# Openings, columns hw dg dg dg hw, rows vw dg vw:
#   colour 0: 4 corners, 2 top/bottom, 2 inner
#     A = 4*0.34*0.50 + 2*0.38*0.50 + 2*0.38^2 = 0.68 + 0.38 + 0.2888 = 1.3488
#   colour 1: 4 top/bottom, 2 left/right, 1 inner
#     A = 4*0.38*0.50 + 2*0.34*0.38 + 0.38^2 = 0.76 + 0.2584 + 0.1444 = 1.1628
#   drain = colour 1: field edge (4 + 2)*0.38 = 2.28, PD = 2.28 + 10.20 = 12.48
#   source: field edge 2*0.38 + 4*(0.34 + 0.50) = 4.12, PS = 14.32
def test_catches_swap_and_lost_gc():
    r = table()
    r["waffle"]["vw"] = 0.50 * UM
    t = waffle(2, 4, 0.13 * U, r)
    assert close(t.w, 10.20 * U)
    assert close(t.ad, 1.1628 * P) and close(t.as_, 1.3488 * P)
    assert close(t.pd, 12.48 * U) and close(t.ps, 14.32 * U)
    assert (t.n_drain, t.n_source) == (7, 8)
    assert close(waffle(4, 2, 0.13 * U, r).w, 9.56 * U)
    r0 = table()
    r0["waffle"]["vw"] = 0.50 * UM
    r0["waffle"]["gc"] = 0.0
    assert close(waffle(2, 4, 0.13 * U, r0).w, 9.16 * U)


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


@pytest.mark.parametrize("entry, value", [("dg", 0.37 * UM), ("hw", 0.33 * UM),
                                          ("vw", 0.20 * UM)])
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
    """Drain plus source is every opening: the Activ less the gates; their
    field-oxide edges are the Activ outline less the gate ends."""
    r = table()
    r["waffle"]["vw"] = 0.45 * UM
    L = 0.15 * U
    p = r["waffle"]
    t = waffle(hg, vg, L, r)
    x = 2 * p["hw"] + (vg - 1) * p["dg"]  # Activ width less the vg gates
    y = 2 * p["vw"] + (hg - 1) * p["dg"]
    assert close(t.ad + t.as_, x * y)
    assert close(t.pd_field + t.ps_field, 2 * (x + y))
    assert t.n_drain + t.n_source == (hg + 1) * (vg + 1)
    assert t.ad <= t.as_
    # turned by 90 degrees: hg <-> vg together with hw <-> vw
    q = table()
    q["waffle"]["hw"], q["waffle"]["vw"] = p["vw"], p["hw"]
    u = waffle(vg, hg, L, q)
    assert close(u.w, t.w) and close(u.ad, t.ad) and close(u.pd, t.pd)


def test_gc_term_is_two_per_crossing():
    r = table()
    r["waffle"]["gc"] = 0.0
    for hg, vg in [(2, 3), (4, 5)]:
        extra = waffle(hg, vg).w - waffle(hg, vg, rules=r).w
        assert close(extra, 2 * hg * vg * RULES["waffle"]["gc"] * 0.13 * U)


# --- folded: the kit's formulas ---------------------------------------------------
# W = 9.81 um, z1 = 0.34, z2 = 0.38:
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
    """The kit's folded defaults z1, z2 are the sums the waffle uses for
    hw and dg: a check on the reading of the rules."""
    assert close(RULES["waffle"]["hw"], RULES["kit"]["z1"])
    assert close(RULES["waffle"]["vw"], RULES["kit"]["z1"])
    assert close(RULES["waffle"]["dg"], RULES["kit"]["z2"])
    assert close(RULES["kit"]["wmin"], RULES["width"]["Act.a"])


def test_rules_match_kit_drc_table():
    path = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not path.is_file():
        pytest.skip(f"kit rule table not found under {KIT}")
    kit = json.loads(path.read_text())["drc_rules"]
    for group in ("width", "space", "overlap"):
        for name, value in RULES[group].items():
            assert close(value / UM, kit[name.replace(".", "_")], 1e-9), name


def test_model_card_convention():
    """What the perimeter convention rests on: sg13_lv_nmos passes given
    as/ad/ps/pd through, its defaults z1, z2, wmin are the table's, and the
    PSP cards use SWJUNCAP = 3 (PD includes the gate edge) with WOT = -10 nm."""
    models = KIT / "libs.tech/ngspice/models"
    mod, parm = models / "sg13g2_moslv_mod.lib", models / "sg13g2_moslv_parm.lib"
    if not (mod.is_file() and parm.is_file()):
        pytest.skip(f"kit model cards not found under {KIT}")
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
    assert r.stdout == ("w=9.81u ad=1.0368p as=1.0368p pd=12.69u ps=12.69u\n")
    r = run("--compare", "3", "3")
    assert r.returncode == 0 and "folded ng=6" in r.stdout
    assert "ad=1.8639p" in r.stdout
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
    "ad off by 10%":        ("ad=1.6112p", "ad=1.7723p"),
    "hg/vg of the marker":  ("* waffle hg=3 vg=3", "* waffle hg=3 vg=4"),
    "w in the wrong unit":  ("w=16.64u", "w=16.64n"),
    "l changed":            ("w=8.92u l=0.13u", "w=8.92u l=0.15u"),
    "pd missing":           (" pd=19.68u", ""),
    "as is an expression":  ("as=1.0096p", "as={as_dlb}"),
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
