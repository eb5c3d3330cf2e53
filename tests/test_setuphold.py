"""Tests of benches/setuphold.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
import setuphold  # noqa: E402
import stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import VDD, Wave, const, table  # noqa: E402

T_CLK = stim.edge_ns(setuphold.EDGE) + 0.25       # CLK at the pin crosses 50% here
STOP = stim.edge_ns(setuphold.EDGE) + setuphold.CHECK_AFTER_NS


def trial_signals(kind, klass, order, change_ns, cells=None, q_word=None):
    """Pins, Q and cells as a trial would leave them: the class's pins cross
    50% at change_ns, every cell holds what the intended access leaves (or
    `cells`), Q shows the word a read expects (or q_word)."""
    x, y = setuphold.CLASSES[klass]
    intended, other = (x, y) if order == 0 else (y, x)
    first, then = (other, intended) if kind == "setup" else (intended, other)
    lv0, lv1 = setuphold.pin_levels(first), setuphold.pin_levels(then)
    sig = {"v(vdd)": const(VDD),
           "v(clk)": Wave(0.0).ramp(T_CLK - 0.05, T_CLK + 0.05, VDD).ramp(T_CLK + 4.95, T_CLK + 5.05, 0.0)}
    for p in lv0:
        w = Wave(VDD * lv0[p])
        if lv1[p] != lv0[p]:
            w.ramp(change_ns - 0.05, change_ns + 0.05, VDD * lv1[p])
        sig[f"v({p.lower()})"] = w
    bits, word = setuphold.expected(intended)
    bits = cells or bits
    for r in range(16):
        for c in range(16):
            sig[setuphold.cell_node(r, c)] = const(VDD * bits[r][c])
    word = q_word if q_word is not None else (word or 0)
    for i, q in enumerate(stim.Q_PINS):
        sig[f"v({q.lower()})"] = const(VDD * ((word >> (3 - i)) & 1))
    return sig, intended, other


def judge(tmp_path, kind, klass, order, change_ns, **kw):
    sig, intended, other = trial_signals(kind, klass, order, change_ns, **kw)
    return setuphold.judge(table(tmp_path, sig, STOP, 0.05), kind, klass, intended, other)


@pytest.mark.parametrize("kind, change_ns, offset_ps", [
    ("setup", T_CLK - 0.35, 350.0),     # pins arrive 350 ps before CLK
    ("hold", T_CLK + 0.12, 120.0),      # pins leave 120 ps after CLK
    ("hold", T_CLK - 0.08, -80.0),      # pins leave before CLK: negative
])
def test_offset_at_the_pins(tmp_path, kind, change_ns, offset_ps):
    ok, offset = judge(tmp_path, kind, "addr", 0, change_ns)
    assert ok
    assert offset == pytest.approx(offset_ps, abs=1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_a_wrong_cell_fails_the_trial(tmp_path, order):
    x, y = setuphold.CLASSES["addr"]
    bits, _ = setuphold.expected(x if order == 0 else y)
    bits[9][5] ^= 1                     # a cell of a row the access never names
    ok, _ = judge(tmp_path, "hold", "addr", order, T_CLK + 0.3, cells=bits)
    assert not ok


def test_a_read_with_one_wrong_bit_fails(tmp_path):
    _, word = setuphold.expected(setuphold.CLASSES["fast"][0])
    ok, _ = judge(tmp_path, "setup", "fast", 0, T_CLK - 0.5, q_word=word ^ 0b0100)
    assert not ok
    ok, _ = judge(tmp_path, "setup", "fast", 0, T_CLK - 0.5, q_word=word)
    assert ok


def test_the_pairs_differ_only_in_their_class():
    for klass, (x, y) in setuphold.CLASSES.items():
        lx, ly = setuphold.pin_levels(x), setuphold.pin_levels(y)
        changed = {p for p in lx if lx[p] != ly[p]}
        assert changed and changed <= set(setuphold.CLASS_PINS[klass]), klass


def test_a_missing_pin_raises(tmp_path):
    sig, intended, other = trial_signals("hold", "data", 0, T_CLK + 0.2)
    del sig["v(d2)"]
    with pytest.raises(MeasureError):
        setuphold.judge(table(tmp_path, sig, STOP, 0.05), "hold", "data", intended, other)
