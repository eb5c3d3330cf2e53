"""Tests of benches/stim.py: the schedules the benches are typed from."""
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stim  # noqa: E402


def reads(acc, tag=None):
    return [a for a in acc if a.op == "r" and (tag is None or a.tag == tag)]


def test_edges():
    assert [stim.edge_ns(k) for k in (0, 1, 7)] == [5.0, 15.0, 75.0]


def test_pattern_word_by_hand():
    # row 15, mux 3: bits 0..3 on columns 3, 7, 11, 15 -> (15 + col + col div 4) mod 2 = 0, 1, 0, 1
    assert stim.pattern_word(stim.word_addr(15, 3)) == 0b1010


# ---- checker -----------------------------------------------------------------

def test_checker_words_cover_every_row_once_and_every_mux_four_times():
    w = stim.checker_words()
    assert len(w) == len(set(w)) == 16
    assert sorted(a >> 2 for a in w) == list(range(16))
    assert Counter(a & 3 for a in w) == {0: 4, 1: 4, 2: 4, 3: 4}


def test_checker_words_tie_no_row_address_bits_to_the_mux():
    # each (row mod 4, mux) and each (row div 4, mux) pair once: a row address
    # line shorted to a mux line cannot read back right
    w = stim.checker_words()
    assert len({((a >> 2) % 4, a & 3) for a in w}) == 16
    assert len({((a >> 2) // 4, a & 3) for a in w}) == 16


def test_checker_schedule_one_access_an_edge():
    acc = stim.checker_schedule()
    first = stim.AWAKE_FIRST_EDGE
    assert first >= 1                      # edge 0 is left for the awake deck to settle
    assert [a.edge for a in acc] == list(range(first, first + 64))
    assert len(reads(acc, "pass")) == 32
    assert len([a for a in acc if a.op == "w"]) == 32


def test_checker_reads_expect_what_was_written():
    mem = {}
    for a in stim.checker_schedule():
        if a.op == "w":
            mem[a.addr] = a.data
        else:
            assert a.tag == "pass" and a.data == mem[a.addr]


def test_checker_every_read_differs_from_the_read_before():
    r = reads(stim.checker_schedule())
    for prev, a in zip(r, r[1:]):
        assert a.data != prev.data, (prev, a)


def test_array_after_one_write_by_hand():
    # row 3, mux 2: bits 0..3 on columns 2, 6, 10, 14
    bits = stim.array_after([stim.Access(1, "w", stim.word_addr(3, 2), 0b1001)])
    ones = [(r, c) for r in range(16) for c in range(16) if bits[r][c]]
    assert ones == [(3, 2), (3, 14)]


def test_array_after_keeps_the_start_and_the_last_write():
    start = [[0] * 16 for _ in range(16)]
    start[0][0] = 1
    acc = [stim.Access(1, "w", stim.word_addr(5, 1), 0b1111), stim.Access(2, "r", stim.word_addr(5, 1), 0b1111),
           stim.Access(3, "w", stim.word_addr(5, 1), 0b0100)]
    bits = stim.array_after(acc, start)
    assert bits[0][0] == 1 and start[5][9] == 0          # the start is not changed
    assert [bits[5][4 * b + 1] for b in range(4)] == [0, 0, 1, 0]


def test_checker_leaves_the_inverse_in_its_words_and_the_background_elsewhere():
    bits = stim.array_after(stim.checker_schedule())
    words = stim.checker_words()
    for addr in range(64):
        row, mux = addr >> 2, addr & 3
        word = sum(bits[row][4 * b + mux] << b for b in range(4))
        if addr in words:
            assert word == stim.checker_data(words.index(addr)) ^ 0xF
        else:
            assert word == 0


# ---- access ------------------------------------------------------------------

def test_access_measured_reads_switch_every_bit_both_ways():
    acc = stim.access_schedule()
    bits = stim.access_background()
    mem = {addr: sum(bits[addr >> 2][4 * b + (addr & 3)] << b for b in range(4)) for addr in range(64)}
    q, seen = stim.ACCESS_Q_START, []
    for a in acc:
        if a.op == "w":
            mem[a.addr] = a.data
        elif a.op == "r":
            assert a.data == mem[a.addr]
            if a.tag == "measure":
                seen.append((q, a.data))
            q = a.data
    assert len(seen) == 2
    for b in range(4):
        assert [((old >> b) & 1, (new >> b) & 1) for old, new in seen] == [(0, 1), (1, 0)]


def test_access_idle_cycles_toggle_fast_both_ways():
    acc = stim.access_schedule()
    hold = [a for a in acc if a.tag == "hold"]
    assert hold and all(a.op == "n" for a in hold)
    assert hold[0].edge == reads(acc, "measure")[-1].edge + 1 and acc[-1] == hold[-1]
    f = [1] + [a.fast for a in hold]
    assert (1, 0) in zip(f, f[1:]) and (0, 1) in zip(f, f[1:]) and f[-1] == 1


# ---- access: step control over the measured reads --------------------------

def pwl_level(line, t_ns):
    """The value of a PWL source line at t_ns (linear between its points)."""
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    pts = [(float(t.rstrip("n")), float(v)) for t, v in zip(body[::2], body[1::2])]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t_ns <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t_ns - t0) / (t1 - t0)
    return pts[-1][1]


def test_access_steps_cover_each_measured_read_only():
    measured = [a.edge for a in stim.access_schedule() if a.tag == "measure"]
    lines = stim.access_steps(measured)
    window = next(x for x in lines if x.startswith("VSTEPA"))
    before, after = stim.ACCESS_WINDOW_NS
    assert (before, after) == (0.1, 3.5)
    for e in measured:
        t = stim.edge_ns(e)
        assert pwl_level(window, t - before - 0.01) == 0
        assert pwl_level(window, t - before + stim.EDGE_NS) == 1
        assert pwl_level(window, t + after) == 1
        assert pwl_level(window, t + after + stim.EDGE_NS + 0.01) == 0
    hold = [a.edge for a in stim.access_schedule() if a.tag == "hold"]
    assert all(pwl_level(window, stim.edge_ns(e) + 1.0) == 0 for e in hold)
    assert any("V(stepa)" in x and f"{stim.ACCESS_RIPPLE_GHZ}e9" in x for x in lines)


# ---- power -------------------------------------------------------------------

def test_power_alternates_write_and_read_of_each_word():
    acc = stim.power_schedule()
    assert [a.edge for a in acc] == list(range(stim.AWAKE_FIRST_EDGE, stim.AWAKE_FIRST_EDGE + len(acc)))
    for w, r in zip(acc[::2], acc[1::2]):
        assert (w.op, r.op) == ("w", "r") and (w.addr, w.data) == (r.addr, r.data) and w.tag == r.tag
    assert acc[-1].op == "w" and acc[-1].tag == "next"


def test_power_averages_pairs_after_the_first_and_both_data_alike():
    acc = stim.power_schedule()
    words = stim.checker_words()
    averaged = [a for a in acc if a.tag == "power"]
    assert [a.tag for a in acc[:2]] == ["lead", "lead"] and acc[2:-1] == averaged
    writes = [a for a in averaged if a.op == "w"]
    assert len(writes) == stim.POWER_PAIRS == 8
    assert [a.addr for a in writes] == words[1:9] and acc[-1].addr == words[9]
    assert Counter(a.data for a in writes) == {0b0101: 4, 0b1010: 4}


# ---- wake --------------------------------------------------------------------

RELEASES, WAKE_ACC, SLEEP_EDGE, STOP_EDGE, RESTART_EDGE = stim.wake_plan()


@pytest.mark.parametrize("n", [0, 1])
def test_wake_refused_writes_of_other_data_come_before_the_reads(n):
    t_rel, tag = RELEASES[n]
    wake_reads = reads(WAKE_ACC, tag)
    assert len(wake_reads) >= 2
    assert {a.addr for a in wake_reads} == {stim.WAKE_WORD}
    assert len({a.data for a in wake_reads}) == 1
    want = wake_reads[0].data
    after = [a for a in WAKE_ACC if t_rel < stim.edge_ns(a.edge) < stim.edge_ns(wake_reads[0].edge)]
    assert after and all(a.tag == "refused" and a.op == "w" and a.addr == stim.WAKE_WORD for a in after)
    assert all(a.data ^ want == 0xF for a in after)    # every bit differs: a write let through shows
    assert stim.edge_ns(after[0].edge) - t_rel < stim.PERIOD_NS   # presented from the first edge on


def test_wake_reads_expect_the_data_from_before_the_sleep():
    (t1, tag1), (t2, tag2) = RELEASES
    assert {a.data for a in reads(WAKE_ACC, tag1)} == {stim.pattern_word(stim.WAKE_WORD)}
    # the write at the edge that sees SLEEP completes in DRAIN
    before = [a for a in WAKE_ACC if a.op == "w" and a.tag != "refused" and a.edge <= SLEEP_EDGE]
    assert {a.data for a in reads(WAKE_ACC, tag2)} == {before[-1].data}
    assert before[-1].data != stim.pattern_word(stim.WAKE_WORD)
    assert max(a.edge for a in reads(WAKE_ACC, tag1)) < SLEEP_EDGE < STOP_EDGE < RESTART_EDGE
    assert stim.edge_ns(RESTART_EDGE) < t2 < stim.edge_ns(RESTART_EDGE + 1)
    sleeping = (STOP_EDGE, RESTART_EDGE)
    assert not [a for a in WAKE_ACC if sleeping[0] < a.edge <= sleeping[1]]


def test_wake_one_more_read_could_not_pass():
    # a read at the edge after the last starts 49.5 ns after the release, so
    # with any access over 0.5 ns it misses the 50 ns limit
    for t_rel, tag in RELEASES:
        wake_reads = reads(WAKE_ACC, tag)
        assert len(wake_reads) == stim.WAKE_READS
        assert stim.edge_ns(wake_reads[-1].edge + 1) - t_rel == pytest.approx(49.5)


def test_wake_sleep_entry_takes_a_write_then_no_access():
    sleep_entry = [a for a in WAKE_ACC if a.edge in (SLEEP_EDGE, STOP_EDGE)]
    assert [(a.edge, a.op) for a in sleep_entry] == [(SLEEP_EDGE, "w"), (STOP_EDGE, "n")]
    assert STOP_EDGE == SLEEP_EDGE + 1


def test_early_ripple_runs_from_the_read_gate_until_the_outputs_resolve():
    outputs = ([("so0", "sob0"), ("so1", "sob1")], "sae")
    plain = stim.sense_steps("xdut.xctl.", outputs=outputs)
    early = stim.sense_steps("xdut.xctl.", outputs=outputs, early=True)
    assert early[:len(plain)] == plain
    window = next(line for line in early if line.startswith("BSTEPY "))
    assert "(1 - tanh(20 * (V(xdut.xctl.y)" in window and "V(xdut.xctl.x)" not in window
    assert "tanh(100 * (V(sae) - 0.9 * {vdd})" in window
    assert "tanh(100 * (abs(V(so1) - V(sob1)) - 0.8 * {vdd})" in window
    assert "RSTEPF stepy stepf 100" in early
    assert any(line.startswith("BSTEPE stepe 0 V = V(stepf) * sin(") and "3.125e9" in line for line in early)
    with pytest.raises(ValueError):
        stim.sense_steps("xdut.xctl.", early=True)


def test_only_the_checker_carries_the_early_ripple():
    benches = Path(__file__).resolve().parent.parent / "benches"
    decks = {name: (benches / f"{name}.sp").read_text() for name in ("checker", "access", "split")}
    assert "BSTEPE" in decks["checker"]
    assert "BSTEPE" not in decks["access"] and "BSTEPE" not in decks["split"]
