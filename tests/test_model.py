"""Tests of the model bench's characterisation (benches/model.py)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
import stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import Wave, const, table  # noqa: E402

VDD = 1.08
PS = 1e-3


# ---- fits ---------------------------------------------------------------------

def test_wordline_fit_known_answer():
    driver, tau = 0.120, 0.200
    fast = driver + math.log(2) * tau / 2
    low = driver + math.log(2) * tau
    got = model.wordline_fit(fast, low)
    assert got == pytest.approx((driver, tau), abs=1e-9)


def test_wordline_fit_two_legs_no_faster_raises():
    with pytest.raises(MeasureError):
        model.wordline_fit(0.3, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_latch_fit_known_answer_either_order(order):
    tau, swing = 0.05, 2500.0
    pts = [(s, tau * math.log(swing / s), out) for s, out in [(100.0, 0.30), (400.0, 0.32)]][::order]
    got = model.latch_fit(pts)
    assert got == pytest.approx((tau, swing, 0.31), rel=1e-9)


def test_latch_fit_one_split_raises():
    with pytest.raises(MeasureError):
        model.latch_fit([(100.0, 0.2, 0.3), (100.0, 0.19, 0.3)])


def test_latch_fit_slower_at_the_larger_split_raises():
    with pytest.raises(MeasureError):
        model.latch_fit([(100.0, 0.1, 0.3), (400.0, 0.2, 0.3)])


def test_error_pct_known_answer_both_signs():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)


def test_error_pct_zero_reference_raises():
    with pytest.raises(MeasureError):
        model.error_pct(1.0, 0.0)


# ---- the testbench's printout ------------------------------------------------------

@pytest.mark.parametrize("times", [(1.20, 1.35), (1.35, 1.20)])
def test_model_reads_picks_the_slower_read_in_either_order(times):
    text = f"read 9 1 {times[0]}\nread 10 1 {times[1]}\nwrong 0\npower_uw 134.5\n"
    reads, wrong, power = model.model_reads(text)
    assert reads == {1: 1.35} and wrong == 0 and power == 134.5


@pytest.mark.parametrize("text", ["", "read 9 1 1.2\nwrong 0\n", "read 9 1 1.2\npower_uw 3\n",
                                  "wrong 0\npower_uw 3\n"])
def test_model_reads_missing_lines_raise(text):
    with pytest.raises(MeasureError):
        model.model_reads(text)


def test_model_reads_without_timed_reads_when_none_are_asked():
    reads, wrong, power = model.model_reads("wrong 0\npower_uw 200.5\n", need_reads=False)
    assert reads == {} and wrong == 0 and power == 200.5


def test_model_reads_garbled_number_raises():
    with pytest.raises(ValueError):
        model.model_reads("read 9 1 fast\nwrong 0\npower_uw 3\n")


# ---- waveforms --------------------------------------------------------------------

def test_bitline_known_capacitance(tmp_path):
    charge = model.PULSE_UA * 1e-6 * (model.PULSE_NS + model.PULSE_EDGE_NS) * 1e-9
    c_bl, c_blb = 40e-15, 50e-15
    dl, dlb = Wave(VDD), Wave(VDD)
    start, _ = model.PULSES["bl"]
    dl.ramp(start, start + model.PULSE_NS, VDD - charge / c_bl)
    start, _ = model.PULSES["blb"]
    dlb.ramp(start, start + model.PULSE_NS, VDD - charge / c_blb)
    t = table(tmp_path, {"v(vdd)": const(VDD), "v(dl)": dl, "v(dlb)": dlb}, model.BITLINE_STOP_NS, 0.01)
    assert model.bitline(t) == pytest.approx(45.0, rel=1e-6)


def test_bitline_no_drop_raises(tmp_path):
    t = table(tmp_path, {"v(vdd)": const(VDD), "v(dl)": const(VDD), "v(dlb)": const(VDD)},
              model.BITLINE_STOP_NS, 0.01)
    with pytest.raises(MeasureError):
        model.bitline(t)


def test_energies_known_answer(tmp_path):
    # 1 mA during writes, 2 mA during reads, 0.5 mA while idle
    sched = stim.access_schedule()
    per_op = {"w": 1e-3, "r": 2e-3, "n": 0.5e-3}
    bounds = [(stim.edge_ns(a.edge) - model.ENERGY_BEFORE_EDGE_NS, per_op[a.op]) for a in sched]

    def current(t):
        t_ns = t * 1e9
        value = 0.0
        for t0, i in bounds:
            if t_ns >= t0:
                value = i
        return -value
    stop = stim.edge_ns(sched[-1].edge + 2)
    points = {"v(vdd)": const(VDD), "i(vdd)": current}
    t = table(tmp_path, points, stop, 0.5)
    got = model.energies(t, sched)
    cycle_pj = VDD * stim.PERIOD_NS * 1e-9 * 1e12
    assert got["e_write_pj"] == pytest.approx(1e-3 * cycle_pj, rel=0.02)
    assert got["e_read_pj"] == pytest.approx(2e-3 * cycle_pj, rel=0.02)
    assert got["e_idle_pj"] == pytest.approx(0.5e-3 * cycle_pj, rel=0.02)


def test_energies_without_idle_cycles_raises(tmp_path):
    sched = [a for a in stim.access_schedule() if a.op != "n"]
    t = table(tmp_path, {"v(vdd)": const(VDD), "i(vdd)": const(-1e-3)}, 200.0, 0.5)
    with pytest.raises(MeasureError):
        model.energies(t, sched)


def test_sleep_current_known_answer(tmp_path):
    t = table(tmp_path, {"v(vdd)": const(VDD), "i(vdd)": const(-0.8e-6)}, model.SLEEP_STOP_NS, 0.1)
    assert model.sleep_current(t) == pytest.approx(0.8, rel=1e-6)


def test_sleep_current_of_a_source_that_sinks_raises(tmp_path):
    t = table(tmp_path, {"v(vdd)": const(VDD), "i(vdd)": const(0.8e-6)}, model.SLEEP_STOP_NS, 0.1)
    with pytest.raises(MeasureError):
        model.sleep_current(t)


def sense_signals(t_sae, latch, out, direct=(0.33, 0.27)):
    """SAE at t_sae; bit b's SO or SOB latch[b] later, Q out[b] after that;
    the resolved bits' Q direct[0] (a 1) and direct[1] (a 0) after SAE."""
    sig = {"v(vdd)": const(VDD), "v(clk)": Wave(0.0).cross(0.9, VDD, 0.5, 0.1),
           "v(sae)": Wave(0.0).cross(t_sae, VDD, 0.5, 0.04)}
    for b, (split, value) in enumerate(model.SENSE_BITS):
        so, sob = Wave(0.0), Wave(0.0)
        if split is None:
            (so if value else sob).ramp(0.0, 0.05, VDD)
            t_q = t_sae + direct[0 if value else 1]
        else:
            (so if value else sob).cross(t_sae + latch[b], VDD, 0.5, 0.04)
            t_q = t_sae + latch[b] + out[b]
        q = Wave(0.0 if value else VDD).cross(t_q, VDD if value else 0.0, 0.9, 0.1)
        sig.update({f"v(so{b})": so, f"v(sob{b})": sob, f"v(q{b})": q})
    return sig


def test_sense_known_times(tmp_path):
    latch, out = [0.20, 0.19, 0.12, 0.11], [0.31, 0.25, 0.30, 0.24]
    t = table(tmp_path, sense_signals(1.5, latch, out), model.SENSE_STOP_NS, 0.005)
    got, direct = model.sense(t)
    assert [p[1] for p in got[1]] == pytest.approx([latch[0], latch[2]], abs=PS)
    assert [p[2] for p in got[1]] == pytest.approx([out[0], out[2]], abs=PS)
    assert [p[1] for p in got[0]] == pytest.approx([latch[1], latch[3]], abs=PS)
    assert [p[2] for p in got[0]] == pytest.approx([out[1], out[3]], abs=PS)
    assert direct[1] == pytest.approx(0.33, abs=PS) and direct[0] == pytest.approx(0.27, abs=PS)


def test_sense_output_that_never_moves_raises(tmp_path):
    sig = sense_signals(1.5, [0.2, 0.19, 0.12, 0.11], [0.31, 0.25, 0.30, 0.24])
    sig["v(q2)"] = const(0.0)
    t = table(tmp_path, sig, model.SENSE_STOP_NS, 0.005)
    with pytest.raises(MeasureError):
        model.sense(t)


def test_sense_resolved_output_that_never_moves_raises(tmp_path):
    sig = sense_signals(1.5, [0.2, 0.19, 0.12, 0.11], [0.31, 0.25, 0.30, 0.24])
    sig["v(q5)"] = const(VDD)
    t = table(tmp_path, sig, model.SENSE_STOP_NS, 0.005)
    with pytest.raises(MeasureError):
        model.sense(t)


def flip_signals(v_rise, v_fall):
    """The sweep falls from VDD to 0; SO flips at VDD - v_rise, SOB at VDD - v_fall."""
    stop = model.FLIP_SWEEP_NS + 1.0
    sweep = Wave(VDD).ramp(1.0, stop, 0.0)

    def t_at(v):
        return 1.0 + (VDD - v) / VDD * model.FLIP_SWEEP_NS
    return {"v(vdd)": const(VDD), "v(sweep)": sweep,
            "v(soa)": Wave(0.0).cross(t_at(VDD - v_rise), VDD, 0.5, 0.2),
            "v(sobb)": Wave(0.0).cross(t_at(VDD - v_fall), VDD, 0.5, 0.2)}


def test_flip_known_answer(tmp_path):
    t = table(tmp_path, flip_signals(0.55, 0.61), model.FLIP_SWEEP_NS + 1.0, 0.1)
    got = model.flip(t)
    assert got[1] == pytest.approx(550.0, abs=1.0) and got[0] == pytest.approx(610.0, abs=1.0)


def test_flip_that_never_happens_raises(tmp_path):
    sig = flip_signals(0.55, 0.61)
    sig["v(sobb)"] = const(0.0)
    t = table(tmp_path, sig, model.FLIP_SWEEP_NS + 1.0, 0.1)
    with pytest.raises(MeasureError):
        model.flip(t)


def path_signals(reads, times, slope_v_ns, onset_ns):
    """Each read's nodes rise (50%) at edge + times[node]; the split grows at
    slope_v_ns from onset_ns after the wordline until SAE."""
    sig = {"v(vdd)": const(VDD), "v(vddp)": const(VDD)}
    waves = {n: Wave(0.0) for n in model.PATH_NODES.values()}
    wls = {}
    dl, dlb = Wave(VDD), Wave(VDD)
    for edge, addr, word in reads:
        e = stim.edge_ns(edge)
        for key, node in model.PATH_NODES.items():
            waves[node].cross(e + times[key], VDD, 0.5, 0.04).ramp(e + 4.0, e + 4.05, 0.0)
        wl = wls.setdefault(f"v(xdut.wl{addr >> 2})", Wave(0.0))
        wl.cross(e + times["wl"], VDD, 0.5, 0.04).ramp(e + 4.0, e + 4.05, 0.0)
        low = dl if (word >> model.PATH_BIT) & 1 == 0 else dlb
        t_start = e + times["wl"] + onset_ns
        t_sae = e + times["sae"]
        low.ramp(t_start, t_sae, VDD - slope_v_ns * (t_sae - t_start)).ramp(e + 5.0, e + 5.2, VDD)
    for other in (dl, dlb):
        if other.pts[-1][0] < stim.edge_ns(reads[-1][0]) + 5.2:
            other.ramp(stim.edge_ns(reads[-1][0]) + 5.2, stim.edge_ns(reads[-1][0]) + 5.3, VDD)
    sig.update(waves)
    sig.update(wls)
    sig[f"v(xdut.dl{model.PATH_BIT})"] = dl
    sig[f"v(xdut.dlb{model.PATH_BIT})"] = dlb
    return sig


PATH_TIMES = {"clk": 0.10, "ckw": 0.30, "taps": 0.60, "tapl": 1.26, "sae": 0.95,
              "wlen": 0.45, "wl": 0.62}


def test_path_known_answer(tmp_path):
    sig = path_signals(model.PATH_READS, PATH_TIMES, 1.0, 0.05)
    stop = stim.edge_ns(model.PATH_READS[-1][0]) + stim.PERIOD_NS
    t = table(tmp_path, sig, stop, 0.01)
    got = model.path(t)
    assert got["t_clock"] == pytest.approx(0.20, abs=PS)
    assert got["t_taps"] == pytest.approx(0.30, abs=PS)
    assert got["t_tapl"] == pytest.approx(0.96, abs=PS)
    assert got["t_sae_after_taps"] == pytest.approx(0.35, abs=PS)
    assert got["t_sae_after_tapl"] == pytest.approx(-0.31, abs=PS)
    assert got["t_wlen"] == pytest.approx(0.15, abs=PS)
    assert got["t_wordline"] == pytest.approx(0.17, abs=PS)
    assert got["slope_v_ns"] == pytest.approx(1.0, rel=0.01)
    assert got["onset_ns"] == pytest.approx(0.05, abs=2 * PS)
    assert got["split_mv"] == pytest.approx(1000 * (0.95 - 0.62 - 0.05), abs=1.0)


def test_path_split_that_never_grows_raises(tmp_path):
    sig = path_signals(model.PATH_READS, PATH_TIMES, 1.0, 0.05)
    sig[f"v(xdut.dl{model.PATH_BIT})"] = const(VDD)
    sig[f"v(xdut.dlb{model.PATH_BIT})"] = const(VDD)
    stop = stim.edge_ns(model.PATH_READS[-1][0]) + stim.PERIOD_NS
    t = table(tmp_path, sig, stop, 0.01)
    with pytest.raises(MeasureError):
        model.path(t)


def test_path_bits_hold_the_read_words():
    bits = model.path_bits()
    for _edge, addr, word in model.PATH_READS:
        row, mux = addr >> 2, addr & 3
        assert sum(bits[row][4 * b + mux] << b for b in range(4)) == word
