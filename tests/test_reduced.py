"""Tests of benches/gen_reduced.py: the reduced circuit's decks"""
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_reduced  # noqa: E402
import stim  # noqa: E402

KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
             / "spice" / "sg13g2_stdcell.spice")
DECKS = ["split", "order", "disturb", "write"]


def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def lines_of(text, prefix):
    return [line for line in text.split("\n") if line.lower().startswith(prefix.lower())]


def subckts(text):
    """name -> (ports, body lines) of every .subckt in a netlist."""
    out, name = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            out[name] = ([w.lower() for w in words[2:]], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            out[name][1].append(words)
    return out


def nets(words):
    """The nets of one device or instance line."""
    if words[0][0].lower() == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return [w.lower() for w in plain[:-1]], plain[-1].lower()
    return [w.lower() for w in words[1:3]], None


def scope(ports, body):
    """Nets of a level and its instances, by instance name."""
    found, inst = set(ports), {}
    for words in body:
        if words[0].startswith("."):
            continue
        n, sub = nets(words)
        found.update(n)
        if sub:
            inst[words[0].lower()] = sub
    return found, inst


@pytest.fixture(scope="module")
def library():
    text = "\n".join((ROOT / "spice" / f).read_text() for f in
                     ("reduced.sp", "ctrl.sp", "dly.sp", "slice.sp", "precharge.sp", "wldrv.sp",
                      "wlclamp.sp", "predec.sp", "bitcell.sp", "footer.sp"))
    lib = subckts(text)
    kit = subckts(KIT_CELLS.read_text())
    lib["sg13g2_buf_1"] = kit["sg13g2_buf_1"]
    return lib


def resolve(path, top, library):
    """True if the hierarchical net `path` (xdut.xctl.ckw) exists."""
    found, inst = top
    *levels, net = path.lower().split(".")
    for name in levels:
        if name not in inst or inst[name] not in library:
            return False
        found, inst = scope(*library[inst[name]])
    return net in found


# ---- the operating point's starting guess -------------------------------------

@pytest.mark.parametrize("name", DECKS)
def test_every_nodeset_names_a_net_of_the_deck(name, library):
    text = deck(name)
    body = [line.split() for line in text.split("\n")[1:]
            if line.strip() and not line.startswith(("*", "."))]
    top = scope([], body)
    named = [m for line in lines_of(text, ".nodeset ") for m in re.findall(r"v\(([^)]+)\)=", line)]
    assert len(named) > 120
    missing = [n for n in named if not resolve(n, top, library)]
    assert missing == []


def test_resolve_finds_a_misspelt_net(library):
    top = scope([], [line.split() for line in deck("split").split("\n")
                     if line.startswith(("X", "V"))])
    assert resolve("xdut.xctl.ckw", top, library)
    assert resolve("xdut.xctl.xd1.m", top, library)
    assert resolve("xbclk.net1", top, library)
    assert not resolve("xdut.xctl.ckww", top, library)
    assert not resolve("xdut.xq.ckw", top, library)


def nodeset(name):
    out = {}
    for line in lines_of(deck(name), ".nodeset "):
        out.update(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    return out


@pytest.mark.parametrize("name, wel", [("split", 0), ("order", 1), ("disturb", 1), ("write", 1)])
def test_nodeset_follows_the_first_access(name, wel):
    guess = nodeset(name)
    high, low = "{vdd}", "0"
    assert guess["wel"] == (high if wel else low)
    assert guess["xdut.xctl.welb"] == (low if wel else high)
    # a write leaves the read gate's stack floating, so it gets no guess
    assert ("xdut.xctl.y1" in guess) == (not wel)
    assert guess["fastl"] == "{fast*vdd}" and guess["xdut.xctl.fastlb"] == "{(1-fast)*vdd}"
    assert guess["xdut.pre_n"] == low and guess["xdut.bl15"] == high and guess["xdut.wl15"] == low
    # no storage node: those are .ic
    assert not any(re.search(r"\.xc\d+_\d+\.", n) for n in guess)


def test_nodeset_takes_the_first_address():
    guess = nodeset("disturb")
    first = gen_reduced.DISTURB[0]
    assert guess["al0"] == ("{vdd}" if first[2] & 1 else "0")
    assert guess["d"] == ("{vdd}" if first[3] else "0")


# ---- time and step control ----------------------------------------------------

def tran(text):
    return lines_of(text, ".tran ")[0].split()


def test_reduced_edges_start_at_one_ns():
    assert [stim.reduced_edge_ns(k) for k in (0, 1, 11)] == [1.0, 11.0, 111.0]
    clk = lines_of(deck("order"), "VCLK ")[0]
    assert "0.9500n 0 1.0500n {vdd}" in clk and "10.9500n 0 11.0500n {vdd}" in clk


def test_split_ends_in_the_last_read_clk_high_phase():
    stop = float(tran(deck("split"))[2].rstrip("n"))
    last = stim.reduced_edge_ns(gen_reduced.SPLIT[-1][0])
    assert stop == pytest.approx(last + gen_reduced.SPLIT_END_AFTER_EDGE_NS)
    assert last + 2.1 < stop < last + stim.PERIOD_NS / 2


@pytest.mark.parametrize("name, accesses", [("order", gen_reduced.ORDER), ("disturb", gen_reduced.DISTURB),
                                            ("write", gen_reduced.WRITE)])
def test_other_decks_run_the_whole_last_cycle(name, accesses):
    stop = float(tran(deck(name))[2].rstrip("n"))
    assert stop == pytest.approx(stim.reduced_edge_ns(accesses[-1][0]) + stim.PERIOD_NS)


@pytest.mark.parametrize("name, reltol", [("split", None), ("order", "1e-4"), ("disturb", None), ("write", None)])
def test_solver_options(name, reltol):
    option = lines_of(deck(name), ".option ")
    assert len(option) == 1
    assert "method=gear" in option[0] and "klu" in option[0]
    assert re.search(r"reltol=(\S+)", option[0]) is None if reltol is None else f"reltol={reltol}" in option[0]


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_keeps_the_sense_ripple(name):
    text = deck(name)
    assert "\n".join(stim.sense_steps(f"{gen_reduced.DUT}.xctl.")) in text


def test_read_probe_only_in_split_and_loads_nothing():
    text = deck("split")
    users = [line for line in text.split("\n") if re.search(r"\bstepd\b", line) and not line.startswith("*")]
    assert [line.split()[0] for line in users] == ["BSTEPD", "CSTEPD"]
    assert sorted(set(re.findall(r"V\((\w+)\)", users[0]))) == ["clk", "sae"]
    assert f"{gen_reduced.READ_RIPPLE_GHZ}e9" in users[0]
    for name in ("order", "disturb", "write"):
        assert "stepd" not in deck(name)


@pytest.mark.parametrize("name", DECKS)
def test_saved_vectors_are_the_written_ones(name):
    text = deck(name)
    saved = lines_of(text, ".save ")[0].split()[1:]
    written = lines_of(text, "wrdata ")[0].split()[2:]
    assert saved == written
