"""Tests of benches/model.py"""
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
import stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import CLK_DELAY, Wave, clock, const, q_name, table  # noqa: E402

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


def op_current(schedule, per_op):
    """A supply current (negative: drawn from VDD) that moves to per_op[op]
    over 2 ps centred ENERGY_BEFORE_EDGE_NS ahead of each access's edge."""
    wave = Wave(0.0)
    for a in schedule:
        t0 = stim.edge_ns(a.edge) - model.ENERGY_BEFORE_EDGE_NS
        wave.ramp(t0 - 0.001, t0 + 0.001, -per_op[a.op])
    return wave


@pytest.mark.parametrize("mode, kinds", [("fast", "wrn"), ("low", "wr")])
def test_energies_known_answer(tmp_path, mode, kinds):
    # 1 mA during the write, 2 mA during the reads, 0.5 mA while idle
    sched = model.PATH_SCHEDULES[mode]
    per_op = {"w": 1e-3, "r": 2e-3, "n": 0.5e-3}
    points = {"v(vdd)": const(VDD), "i(vdd)": op_current(sched, per_op)}
    t = table(tmp_path, points, model.path_stop_ns(sched), 0.1)
    got = model.energies(t, sched, kinds)
    cycle_pj = VDD * stim.PERIOD_NS * 1e-9 * 1e12
    assert got["e_write_pj"] == pytest.approx(1e-3 * cycle_pj, rel=1e-3)
    assert got["e_read_pj"] == pytest.approx(2e-3 * cycle_pj, rel=1e-3)
    if "n" in kinds:
        assert got["e_idle_pj"] == pytest.approx(0.5e-3 * cycle_pj, rel=1e-3)
    else:
        assert "e_idle_pj" not in got
    mean_ma = sum(per_op[a.op] for a in sched) / len(sched)
    assert got["power_uw"] == pytest.approx(mean_ma * VDD * 1e6, rel=1e-3)


def test_energies_in_the_reverse_order_of_kinds(tmp_path):
    # the write draws more than the reads this time: no kind is taken for another
    sched = model.PATH_SCHEDULES["fast"]
    per_op = {"w": 3e-3, "r": 1e-3, "n": 0.2e-3}
    t = table(tmp_path, {"v(vdd)": const(VDD), "i(vdd)": op_current(sched, per_op)},
              model.path_stop_ns(sched), 0.1)
    got = model.energies(t, sched, "wrn")
    cycle_pj = VDD * stim.PERIOD_NS * 1e-9 * 1e12
    assert got["e_write_pj"] == pytest.approx(3e-3 * cycle_pj, rel=1e-3)
    assert got["e_read_pj"] == pytest.approx(1e-3 * cycle_pj, rel=1e-3)
    assert got["e_idle_pj"] == pytest.approx(0.2e-3 * cycle_pj, rel=1e-3)


def test_energies_without_an_idle_cycle_raises(tmp_path):
    sched = model.PATH_SCHEDULES["low"]
    t = table(tmp_path, {"v(vdd)": const(VDD), "i(vdd)": const(-1e-3)}, model.path_stop_ns(sched), 0.5)
    with pytest.raises(MeasureError):
        model.energies(t, sched, "wrn")


def test_energies_of_a_run_that_ends_early_raises(tmp_path):
    sched = model.PATH_SCHEDULES["fast"]
    t = table(tmp_path, {"v(vdd)": const(VDD), "i(vdd)": const(-1e-3)}, model.path_stop_ns(sched) - 2.0, 0.5)
    with pytest.raises(MeasureError):
        model.energies(t, sched, "wrn")


def test_energies_without_the_supply_current_raises(tmp_path):
    sched = model.PATH_SCHEDULES["low"]
    t = table(tmp_path, {"v(vdd)": const(VDD)}, model.path_stop_ns(sched), 0.5)
    with pytest.raises(MeasureError):
        model.energies(t, sched, "wr")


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
    sig = path_signals(model.path_reads(), PATH_TIMES, 1.0, 0.05)
    stop = stim.edge_ns(model.path_reads()[-1][0]) + stim.PERIOD_NS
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
    sig = path_signals(model.path_reads(), PATH_TIMES, 1.0, 0.05)
    sig[f"v(xdut.dl{model.PATH_BIT})"] = const(VDD)
    sig[f"v(xdut.dlb{model.PATH_BIT})"] = const(VDD)
    stop = stim.edge_ns(model.path_reads()[-1][0]) + stim.PERIOD_NS
    t = table(tmp_path, sig, stop, 0.01)
    with pytest.raises(MeasureError):
        model.path(t)


def test_path_bits_hold_the_read_words():
    bits = model.path_bits()
    for _edge, addr, word in model.path_reads():
        row, mux = addr >> 2, addr & 3
        assert sum(bits[row][4 * b + mux] << b for b in range(4)) == word


# ---- the transistors' access on the path decks ----------------------------------------

UP, DOWN = [a for a in model.PATH_ACCESSES if a.tag == "measure"]
PATH_STOP_NS = stim.edge_ns(DOWN.edge + 1) + 1.0


def path_q_signals(rise, fall):
    """Q bit i crosses 90% of VDD rise[i] ns after the CLK 50% crossing of the
    0-to-1 read, and 10% of VDD fall[i] ns after that of the 1-to-0 read."""
    assert (model.PATH_Q_START, UP.data, DOWN.data) == (0x0, 0xF, 0x0)
    sig = {"v(vdd)": const(VDD), "v(clk)": clock(DOWN.edge + 1)}
    for i in range(4):
        sig[q_name(i)] = (Wave(0.0)
                          .cross(stim.edge_ns(UP.edge) + CLK_DELAY + rise[i], VDD)
                          .cross(stim.edge_ns(DOWN.edge) + CLK_DELAY + fall[i], 0.0))
    return sig


@pytest.mark.parametrize("rise, fall, want", [
    ([1.234, 0.800, 1.100, 0.900], [0.700, 0.950, 1.000, 0.600], 1.234),   # the 0-to-1 read is slower
    ([0.900, 0.800, 1.100, 0.700], [0.700, 0.950, 1.000, 1.567], 1.567),   # the 1-to-0 read is slower
    ([0.900, 1.345, 1.100, 0.700], [0.700, 0.950, 1.000, 0.600], 1.345),   # neither Q3 nor Q0
])
def test_path_access_known_delay(tmp_path, rise, fall, want):
    t = table(tmp_path, path_q_signals(rise, fall), PATH_STOP_NS, 0.5)
    assert model.path_access(t) == pytest.approx(want, abs=PS)


def test_path_access_bit_crossing_the_wrong_way_raises(tmp_path):
    sig = path_q_signals([1.0] * 4, [1.0] * 4)
    # Q2 starts high and falls at the 0-to-1 read, then stays low
    sig[q_name(1)] = Wave(VDD).cross(stim.edge_ns(UP.edge) + CLK_DELAY + 1.0, 0.0)
    with pytest.raises(MeasureError):
        model.path_access(table(tmp_path, sig, PATH_STOP_NS, 0.5))


def test_path_access_bit_already_on_its_new_rail_raises(tmp_path):
    # Q3 starts high, against the output latches' .ic, and only falls at the 1-to-0 read
    sig = path_q_signals([1.0] * 4, [1.0] * 4)
    sig[q_name(0)] = Wave(VDD).cross(stim.edge_ns(DOWN.edge) + CLK_DELAY + 1.0, 0.0)
    with pytest.raises(MeasureError):
        model.path_access(table(tmp_path, sig, PATH_STOP_NS, 0.5))


def test_path_access_bit_that_never_falls_raises(tmp_path):
    sig = path_q_signals([1.0] * 4, [1.0] * 4)
    sig[q_name(2)] = Wave(0.0).cross(stim.edge_ns(UP.edge) + CLK_DELAY + 1.0, VDD)
    with pytest.raises(MeasureError):
        model.path_access(table(tmp_path, sig, PATH_STOP_NS, 0.5))


def test_path_access_without_a_q_vector_raises(tmp_path):
    sig = path_q_signals([1.0] * 4, [1.0] * 4)
    del sig[q_name(3)]
    with pytest.raises(MeasureError):
        model.path_access(table(tmp_path, sig, PATH_STOP_NS, 0.5))


def test_path_access_without_a_measured_read_raises(tmp_path):
    t = table(tmp_path, path_q_signals([1.0] * 4, [1.0] * 4), PATH_STOP_NS, 0.5)
    with pytest.raises(MeasureError):
        model.path_access(t, [a for a in model.PATH_ACCESSES if a.tag != "measure"])


# ---- the path decks' stimulus and state ------------------------------------------------

def test_path_schedules_cover_what_the_figures_need():
    fast, low = model.PATH_SCHEDULES["fast"], model.PATH_SCHEDULES["low"]
    assert [a.op for a in fast] == ["r", "r", "w", "n"] and [a.op for a in low] == ["r", "r", "w"]
    assert [a.edge for a in fast] == [0, 1, 2, 3]
    # every bit of the far-end word reads 0 to 1, then 1 to 0
    assert (model.PATH_Q_START, fast[0].data, fast[1].data) == (0x0, 0xF, 0x0)
    assert fast[0].addr == stim.ACCESS_FAR and stim.ACCESS_FAR & 3 == 3
    # the write flips two of the far-end word's four cells
    assert bin(fast[2].data ^ fast[0].data).count("1") == 2


def test_path_memory_holds_the_read_words_and_their_complement():
    words = model.path_memory()
    assert words[stim.ACCESS_FAR] == 0xF and words[stim.ACCESS_NEAR] == 0x0
    # the far-end word's row-mates hold 0000, the other row's 1111
    assert [words[stim.ACCESS_FAR - k] for k in (1, 2, 3)] == [0x0] * 3
    assert [words[stim.ACCESS_NEAR - k] for k in (1, 2, 3)] == [0xF] * 3
    assert words[0] == 0 and len(words) == 64


def test_path_pins_known_levels():
    pins = model.path_pins(model.PATH_SCHEDULES["fast"])

    def level(pin, t_ns):
        points = pins[pin].points
        return [v for t, v in points if t <= t_ns][-1]
    setup = stim.SETUP_NS
    # CE high through the accesses, low from SETUP ahead of the idle edge
    assert level("CE", 0.0) == 1 and level("CE", stim.edge_ns(3) - setup - 0.01) == 1
    assert level("CE", stim.edge_ns(3) - setup + 0.2) == 0
    # WE only for the write
    assert level("WE", stim.edge_ns(2) - setup - 0.01) == 0 and level("WE", stim.edge_ns(2) - setup + 0.2) == 1
    assert level("WE", stim.edge_ns(3) - setup + 0.2) == 0
    # A2 tells row 15 from row 14; the idle cycle keeps the far-end address
    assert [level("A2", stim.edge_ns(k) - 0.5) for k in range(4)] == [1, 0, 1, 1]
    # D3..D0 = 0101 from the write on
    assert [level(p, stim.edge_ns(2) - 0.5) for p in stim.DATA_PINS] == [0, 1, 0, 1]
    assert [level(p, stim.edge_ns(1) - 0.5) for p in stim.DATA_PINS] == [0, 0, 0, 0]


def sequencer_netlist(last_output="READY", join="VCLAMP CLAMP HM_N 0"):
    return f"""* sequencer
.subckt miyo_wake CLK RST_N SLEEP HW_N HM_N CLAMP EN READY VDD VSS
X2 n10 CLK VDD VSS sg13g2_inv_1
X10 rst_q1 CLK RST_N RST_N VDD VSS sg13g2_dfrbpq_1
X11 rst_n_s CLK rst_q1 RST_N VDD VSS sg13g2_dfrbpq_1
X12 nc20 HW_N CLK n15 rst_n_s VDD VSS sg13g2_dfrbp_1
X13 nc21 HM_N CLK n13 rst_n_s VDD VSS sg13g2_dfrbp_1
X14 {last_output} CLK next_0 rst_n_s VDD VSS sg13g2_dfrbpq_1
X15 EN n10 READY rst_n_s VDD VSS sg13g2_dfrbpq_1
{join}
.ends miyo_wake
.subckt other A
X1 q qn CLK D R VDD VSS sg13g2_dfrbp_1
.ends other
"""


def test_sequencer_on_ic_known_answer():
    lines = stim.sequencer_on_ic(sequencer_netlist())
    assert len(lines) == 6
    # Q = 1: READY and EN on Q-only flops, HW_N and HM_N on Q_N low
    assert ".ic v(xseq.x14.net5)={vdd} v(xseq.x14.net2)=0" in lines
    assert ".ic v(xseq.x15.net5)={vdd} v(xseq.x15.net2)=0" in lines
    assert ".ic v(xseq.x12.net5)={vdd} v(xseq.x12.net2)=0" in lines
    assert ".ic v(xseq.x13.net5)={vdd} v(xseq.x13.net2)=0" in lines


def test_sequencer_on_ic_one_flop_a_net():
    # the older netlist: a flop of its own for each of HM_N and CLAMP, EN on Q_N
    text = sequencer_netlist(join="X16 nc26 CLAMP CLK n13 rst_n_s VDD VSS sg13g2_dfrbp_1")
    lines = stim.sequencer_on_ic(text)
    assert len(lines) == 7
    assert ".ic v(xseq.x16.net5)={vdd} v(xseq.x16.net2)=0" in lines


def test_sequencer_on_ic_unknown_output_raises():
    with pytest.raises(ValueError):
        stim.sequencer_on_ic(sequencer_netlist(last_output="spare"))


def test_sequencer_on_ic_unjoined_clamp_raises():
    with pytest.raises(ValueError):
        stim.sequencer_on_ic(sequencer_netlist(join=""))


def test_sequencer_on_ic_join_across_values_raises():
    # READY is 1 in ON and CLAMP 0, so one net cannot carry both
    with pytest.raises(ValueError):
        stim.sequencer_on_ic(sequencer_netlist(join="VCLAMP CLAMP READY 0"))


def test_sequencer_on_ic_two_drivers_raise():
    text = sequencer_netlist(join="X16 nc26 HM_N CLK n13 rst_n_s VDD VSS sg13g2_dfrbp_1")
    with pytest.raises(ValueError):
        stim.sequencer_on_ic(text)


def test_sequencer_on_ic_without_the_sequencer_raises():
    text = sequencer_netlist().replace("miyo_wake", "miyo_sleep")
    with pytest.raises(ValueError):
        stim.sequencer_on_ic(text)


# ---- the model on the path decks' pattern, in Icarus ------------------------------------

def test_model_on_the_path_pattern_reads_the_preloaded_words(tmp_path):
    sched = model.PATH_SCHEDULES["fast"]
    reads, wrong, power = model.icarus(tmp_path, {}, 1, sched, "path",
                                       preload=model.path_memory(), offset=model.MODEL_FIRST_EDGE)
    assert wrong == 0 and set(reads) == {1}
    # the slower read is the far-end word's 0 to 1, at the model's defaults
    text = (tmp_path / "path_1.log").read_text()
    times = {int(w[1]): float(w[3]) for w in (line.split() for line in text.splitlines()) if w[:1] == ["read"]}
    assert sorted(times) == [model.MODEL_FIRST_EDGE, model.MODEL_FIRST_EDGE + 1]
    assert reads[1] == times[model.MODEL_FIRST_EDGE] > times[model.MODEL_FIRST_EDGE + 1] > 0.5
    # two reads, a write and an idle cycle at the defaults, over four periods
    e = {"r": 1.980, "w": 2.087, "n": 0.657}
    want = sum(e[a.op] for a in sched) / (len(sched) * stim.PERIOD_NS * 1e-9) * 1e-6
    assert power == pytest.approx(want, rel=1e-3)


@pytest.mark.parametrize("change, wrong", [(0x3, 1), (None, 2)])
def test_model_on_the_path_pattern_with_the_wrong_array_misreads(tmp_path, change, wrong):
    words = model.path_memory()
    if change is None:
        words = []                       # nothing preloaded: both reads find X
    else:
        words[stim.ACCESS_FAR] = change
    _, got, _ = model.icarus(tmp_path, {}, 1, model.PATH_SCHEDULES["fast"], "path",
                             preload=words, offset=model.MODEL_FIRST_EDGE)
    assert got == wrong


def test_model_on_the_path_pattern_before_the_wake_misreads(tmp_path):
    # without the offset the reads come before READY and are refused: Q stays
    # 0000, which the far-end word's read finds wrong, and never moves
    reads, wrong, _ = model.icarus(tmp_path, {}, 1, model.PATH_SCHEDULES["fast"], "path",
                                   preload=model.path_memory(), offset=0)
    assert wrong == 1 and reads == {1: 0.0}


def test_model_preload_of_a_missing_word_fails(tmp_path):
    words = model.path_memory() + [0x5]          # a 65th word
    with pytest.raises(MeasureError):
        model.icarus(tmp_path, {}, 1, model.PATH_SCHEDULES["fast"], "path",
                     preload=words, offset=model.MODEL_FIRST_EDGE)


# ---- parameters ----------------------------------------------------------------------

def block_figures(idle=True):
    path = {"t_clock": 0.2, "t_taps": 0.3, "t_tapl": 0.9, "t_sae_after_taps": 0.35, "t_sae_after_tapl": -0.25,
            "t_wlen": 0.15, "t_wordline": 0.18, "slope_v_ns": 0.8, "onset_ns": 0.06, "split_mv": 250.0}
    low = dict(path, t_wordline=0.18 + math.log(2) * 0.1 / 2, t_sae_after_tapl=0.37)
    sense_times = ({1: [(100.0, 0.20, 0.31), (400.0, 0.12, 0.31)], 0: [(100.0, 0.19, 0.25), (400.0, 0.11, 0.25)]},
                   {1: 0.34, 0: 0.28})
    fast_energy = {"e_read_pj": 1.9, "e_write_pj": 2.1, "e_idle_pj": 0.6, "power_uw": 150.0}
    if not idle:
        del fast_energy["e_idle_pj"]
    low_energy = {"e_read_pj": 2.0, "e_write_pj": 2.0, "power_uw": 190.0}
    return ({"fast": path, "low": low}, sense_times, {1: 590.0, 0: 600.0}, 48.0,
            {"fast": fast_energy, "low": low_energy}, 0.01, VDD)


def test_parameters_take_each_mode_from_its_own_run():
    got = model.parameters(*block_figures())
    assert (got["E_READ_FAST_PJ"], got["E_READ_LOW_PJ"]) == (1.9, 2.0)
    assert (got["E_WRITE_FAST_PJ"], got["E_WRITE_LOW_PJ"]) == (2.1, 2.0)
    assert got["E_IDLE_PJ"] == 0.6
    assert got["T_TAP_SAE_NS"] == pytest.approx((0.35 + 0.37) / 2)
    assert got["TAU_WORDLINE_NS"] == pytest.approx(0.1) and got["T_DRIVER_NS"] == pytest.approx(0.18 - math.log(2) * 0.05)


def test_parameters_without_an_idle_cycle_raise():
    with pytest.raises(MeasureError):
        model.parameters(*block_figures(idle=False))


@pytest.mark.parametrize("mode, stop, edges", [("fast", 44.6, 4), ("low", 34.6, 3)])
def test_path_deck_runs_each_cycle_and_saves_what_the_figures_read(mode, stop, edges):
    text = model.path_deck("H", "N", 1 if mode == "fast" else 0, model.PATH_SCHEDULES[mode], [".ic SEQUENCER"])
    lines = text.split("\n")
    assert f".tran 50p {stop}n 0 1n uic" in lines and ".ic SEQUENCER" in lines
    clock = next(line for line in lines if line.startswith("VCLK "))
    assert clock.count("{vdd}") == 2 * edges
    # Q starts at 0000: each output latch's m low and mb high
    assert all(f".ic v(xdut.xq{b}.m)=0 v(xdut.xq{b}.mb)={{vdd}}" in text for b in range(4))
    saved = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    for name in ["i(vdd)", "v(clk)", "v(xdut.sae)", "v(xdut.wl15)", "v(xdut.wl14)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"]:
        assert name in saved


# ---- ngspice runs ---------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs `body` in sh."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(f"#!/bin/sh\n{body}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def test_ngspice_writes_the_deck_and_reports_its_cpu(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done; echo "ran $2"')
    folder, cpu = model.ngspice(tmp_path / "run", "* deck\n.end\n", "deck")
    assert (folder / "deck.sp").read_text() == "* deck\n.end\n"
    assert (folder / "deck.log").read_text() == "ran deck.sp\n"
    assert 0.0 < cpu < 60.0


def test_ngspice_that_fails_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(MeasureError, match="exit 3"):
        model.ngspice(tmp_path / "run", "* deck\n.end\n", "deck")
