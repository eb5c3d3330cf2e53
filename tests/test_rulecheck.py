"""Tests of layout/rulecheck.py"""

from pathlib import Path

import klayout.db as db
import pytest

from layout.rulecheck import check
from conftest import run_layout_script
from layout.rules import RULES

ROOT = Path(__file__).resolve().parent.parent


def um(value):
    return int(round(value * 1000))


def draw(shapes):
    """A layout with one cell; shapes are (layer name, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*RULES["layers"][name])).insert(
            db.Box(um(x0), um(y0), um(x1), um(y1)))
    return layout, top


def rules_hit(shapes):
    layout, top = draw(shapes)
    found = check(layout, top)
    for rule, text in found:
        print(rule, text)
    return sorted({rule for rule, _ in found})


def tie_and_nplus(distance):
    """A substrate tie at the origin and a small N+ Activ whose far edge is
    distance um away along x."""
    return [("Activ", 0, 0, 0.4, 0.4), ("pSD", -0.1, -0.1, 0.5, 0.5),
            ("Activ", 0.4 + distance - 0.4, 0, 0.4 + distance, 0.4)]


def test_lu_b_pass():
    assert rules_hit(tie_and_nplus(19.5)) == []


def test_lu_b_fail():
    assert rules_hit(tie_and_nplus(20.5)) == ["LU.b"]


def test_lu_b_diagonal_fail():
    """15 um along x and y is 21.2 um away: a square grown tie would pass it."""
    shapes = [("Activ", 0, 0, 0.4, 0.4), ("pSD", -0.1, -0.1, 0.5, 0.5),
              ("Activ", 15.4, 15.4, 15.8, 15.8)]
    assert rules_hit(shapes) == ["LU.b"]


def test_lu_b_inside_nwell_is_exempt():
    shapes = tie_and_nplus(30) + [("NWell", 29, -1, 31, 1.4)]
    assert rules_hit(shapes) == []


def test_lu_b_no_tie_fails():
    assert rules_hit([("Activ", 0, 0, 0.4, 0.4)]) == ["LU.b"]


def two_lines(layer, width, space, run, other=0.2):
    """A line of the given width and, space um beside it, a narrow line of
    other um; both run um long."""
    return [(layer, 0, 0, width, run),
            (layer, width + space, 0, width + space + other, run)]


@pytest.mark.parametrize("layer, rule, width, bad, good", [
    ("Metal1", "M1.e", 0.5, 0.20, 0.22),
    ("Metal2", "M2.e", 0.5, 0.22, 0.24),
    ("Metal5", "M5.e", 0.5, 0.22, 0.24),
])
def test_wide_space(layer, rule, width, bad, good):
    assert rules_hit(two_lines(layer, width, bad, 5)) == [rule]
    assert rules_hit(two_lines(layer, width, good, 5)) == []


def test_two_wide_lines():
    assert rules_hit(two_lines("Metal2", 0.5, 0.22, 5, other=0.5)) == ["M2.e"]
    assert rules_hit(two_lines("Metal2", 0.5, 0.24, 5, other=0.5)) == []


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.e"), ("Metal2", "M2.e")])
def test_short_run_or_narrow_line_passes(layer, rule):
    # a run under 1 um, and a line no wider than the limit, need only the
    # ordinary space
    assert rules_hit(two_lines(layer, 0.5, 0.21, 0.9)) == []
    limit = RULES["space"]["M1.e_w" if layer == "Metal1" else "M2.e_w"] / 1e-6
    assert rules_hit(two_lines(layer, limit, 0.21, 5)) == []


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
def test_very_wide_space(layer, rule):
    hit = rules_hit(two_lines(layer, 11, 0.5, 11))
    assert rule in hit
    assert rules_hit(two_lines(layer, 11, 0.6, 11)) == []
    # wide but a run under 10 um: the 0.24 um (or 0.22 um) rule only
    assert rule not in rules_hit(two_lines(layer, 11, 0.5, 9))


def test_topmetal2():
    assert rules_hit(two_lines("TopMetal2", 6, 4.0, 60, other=2)) == ["TM2.bR"]
    assert rules_hit(two_lines("TopMetal2", 6, 5.0, 60, other=2)) == []
    assert rules_hit(two_lines("TopMetal2", 6, 4.0, 40, other=2)) == []
    assert rules_hit(two_lines("TopMetal2", 4.5, 4.0, 60, other=2)) == []


def test_lone_wide_shapes_pass():
    """A wide line alone, an L of wide lines and a wide line with a narrow
    branch have nothing beside them."""
    assert rules_hit([("Metal1", 0, 0, 2, 20)]) == []
    assert rules_hit([("Metal2", 0, 0, 2, 20), ("Metal2", 0, 0, 20, 2)]) == []
    assert rules_hit([("Metal1", 0, 0, 2, 20), ("Metal1", 2, 5, 6, 5.2)]) == []


def run(*args):
    return run_layout_script("rulecheck.py", *args)


def test_command_line(tmp_path):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    draw(two_lines("Metal1", 0.5, 0.22, 5) + [("Activ", 0, 0, 0.4, 0.4),
                                              ("pSD", -0.1, -0.1, 0.5, 0.5)])[0].write(str(good))
    draw(two_lines("Metal1", 0.5, 0.20, 5))[0].write(str(bad))
    assert run(str(good)).returncode == 0
    r = run(str(bad))
    assert r.returncode == 1 and "M1.e" in r.stdout
    assert run(str(tmp_path / "none.gds")).returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert run(str(garbled)).returncode == 2
