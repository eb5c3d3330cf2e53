"""Tests of benches/setuphold.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
import core_deck  # noqa: E402
import setuphold  # noqa: E402
import stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import VDD, Wave, const, table, write_table  # noqa: E402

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


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("kind, klass, change_ns, offset_ps", [
    ("setup", "addr", T_CLK - 0.35, 350.0),     # pins arrive 350 ps before CLK
    ("hold", "addr", T_CLK + 0.12, 120.0),      # pins leave 120 ps after CLK
    ("hold", "addr", T_CLK - 0.08, -80.0),      # pins leave before CLK: negative
    ("hold", "ce", T_CLK + 0.207, 207.0),
    ("setup", "data", T_CLK - 0.06, 60.0),
])
def test_offset_at_the_pins(tmp_path, kind, klass, order, change_ns, offset_ps):
    ok, offset = judge(tmp_path, kind, klass, order, change_ns)
    assert ok
    assert offset == pytest.approx(offset_ps, abs=1.0)


def test_the_soonest_pin_sets_the_hold_and_the_latest_the_setup(tmp_path):
    sig, intended, other = trial_signals("hold", "addr", 0, T_CLK + 0.20)
    sig["v(a3)"] = Wave(VDD * setuphold.pin_levels(intended)["A3"]).ramp(
        T_CLK + 0.09, T_CLK + 0.11, VDD * setuphold.pin_levels(other)["A3"])
    _, offset = setuphold.judge(table(tmp_path, sig, STOP, 0.05), "hold", "addr", intended, other)
    assert offset == pytest.approx(100.0, abs=1.0)

    sig, intended, other = trial_signals("setup", "addr", 1, T_CLK - 0.40)
    sig["v(a0)"] = Wave(VDD * setuphold.pin_levels(other)["A0"]).ramp(
        T_CLK - 0.16, T_CLK - 0.14, VDD * setuphold.pin_levels(intended)["A0"])
    _, offset = setuphold.judge(table(tmp_path, sig, STOP, 0.05, name="b.dat"), "setup", "addr",
                                intended, other)
    assert offset == pytest.approx(150.0, abs=1.0)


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


# ---- the search ----------------------------------------------------------------

class InOrder:
    """A pool that runs its jobs one after another."""

    def map(self, fn, jobs):
        return [fn(job) for job in jobs]


def fake_trials(monkeypatch, needed_ns, skew_ps):
    """Trials that pass from needed_ns[order] on and measure the source's
    offset plus skew_ps[order] at the pins."""
    monkeypatch.setattr(setuphold, "deck", lambda *a, **k: a[5])

    def run_trial(job):
        folder, build, extra, kind, klass, intended, other = job
        delta = build(setuphold.DEFAULT_RELTOL)
        order = int(folder.name.split("_")[2])
        return delta >= needed_ns[order], delta * 1000 + skew_ps[order]

    monkeypatch.setattr(setuphold, "run_trial", run_trial)


@pytest.mark.parametrize("skew_ps", [(-30.0, -50.0), (-50.0, -30.0)])
def test_search_takes_the_worse_order_at_the_first_pass(tmp_path, monkeypatch, skew_ps):
    # -200, 400 -> 100 fails, 250 passes, 175 fails (order 1 needs 180), 212.5 passes
    fake_trials(monkeypatch, (0.13, 0.18), skew_ps)
    value, bound = setuphold.search(InOrder(), tmp_path, "h", "n", [], "hold", "ce")
    assert value == pytest.approx(182.5)
    assert not bound


def test_search_that_always_passes_is_a_bound(tmp_path, monkeypatch):
    fake_trials(monkeypatch, (-1.0, -1.0), (0.0, 0.0))
    value, bound = setuphold.search(InOrder(), tmp_path, "h", "n", [], "hold", "fast")
    assert bound
    assert value == pytest.approx(-162.5)


def test_search_that_never_passes_raises(tmp_path, monkeypatch):
    fake_trials(monkeypatch, (1.0, 0.0), (0.0, 0.0))
    with pytest.raises(MeasureError):
        setuphold.search(InOrder(), tmp_path, "h", "n", [], "setup", "we")


# ---- a run that stops --------------------------------------------------------------

def fake_ngspice(monkeypatch, logs):
    """ngspice runs that print the given logs in turn, exit 1 on a stop."""
    decks = []

    def run(cmd, cwd, stdout, stderr):
        decks.append((cwd / cmd[-1]).read_text())
        text = logs[len(decks) - 1]
        stdout.write(text)
        return type("Done", (), {"returncode": 1 if "too small" in text or "Error" in text else 0})

    monkeypatch.setattr(setuphold.subprocess, "run", run)
    return decks


def build(options):
    return "\n".join(["* t", ".include h", *options, ".end"]) + "\n"


STOP_LOG = "doAnalyses: TRAN:  Timestep too small; time = 6.98393e-09\n"


def test_a_stop_is_run_once_more_at_reltol_1e_4(tmp_path, monkeypatch, capsys):
    decks = fake_ngspice(monkeypatch, [STOP_LOG, "done\n"])
    assert setuphold.simulate(tmp_path / "t", "trial", build, [setuphold.SPARSE]) == 0
    assert ".option reltol=1e-3" in decks[0] and ".option reltol=1e-4" not in decks[0]
    assert ".option reltol=1e-4" in decks[1] and ".option reltol=1e-3" not in decks[1]
    assert all(".option sparse" in d for d in decks)
    assert (tmp_path / "t" / "trial.stopped.log").read_text() == STOP_LOG
    assert "timestep too small at the default reltol" in capsys.readouterr().out


def test_two_stops_fail(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [STOP_LOG, STOP_LOG])
    assert setuphold.simulate(tmp_path / "t", "trial", build) != 0


def test_another_error_is_not_rerun(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["Error: unknown subckt\n", "done\n"])
    assert setuphold.simulate(tmp_path / "t", "trial", build) != 0
    assert len(decks) == 1


# ---- the decks -------------------------------------------------------------------

def waves(fast=True):
    pins = core_deck.WAVE_PINS + (["FAST"] if fast else [])
    return {p: stim.Pwl(0) for p in pins}


def test_core_behind_the_header_with_the_sequencer_on_clk():
    lines = core_deck.core_lines("t", "hdr.spice", "cells.spice", "VCLK clk_s 0 0", waves())
    assert lines[0] == "* t"
    assert "XHDR 0 0 vdd vddp header" in lines
    dut = [x for x in lines if x.startswith("XDUT ")]
    assert len(dut) == 1 and dut[0].split()[-5:] == ["vdd", "vddp", "vdd", "0", "core"]
    assert dut[0].split()[1] == "clk"
    seq = [x for x in lines if x.startswith("XSEQ ")]
    assert len(seq) == 1 and seq[0].split()[1:4] == ["clk", "0", "0"]
    assert "XBCLK clk clk_s vbuf 0 sg13g2_buf_2" in lines
    for pin in core_deck.WAVE_PINS + ["FAST"]:
        assert f"XB{pin} {pin.lower()} {pin.lower()}_s vbuf 0 sg13g2_buf_1" in lines
    for q in stim.Q_PINS:
        n = q.lower()
        assert f"CD{q} {n} 0 1.55f" in lines and f"CW{q} {n} 0 10f" in lines


def test_options_follow_the_header_and_fast_can_be_a_parameter():
    lines = core_deck.core_lines("t", "hdr.spice", "cells.spice", "VCLK clk_s 0 0", waves(False),
                                 fast=1, options=[".option reltol=1e-3", ".option sparse"],
                                 sequencer_reset=False)
    assert lines[1:5] == [".include hdr.spice", ".option reltol=1e-3", ".option sparse",
                          ".include cells.spice"]
    assert ".param fast=1" in lines
    assert "VFAST fast_s 0 {fast*vdd}" in lines
    assert [x.split()[2] for x in lines if x.startswith("XSEQ ")] == ["vdd"]


@pytest.mark.parametrize("drop, fast", [("A3", None), ("FAST", None)])
def test_a_pin_without_a_wave_raises(drop, fast):
    pins = waves()
    del pins[drop]
    with pytest.raises(ValueError):
        core_deck.core_lines("t", "h", "n", "VCLK clk_s 0 0", pins, fast=fast)


def test_a_wave_for_a_held_fast_raises():
    with pytest.raises(ValueError):
        core_deck.core_lines("t", "h", "n", "VCLK clk_s 0 0", waves(), fast=1)


def test_trial_deck_moves_only_the_class_pins_at_the_offset():
    x, y = setuphold.CLASSES["we"]
    lines = setuphold.deck("h", "n", "hold", x, y, 0.2).splitlines()
    assert ".option reltol=1e-3" in lines
    sources = [line for line in lines if line.split()[0][1:] in setuphold.pin_levels(x)]
    assert len(sources) == len(setuphold.pin_levels(x))
    moving = [line for line in sources if line.count("n ") > 1]
    assert [line.split()[0] for line in moving] == ["VWE"]
    t50 = stim.edge_ns(setuphold.EDGE) + 0.2
    assert f"{t50 - stim.EDGE_NS / 2:.4f}n" in moving[0] and f"{t50 + stim.EDGE_NS / 2:.4f}n" in moving[0]
    sparse = setuphold.deck("h", "n", "hold", x, y, 0.2, options=setuphold.DEFAULT_RELTOL + [setuphold.SPARSE])
    assert ".option sparse" in sparse.splitlines()


# ---- the flip-flop ---------------------------------------------------------------

CLK_AT = [stim.edge_ns(0) + 0.25, stim.edge_ns(1) + 0.25]


def flop_signals(rise_ps=400.0, fall_ps=330.0):
    clk = Wave(0.0)
    for t in CLK_AT:
        clk.ramp(t - 0.05, t + 0.05, VDD).ramp(t + 4.95, t + 5.05, 0.0)
    q = Wave(0.0)
    q.ramp(CLK_AT[0] + rise_ps / 1000 - 0.03, CLK_AT[0] + rise_ps / 1000 + 0.03, VDD)
    q.ramp(CLK_AT[1] + fall_ps / 1000 - 0.03, CLK_AT[1] + fall_ps / 1000 + 0.03, 0.0)
    return {"v(vdd)": const(VDD), "v(clk)": clk, "v(flop_q)": q}


FLOP_STOP = stim.edge_ns(1) + setuphold.FLOP_AFTER_NS


def test_clock_to_q_of_each_edge(tmp_path):
    got = setuphold.clock_to_q(table(tmp_path, flop_signals(), FLOP_STOP, 0.01))
    assert got["rise"] == pytest.approx(400.0, abs=1.0)
    assert got["fall"] == pytest.approx(330.0, abs=1.0)


def test_a_q_that_rises_at_the_second_edge_raises(tmp_path):
    sig = flop_signals()
    q = Wave(VDD).ramp(CLK_AT[0] + 0.37, CLK_AT[0] + 0.43, 0.0).ramp(CLK_AT[1] + 0.3, CLK_AT[1] + 0.36, VDD)
    sig["v(flop_q)"] = q
    with pytest.raises(MeasureError):
        setuphold.clock_to_q(table(tmp_path, sig, FLOP_STOP, 0.01))


def test_a_q_that_moves_before_clk_raises(tmp_path):
    sig = flop_signals(rise_ps=-100.0)
    with pytest.raises(MeasureError):
        setuphold.clock_to_q(table(tmp_path, sig, FLOP_STOP, 0.01))


def test_a_missing_q_raises(tmp_path):
    sig = flop_signals()
    del sig["v(flop_q)"]
    with pytest.raises(MeasureError):
        setuphold.clock_to_q(table(tmp_path, sig, FLOP_STOP, 0.01))


def test_a_garbled_table_raises(tmp_path):
    path = write_table(tmp_path / "flop.dat", flop_signals(), [0.0, 1e-9, 2e-9])
    path.write_text(path.read_text() + "3e-9 1.08 0.5\n")
    with pytest.raises(MeasureError):
        setuphold.clock_to_q(setuphold.Table(path))


def test_hold_margin_is_clock_to_q_less_hold():
    margins = setuphold.hold_margins(330.0, {"ce": 206.3, "data": 350.0})
    assert margins["ce"] == pytest.approx(123.7)
    assert margins["data"] == pytest.approx(-20.0)


def test_main_outside_signoff_raises(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        setuphold.main([])
