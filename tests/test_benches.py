"""Tests of benches/gen_benches.py: the access, power, wake and sleep decks"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_benches  # noqa: E402
import stim  # noqa: E402


def deck_lines(name):
    return gen_benches.DECKS[name]().split("\n")


def source(lines, name):
    found = [x for x in lines if x.split()[:1] == [name]]
    assert len(found) == 1, f"{name} in the deck {len(found)} times"
    return found[0]


@pytest.mark.parametrize("name", ["access", "power", "wake", "sleep"])
def test_committed_deck_matches_its_generator(name):
    print(f"comparing benches/{name}.sp with its generator")
    assert (ROOT / "benches" / f"{name}.sp").read_text() == gen_benches.DECKS[name]()


@pytest.mark.parametrize("name", ["access", "power", "sleep"])
def test_awake_deck_starts_in_on_with_reset_released(name):
    lines = deck_lines(name)
    assert source(lines, "VRST_N") == "VRST_N rst_n_s 0 PWL(0.0000n {vdd})"
    assert ".ic v(xdut.vddp)=0" not in lines
    # the sequencer's six flip-flops and VDDP from .ic
    assert sum(x.startswith(".ic v(xdut.xseq.") for x in lines) == 6
    assert any(x.startswith(".ic v(xdut.vddp)={vdd}") for x in lines)


def test_access_deck_runs_at_the_default_reltol_with_steps_over_its_reads():
    lines = deck_lines("access")
    assert not [x for x in lines if x.startswith(".option")]
    window = source(lines, "VSTEPA")
    for a in stim.access_schedule():
        t = stim.edge_ns(a.edge)
        inside = f"{t - stim.ACCESS_WINDOW_NS[0] + stim.EDGE_NS:.4f}n 1" in window
        assert inside == (a.tag == "measure")
    # the run ends just after Q is read for the last idle cycle
    tran = next(x for x in lines if x.startswith(".tran"))
    assert tran.split()[2] == f"{stim.edge_ns(stim.access_schedule()[-1].edge + 1) - 0.2:.1f}n"


def test_wake_deck_releases_reset_before_edge_0_and_keeps_sleep_high_until_the_release():
    lines = deck_lines("wake")
    assert source(lines, "VRST_N") == "VRST_N rst_n_s 0 PWL(0.0000n 0 2.0000n 0 2.1000n {vdd})"
    assert stim.WAKE_RST_RELEASE_NS < stim.edge_ns(0)
    sleep = source(lines, "VSLEEP")
    releases, *_ = stim.wake_plan()
    assert sleep.startswith(f"VSLEEP sleep_s 0 PWL(0.0000n {{vdd}} {releases[0][0]:.4f}n {{vdd}}")
    assert ".ic v(xdut.vddp)=0" in lines
