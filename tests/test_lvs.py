"""Tests of layout/waffle_cell.py and layout/lvs.py"""

from pathlib import Path

import klayout.db as db
import pytest

from conftest import run_layout_script
from layout.rules import RULES, UM
from layout.lvs import LvsError, extract
from layout.waffle import waffle
from layout.waffle_cell import lone_waffle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """A lone 2 x 2 waffle, as tests/cases/waffle.toml draws it."""
    path = tmp_path_factory.mktemp("waffle") / "waffle_2x2.gds"
    layout, top, terminals = lone_waffle(2, 2)
    layout.write(str(path))
    print(f"wrote {path}")
    return path


@pytest.mark.parametrize("hg, vg", [(1, 1), (2, 2), (3, 3), (2, 4), (5, 1)])
def test_drawn_pieces_are_the_function(hg, vg):
    """Every gate piece over Activ is a rectangle; their number is
    2*hg*vg - hg - vg + 2*(hg + vg) and their lengths sum to waffle().w."""
    layout, top, terminals = lone_waffle(hg, vg)
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*RULES["layers"][name])))
    activ = region("Activ") & db.Region(terminals["activ"])
    gates = region("GatPoly") & activ
    pieces = list(gates.each())
    assert all(p.is_box() for p in pieces)
    assert len(pieces) == (vg - 1) * hg + (hg - 1) * vg + 2 * (hg + vg)
    L = RULES["width"]["Gat.a"] / UM / layout.dbu
    total = sum(max(p.bbox().width(), p.bbox().height()) for p in pieces)
    assert all(min(p.bbox().width(), p.bbox().height()) == round(L) for p in pieces)
    assert total * layout.dbu == pytest.approx(waffle(hg, vg).w / UM, rel=1e-9)
    holes = activ.holes()
    assert holes.count() == hg * vg
    assert all(h.area() * layout.dbu ** 2 >= RULES["space"]["Act.e"] / UM / UM
               for h in holes.each())
    print(f"{hg} x {vg}: {len(pieces)} pieces, W = {total * layout.dbu:.4g} um")


def test_own_extraction_of_lone_waffle(gds):
    """The project's extraction gives one sg13_lv_nmos with the function's
    W, AD, AS, PD and PS, its drain on D."""
    lvs, waffles = extract(gds)
    t = waffle(2, 2)
    found = [d for c in lvs.netlist().each_circuit() for d in c.each_device()]
    assert len(found) == 1
    device = found[0]
    assert device.device_class().name == "sg13_lv_nmos"
    for key, value in (("W", t.w / UM), ("L", 0.13), ("AD", t.ad / UM / UM),
                       ("AS", t.as_ / UM / UM), ("PD", t.pd / UM),
                       ("PS", t.ps / UM)):
        assert device.parameter(key) == pytest.approx(value, rel=1e-9), key
    nets = {t.name: device.net_for_terminal(t.id()).name
            for t in device.device_class().terminal_definitions()}
    assert nets == {"D": "D", "G": "G", "S": "S", "B": "S"}
    [(hg, vg, length, drawn, function)] = waffles.found
    assert (hg, vg) == (2, 2) and drawn == pytest.approx(t.w / UM, rel=1e-9)


def run(*args):
    return run_layout_script("lvs.py", *args)


def test_match(gds):
    r = run(str(gds), str(CASES / "waffle_2x2.sp"))
    assert r.returncode == 0 and r.stdout.rstrip().endswith("lvs: MATCH")


def test_wrong_w_fails(gds):
    r = run(str(gds), str(CASES / "waffle_2x2_wrong_w.sp"))
    assert r.returncode == 1 and "lvs: MISMATCH" in r.stdout
    assert "W=4u" in r.stdout and "W=4.16u" in r.stdout


def test_unreadable_inputs_fail(gds, tmp_path):
    assert run(str(tmp_path / "none.gds"), str(CASES / "waffle_2x2.sp")).returncode == 2
    assert run(str(gds), str(tmp_path / "none.sp")).returncode == 2
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt waffle_2x2 D G S\nXM D G S sg13_lv_nmos w=4.16u\n.ends\n")
    assert run(str(gds), str(garbled)).returncode != 0
    with pytest.raises(LvsError):
        extract(tmp_path / "none.gds")
