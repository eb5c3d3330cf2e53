#!/usr/bin/env python3
"""MIYO model bench."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))
import stim  # noqa: E402
import gen_array  # noqa: E402
import gen_reduced  # noqa: E402
from core_deck import core_lines  # noqa: E402
from measure import (MeasureError, Table, clock_edge, crossing_into, integrate, level,  # noqa: E402
                     one_crossing, word_valid_time)

MACRO_LEVELS = ["spice/rowdec.sp", "spice/array.sp", "spice/core.sp", "spice/miyo.sp"]
MODEL_SOURCES = ["model/miyo_model.sv", "rtl/miyo_wake.sv", "model/tb_access.sv"]
MODES = {"fast": 1, "low": 0}

# sense deck: one CLK edge, six bits' data lines set apart by two splits or resolved
SENSE_EDGE_NS = 1.0
SENSE_STOP_NS = 4.0
SENSE_SPLITS_MV = (100.0, 400.0)
# bit b: (split, the value read); bits 0 and 1 read 1 and 0 at the small split
# bits 4 and 5 start resolved (one line at 0): SO or SOB is up before SAE
SENSE_BITS = [(SENSE_SPLITS_MV[0], 1), (SENSE_SPLITS_MV[0], 0),
              (SENSE_SPLITS_MV[1], 1), (SENSE_SPLITS_MV[1], 0), (None, 1), (None, 0)]

# flip deck: each data line swept slowly down while the other stays at VDD
FLIP_SWEEP_NS = 100.0

# bitline deck: a current pulse into each side of column 0
PULSE_UA = 10.0
PULSE_NS = 1.0
PULSE_EDGE_NS = 0.01
PULSES = {"bl": (1.0, "v(dl)"), "blb": (4.0, "v(dlb)")}   # start ns, node read
SETTLE_NS = 0.5
BITLINE_STOP_NS = 6.0

# sleep deck: from the operating point in reset, a short run, its mean current
SLEEP_STOP_NS = 2.0
SLEEP_WINDOW_NS = (1.0, 2.0)

# the split's slope is taken from here to SAE
SLOPE_FROM_MV = 30.0

# the path run: energy windows around each edge
ENERGY_BEFORE_EDGE_NS = 0.5


def includes(header, netlist, levels):
    return [f".include {header}", f".include {netlist}"] + [f".include {ROOT / f}" for f in levels]


def control(datafile, save):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {datafile} " + " ".join(save), ".endc", ".end"]


# ---- decks ------------------------------------------------------------------

# path decks: the core behind the header (no sequencer wake).  The far-end
# word is read as 1111 and a word of another row as 0000, so every Q bit
# switches both ways, and a write that flips two cells follows.  The fast
# deck adds an idle cycle for E_IDLE, which does not depend on the mode.  Q
# starts at 0000 from the output latches' .ic.
PATH_ACCESSES = [stim.Access(0, "r", stim.ACCESS_FAR, 0xF, tag="measure"),
                 stim.Access(1, "r", stim.ACCESS_NEAR, 0x0, tag="measure"),
                 stim.Access(2, "w", stim.ACCESS_FAR, 0b0101)]
PATH_SCHEDULES = {"fast": PATH_ACCESSES + [stim.Access(3, "n", stim.ACCESS_FAR)], "low": PATH_ACCESSES}
PATH_Q_START = 0x0
PATH_NODES = {"clk": "v(clk)", "ckw": "v(xdut.xctl.ckw)", "taps": "v(xdut.xctl.taps)",
              "tapl": "v(xdut.xctl.tapl)", "sae": "v(xdut.sae)", "wlen": "v(xdut.wlen)"}
PATH_BIT = 3                 # bit 3's column 15 is the far end of the wordline

# In Icarus the model first wakes from reset, so the deck's edge k is its edge
# k + MODEL_FIRST_EDGE.
MODEL_FIRST_EDGE = stim.FIRST_ACCESS_EDGE

def path_reads(schedule=None):
    """(edge, address, word) of each read of a path deck."""
    schedule = PATH_ACCESSES if schedule is None else schedule
    return [(a.edge, a.addr, a.data) for a in schedule if a.op == "r"]


def path_bits(schedule=None):
    """The array for the path decks: the read words as the schedule gives
    them, every other cell holding the complement of its row's read word, so
    that it leaks from the line the read expects high."""
    bits = [[0] * 16 for _ in range(16)]
    for _edge, addr, word in path_reads(schedule):
        row, mux = addr >> 2, addr & 3
        for c in range(16):
            b = (word >> (c // 4)) & 1
            bits[row][c] = b if c % 4 == mux else 1 - b
    return bits


def path_memory(schedule=None):
    """The 64 words that the path decks' array holds at the start."""
    bits = path_bits(schedule)
    return [sum(bits[a >> 2][4 * b + (a & 3)] << b for b in range(4)) for a in range(64)]


def path_pins(schedule):
    """Each input pin's level over the run: the first access's from the
    start, each later one's from SETUP_NS ahead of its edge."""
    pins = {}
    for a in schedule:
        levels = {"CE": int(a.op != "n"), "WE": int(a.op == "w")}
        levels.update({p: (a.addr >> (5 - i)) & 1 for i, p in enumerate(stim.ADDR_PINS)})
        if a.op == "w" or a is schedule[0]:
            levels.update({p: (a.data >> (3 - i)) & 1 if a.op == "w" else 0
                           for i, p in enumerate(stim.DATA_PINS)})
        for p, v in levels.items():
            if a is schedule[0]:
                pins[p] = stim.Pwl(v)
            else:
                pins[p].set(stim.edge_ns(a.edge) - stim.SETUP_NS, v)
    return pins


def path_stop_ns(schedule):
    """A path deck ends just after its last cycle's energy window."""
    return stim.edge_ns(schedule[-1].edge + 1) - ENERGY_BEFORE_EDGE_NS + 0.1


def path_deck(header, netlist, fast, schedule, sequencer_ic):
    """The schedule on the core and the header, internal nodes saved."""
    stop = path_stop_ns(schedule)
    bench = stim.Bench("", stop)
    bench.run_clock(0, schedule[-1].edge)
    L = core_lines("MIYO model: the read path in place, on the core behind the header", header, netlist,
                   bench.clock_source(), path_pins(schedule), fast=fast, sequencer_reset=False)

    # The state before edge 0: the cells, the output latches, and the
    # sequencer in ON (left to the operating point, it sat in OFF and stepped
    # to ON inside the energy windows).  Holding the precharged lines as well
    # made the operating point cheaper with KLU, but then gmin stepping failed
    # with Sparse at ss.
    L += gen_array.ic_lines(path_bits(schedule), path="xdut.xarr")
    for b in range(4):
        m, mb = ("{vdd}", "0") if (PATH_Q_START >> b) & 1 else ("0", "{vdd}")
        L.append(f".ic v(xdut.xq{b}.m)={m} v(xdut.xq{b}.mb)={mb} v(xdut.xq{b}.sn)={{vdd}} "
                 f"v(xdut.xq{b}.rn)={{vdd}} v(xdut.xq{b}.isob)={{vdd}}")
    L += sequencer_ic

    # The rest starts at 0 V and settles before edge 0 (the first read moves
    # by about 10 ps), which saves the operating point's gmin stepping.
    L.append(f".tran 50p {stop:.1f}n 0 1n uic")
    save = ["v(vdd)", "v(vddp)", "i(vdd)"] + list(PATH_NODES.values())
    save += [f"v(xdut.wl{addr >> 2})" for addr in dict.fromkeys(a for _e, a, _w in path_reads(schedule))]
    save += [f"v(xdut.dl{PATH_BIT})", f"v(xdut.dlb{PATH_BIT})",
             f"v(xdut.so{PATH_BIT})", f"v(xdut.sob{PATH_BIT})"]
    save += [f"v({q.lower()})" for q in stim.Q_PINS]
    return "\n".join(L + control("path.dat", save)) + "\n"


def sense_deck(header, netlist):
    """Sense latch and output: the control block fires SAE once into six slices
    and six data outputs; each bit's data lines (and column 0's bitlines,
    which the mux joins to them until SAE) start a set split apart."""
    L = ["* MIYO model: sense latch and output", *includes(header, netlist, ["spice/precharge.sp"]),
         ".param fast=1",
         "VDD vdd 0 {vdd}", "VBUF vbuf 0 {vdd}",
         f"VCLK clk_s 0 PWL(0 0 {SENSE_EDGE_NS - 0.05:.3f}n 0 {SENSE_EDGE_NS + 0.05:.3f}n {{vdd}})",
         "XBCLK clk clk_s vbuf 0 sg13g2_buf_2",
         "VHI hi_s 0 {vdd}",
         "XBHI hi hi_s vbuf 0 sg13g2_buf_1",
         "VLO lo_s 0 0",
         "XBLO lo lo_s vbuf 0 sg13g2_buf_1",
         "XCTL clk hi lo hi hi hi 0 lck wlen colen pre_n wden sae vdd 0 ctrl",
         "XCOL lo lo colen y0 y1 y2 y3 yb0 yb1 yb2 yb3 vdd 0 predec"]
    ic = []
    for b, (split, value) in enumerate(SENSE_BITS):
        bl, blb = f"bl{b}", f"blb{b}"
        L.append(f"XS{b} {bl} vdd vdd vdd {blb} vdd vdd vdd y0 0 0 0 yb0 vdd vdd vdd vdd 0 0 0 "
                 f"sae so{b} sob{b} dl{b} dlb{b} vdd 0 slice")
        for r in range(16):
            L.append(f"XC{b}_{r} {bl} {blb} 0 vdd 0 0 bitcell")
            ic.append(f"v(xc{b}_{r}.q)={'{vdd}' if r % 2 else '0'} v(xc{b}_{r}.qb)={'0' if r % 2 else '{vdd}'}")
        L.append(f"CBL{b} {bl} 0 {gen_array.BL_FF:.3f}f")
        L.append(f"CBLB{b} {blb} 0 {gen_array.BL_FF:.3f}f")
        low = "0" if split is None else f"{{vdd-{split / 1000:.4f}}}"
        hi_node, lo_nodes = (f"dl{b}", [f"dlb{b}", blb]) if value else (f"dlb{b}", [f"dl{b}", bl])
        ic.append(f"v({hi_node})={{vdd}} v({bl if value else blb})={{vdd}} "
                  + " ".join(f"v({n})={low}" for n in lo_nodes))
        # the output latch starts on the other value
        m, mb = ("0", "{vdd}") if value else ("{vdd}", "0")
        so = "{vdd}" if split is None and value else "0"
        sob = "{vdd}" if split is None and not value else "0"
        ic.append(f"v(xq{b}.m)={m} v(xq{b}.mb)={mb} v(so{b})={so} v(sob{b})={sob}")
        L.append(f"XQ{b} so{b} sob{b} sae 0 q{b} vdd vdd 0 dout")
        L += stim.q_load(f"Q{b}")
    L += [".ic " + x for x in ic]

    L.append(f".tran 10p {SENSE_STOP_NS}n 0 0.02n")
    save = ["v(vdd)", "v(clk)", "v(sae)"] + [f"v({n}{b})" for b in range(len(SENSE_BITS))
                                             for n in ("so", "sob", "q")]
    return "\n".join(L + control("sense.dat", save)) + "\n"


def flip_deck(header, netlist):
    """The sense amplifier's output inverters, its latch off: DLB of slice A
    and DL of slice B swept down slowly from VDD, the other line held at VDD."""
    L = ["* MIYO model: the split at which SO or SOB flips with SAE low",
         *includes(header, netlist, ["spice/precharge.sp"]),
         "VDD vdd 0 {vdd}",
         f"VSWEEP sweep 0 PWL(0 {{vdd}} 1n {{vdd}} {FLIP_SWEEP_NS + 1:.1f}n 0)",
         "XA vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd 0 0 0 0 soa soba vdd sweep vdd 0 slice",
         "XB vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd 0 0 0 0 sob_ sobb sweep vdd vdd 0 slice",
         f".tran 0.1n {FLIP_SWEEP_NS + 1:.1f}n"]
    return "\n".join(L + control("flip.dat", ["v(vdd)", "v(sweep)", "v(soa)", "v(sobb)"])) + "\n"


def bitline_deck(header, netlist):
    """Column 0 of one slice with its 16 cells and wire, the mux on and
    precharge off: a known charge drawn from each side gives the capacitance
    at the sense input."""
    L = ["* MIYO model: bitline capacitance", *includes(header, netlist, []),
         "VDD vdd 0 {vdd}",
         "XS bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 so sob dl dlb vdd 0 slice"]
    ic = []
    for c in range(4):
        for r in range(16):
            L.append(f"XC{r}_{c} bl{c} blb{c} 0 vdd 0 0 bitcell")
            one = gen_reduced.stored(r, c)
            ic.append(f"v(xc{r}_{c}.q)={'{vdd}' if one else '0'} v(xc{r}_{c}.qb)={'0' if one else '{vdd}'}")
        L.append(f"CBL{c} bl{c} 0 {gen_array.BL_FF:.3f}f")
        L.append(f"CBLB{c} blb{c} 0 {gen_array.BL_FF:.3f}f")
        ic.append(f"v(bl{c})={{vdd}} v(blb{c})={{vdd}}")
    ic.append("v(dl)={vdd} v(dlb)={vdd}")
    for side, (start, _node) in PULSES.items():
        L.append(f"I{side.upper()} {side}0 0 PULSE(0 {PULSE_UA}u {start}n {PULSE_EDGE_NS}n "
                 f"{PULSE_EDGE_NS}n {PULSE_NS}n 100n)")
    L += [".ic " + x for x in ic]
    L.append(f".tran 10p {BITLINE_STOP_NS}n 0 0.02n")
    save = ["v(vdd)", "v(dl)", "v(dlb)"]
    return "\n".join(L + control("bitline.dat", save)) + "\n"


def sleep_deck(header, netlist):
    """The macro held in reset with SLEEP high and CLK low: header off, clamps
    and isolation on, VDDP discharged."""
    L = ["* MIYO model: sleep current at the operating point", *includes(header, netlist, MACRO_LEVELS),
         "VDD vdd 0 {vdd}", "VBUF vbuf 0 {vdd}", "VHI hi_s 0 {vdd}", "VLO lo_s 0 0",
         "XBHI hi hi_s vbuf 0 sg13g2_buf_1", "XBLO lo lo_s vbuf 0 sg13g2_buf_1",
         "XDUT lo lo lo lo lo lo lo lo lo lo lo lo lo q3 q2 q1 q0 lo hi lo ready vdd 0 miyo"]
    for q in stim.Q_PINS:
        L += stim.q_load(q)
    bits = [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)]
    # the operating point with the cells and VDDP held by .ic, then a short run
    # on from it; a floating VDDP left the operating point unsolved at ss
    L += gen_array.ic_lines(bits)
    L.append(".ic v(xdut.vddp)=0")

    # The first Newton attempt fails here only after its 100 iterations; gmin
    # stepping straight away reaches the same operating point sooner.
    L.append(".option noopiter")
    L.append(f".tran 0.1n {SLEEP_STOP_NS}n")
    return "\n".join(L + control("sleep.dat", ["v(vdd)", "v(xdut.vddp)", "i(vdd)"])) + "\n"


# ---- measurements -----------------------------------------------------------

def rise(table, name, t0, t1, vdd):
    return one_crossing(table, name, 0.5, True, t0, t1, vdd)


def path(table, reads=None):
    """Clock-path, wordline and bitline figures of one mode's path run, each
    the mean over its reads (ns): t_clock CLK to CKW, t_taps and t_tapl CKW to
    each tap, t_sae_after_taps and t_sae_after_tapl SAE after each tap, t_wlen
    CKW to WLEN, t_wordline WLEN to the read row's wordline, all at 50%;
    slope_v_ns the split's rise at the sense input between SLOPE_FROM_MV and
    SAE, onset_ns where that line meets zero after the wordline; split_mv the
    smallest split as SAE crosses 50%."""
    reads = path_reads() if reads is None else reads
    vdd = table.supply()
    out = {k: [] for k in ("t_clock", "t_taps", "t_tapl", "t_sae_after_taps", "t_sae_after_tapl",
                           "t_wlen", "t_wordline", "slope_v_ns", "onset_ns", "split_mv")}
    dl, dlb = f"v(xdut.dl{PATH_BIT})", f"v(xdut.dlb{PATH_BIT})"
    for edge, addr, word in reads:
        t0 = (stim.edge_ns(edge) - 0.5) * 1e-9
        t1 = t0 + stim.PERIOD_NS / 2 * 1e-9
        t = {k: rise(table, n, t0, t1, vdd) for k, n in PATH_NODES.items()}
        t["wl"] = rise(table, f"v(xdut.wl{addr >> 2})", t0, t1, vdd)
        out["t_clock"].append(t["ckw"] - t["clk"])
        out["t_taps"].append(t["taps"] - t["ckw"])
        out["t_tapl"].append(t["tapl"] - t["ckw"])
        out["t_sae_after_taps"].append(t["sae"] - t["taps"])
        out["t_sae_after_tapl"].append(t["sae"] - t["tapl"])
        out["t_wlen"].append(t["wlen"] - t["ckw"])
        out["t_wordline"].append(t["wl"] - t["wlen"])
        high, low = (dl, dlb) if (word >> PATH_BIT) & 1 else (dlb, dl)
        split = [a - b for a, b in zip(table[high], table[low])]
        k_sae = next(i for i, x in enumerate(table.t) if x >= t["sae"])
        k_from = next((i for i in range(k_sae) if table.t[i] >= t["wl"] and split[i] >= SLOPE_FROM_MV / 1e3), None)
        if k_from is None:
            raise MeasureError(f"the split at edge {edge} never reaches {SLOPE_FROM_MV} mV before SAE")
        at_sae = table.at(high, t["sae"]) - table.at(low, t["sae"])
        slope = (at_sae - split[k_from]) / (t["sae"] - table.t[k_from])
        if not slope > 0:
            raise MeasureError(f"the split at edge {edge} does not grow toward SAE")
        out["slope_v_ns"].append(slope * 1e-9)
        out["onset_ns"].append((table.t[k_from] - split[k_from] / slope - t["wl"]) * 1e9)
        out["split_mv"].append(at_sae * 1e3)
    res = {k: sum(v) / len(v) * (1 if k in ("slope_v_ns", "onset_ns") else 1e9)
           for k, v in out.items() if k != "split_mv"}
    res["split_mv"] = min(out["split_mv"])
    return res


def path_access(table, schedule=None, start=PATH_Q_START):
    """t_access_ns as the access bench measures it (benches/measure.py's
    access): CLK at 50% to the last Q bit within 10% of its expected rail,
    each bit crossing in its expected direction, the slowest of the measured
    reads.  A bit that changes must start on its old rail, the word of the
    read before or `start` for the first."""
    schedule = PATH_ACCESSES if schedule is None else schedule
    vdd = table.supply()
    worst, previous = None, start
    for a in schedule:
        if a.op != "r":
            continue
        if a.tag == "measure":
            t_edge = clock_edge(table, a.edge, vdd)
            for i, q in enumerate(stim.Q_PINS):
                old, new = (previous >> (3 - i)) & 1, (a.data >> (3 - i)) & 1
                if old != new and level(table.at(f"v({q})", t_edge), vdd) != old:
                    raise MeasureError(f"{q} is not on its old rail at the read at edge {a.edge}")
            t = word_valid_time(table, a.edge, a.data, vdd, t_from=t_edge) - t_edge
            worst = t if worst is None else max(worst, t)
        previous = a.data
    if worst is None:
        raise MeasureError("the schedule has no measured read")
    return worst * 1e9


def wordline_fit(t_fast_ns, t_low_ns):
    """(T_DRIVER, TAU_WORDLINE) from WLEN-to-wordline times on two legs and on one:
    t = T_DRIVER + ln 2 * TAU / legs."""
    tau = 2 * (t_low_ns - t_fast_ns) / math.log(2)
    if tau <= 0:
        raise MeasureError(f"the wordline is no faster on two legs ({t_fast_ns:.3f} ns) "
                           f"than on one ({t_low_ns:.3f} ns)")
    return 2 * t_fast_ns - t_low_ns, tau


def sense(table, bits=None):
    """Latch and output times (ns) of the sense run, by the value read.
    Returns ({value: [(split_mv, t_latch, t_out), ...]}, {value: t_direct}):
    t_latch is SAE to SO (a 1) or SOB (a 0) at 50%, t_out that to Q entering
    its rail's 10% band; t_direct SAE to Q where the data lines start resolved."""
    bits = SENSE_BITS if bits is None else bits
    vdd = table.supply()
    t_sae = rise(table, "v(sae)", table.t[0], table.t[-1], vdd)
    latch, direct = {1: [], 0: []}, {}
    for b, (split, value) in enumerate(bits):
        if split is None:
            t_q = crossing_into(table, f"v(q{b})", t_sae, table.t[-1], value, vdd)
            if t_q is None or t_q <= t_sae:
                raise MeasureError(f"q{b} does not reach its rail after SAE")
            direct[value] = (t_q - t_sae) * 1e9
            continue
        node = f"v(so{b})" if value else f"v(sob{b})"
        t_so = rise(table, node, t_sae, table.t[-1], vdd)
        t_q = crossing_into(table, f"v(q{b})", t_so, table.t[-1], value, vdd)
        if t_q is None or t_q <= t_so:
            raise MeasureError(f"q{b} does not reach its rail after the sense")
        latch[value].append((split, (t_so - t_sae) * 1e9, (t_q - t_so) * 1e9))
    if set(direct) != {0, 1}:
        raise MeasureError("the sense run has no resolved bit of each value")
    return latch, direct


def flip(table):
    """{value: split_mv} at which SO (a 1) or SOB (a 0) crosses 50% as its
    data line is swept down with SAE low."""
    vdd = table.supply()
    out = {}
    for value, node in ((1, "v(soa)"), (0, "v(sobb)")):
        t = one_crossing(table, node, 0.5, True, table.t[0], table.t[-1], vdd)
        out[value] = (vdd - table.at("v(sweep)", t)) * 1e3
    return out


def latch_fit(points):
    """(TAU, SWING_MV, T_OUT) from latch times at two or more splits:
    t_latch = TAU * ln(SWING / split), fitted to the smallest and the largest
    split; T_OUT their mean output time."""
    pts = sorted(points)
    if len(pts) < 2 or pts[0][0] == pts[-1][0]:
        raise MeasureError("the latch fit needs two different splits")
    (s1, t1, _), (s2, t2, _) = pts[0], pts[-1]
    tau = (t1 - t2) / math.log(s2 / s1)
    if tau <= 0:
        raise MeasureError("the latch is no faster at the larger split")
    swing = s1 * math.exp(t1 / tau)
    return tau, swing, sum(p[2] for p in pts) / len(pts)


def bitline(table):
    """The mean of both sides' capacitance at the sense input in fF: the
    pulse's charge over the drop it leaves."""
    charge = PULSE_UA * 1e-6 * (PULSE_NS + PULSE_EDGE_NS) * 1e-9
    caps = []
    for start, node in PULSES.values():
        drop = table.at(node, (start - 0.05) * 1e-9) - table.at(node, (start + PULSE_NS + SETTLE_NS) * 1e-9)
        if drop <= 0:
            raise MeasureError(f"{node} does not fall under its current pulse")
        caps.append(charge / drop * 1e15)
    return sum(caps) / len(caps)


def energies(table, schedule, kinds="wr"):
    """Mean energy a cycle (pJ) of a path run's writes (e_write_pj), reads
    (e_read_pj) and idle cycles (e_idle_pj), each cycle from
    ENERGY_BEFORE_EDGE_NS ahead of its edge to as long ahead of the next, and
    the mean power over all its cycles (power_uw).  Every kind of cycle in
    `kinds` must be there."""
    vdd = table.supply()
    sums = {"w": [], "r": [], "n": []}
    for a in schedule:
        t0 = (stim.edge_ns(a.edge) - ENERGY_BEFORE_EDGE_NS) * 1e-9
        t1 = t0 + stim.PERIOD_NS * 1e-9
        sums[a.op].append(-integrate(table.t, table["i(vdd)"], t0, t1) * vdd * 1e12)
    for op in kinds:
        if not sums[op]:
            raise MeasureError(f"the path run has no cycle of kind '{op}'")
    window = (stim.edge_ns(schedule[0].edge) - ENERGY_BEFORE_EDGE_NS,
              stim.edge_ns(schedule[-1].edge + 1) - ENERGY_BEFORE_EDGE_NS)
    total = sum(sum(e) for e in sums.values())
    names = {"w": "e_write_pj", "r": "e_read_pj", "n": "e_idle_pj"}
    out = {names[op]: sum(e) / len(e) for op, e in sums.items() if e}
    out["power_uw"] = total * 1e-12 / ((window[1] - window[0]) * 1e-9) * 1e6
    return out


def sleep_current(table):
    """I_SLEEP in uA: the mean supply current over the sleep run's window."""
    a, b = (x * 1e-9 for x in SLEEP_WINDOW_NS)
    value = -integrate(table.t, table["i(vdd)"], a, b) / (b - a) * 1e6
    if not value > 0:
        raise MeasureError("the sleep run draws no current")
    return value


def model_reads(text, need_reads=True):
    """{fast level: worst access ns}, the wrong-read count and the power from
    the testbench's printout."""
    reads, wrong, power = {}, None, None
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["read"] and len(parts) == 4:
            mode, t = int(parts[2]), float(parts[3])
            reads[mode] = max(reads.get(mode, t), t)
        elif parts[:1] == ["wrong"] and len(parts) == 2:
            wrong = int(parts[1])
        elif parts[:1] == ["power_uw"] and len(parts) == 2:
            power = float(parts[1])
    if (need_reads and not reads) or wrong is None or power is None:
        raise MeasureError("the model's testbench printed no reads, wrong count or power")
    return reads, wrong, power


def parameters(paths, sense_times, flips, c_bitline_ff, energy, i_sleep_ua, vdd):
    """The model's parameters from the block figures.  E_IDLE comes from the
    fast path run's idle cycle."""
    if "e_idle_pj" not in energy["fast"]:
        raise MeasureError("the fast path run has no idle cycle for E_IDLE")
    fast, low = paths["fast"], paths["low"]
    driver, tau_wl = wordline_fit(fast["t_wordline"], low["t_wordline"])
    latch, direct = sense_times
    tau_r, swing_r, out_r = latch_fit(latch[1])
    tau_f, swing_f, out_f = latch_fit(latch[0])
    return {
        "T_CLOCK_NS": (fast["t_clock"] + low["t_clock"]) / 2,
        "T_SHORT_TAP_NS": (fast["t_taps"] + low["t_taps"]) / 2,
        "T_LONG_TAP_NS": (fast["t_tapl"] + low["t_tapl"]) / 2,
        # the tap mux's two inputs, averaged
        "T_TAP_SAE_NS": (fast["t_sae_after_taps"] + low["t_sae_after_tapl"]) / 2,
        "T_WLEN_NS": (fast["t_wlen"] + low["t_wlen"]) / 2,
        "T_DRIVER_NS": driver,
        "TAU_WORDLINE_NS": tau_wl,
        # the cell current that the bitline's slope shows, both modes' mean
        "I_CELL_UA": (fast["slope_v_ns"] + low["slope_v_ns"]) / 2 * c_bitline_ff,
        "C_BITLINE_FF": c_bitline_ff,
        "T_ONSET_NS": (fast["onset_ns"] + low["onset_ns"]) / 2,
        "TAU_LATCH_RISE_NS": tau_r, "SWING_RISE_MV": swing_r, "T_OUT_RISE_NS": out_r,
        "FLIP_RISE_MV": flips[1], "T_DIRECT_RISE_NS": direct[1],
        "TAU_LATCH_FALL_NS": tau_f, "SWING_FALL_MV": swing_f, "T_OUT_FALL_NS": out_f,
        "FLIP_FALL_MV": flips[0], "T_DIRECT_FALL_NS": direct[0],
        "E_READ_FAST_PJ": energy["fast"]["e_read_pj"], "E_READ_LOW_PJ": energy["low"]["e_read_pj"],
        "E_WRITE_FAST_PJ": energy["fast"]["e_write_pj"], "E_WRITE_LOW_PJ": energy["low"]["e_write_pj"],
        "E_IDLE_PJ": energy["fast"]["e_idle_pj"],
        "I_SLEEP_UA": i_sleep_ua,
        "VDD_V": vdd,
    }


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise MeasureError("the transistors' access is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


# ---- runs -------------------------------------------------------------------

def ngspice(folder, deck_text, name):
    """One deck in its own folder; returns the folder and the run's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    print(f"model: {folder.name}: ngspice started", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time; the runs go on side by side
        _, status, usage = os.wait4(run.pid, 0)
        run.returncode = os.waitstatus_to_exitcode(status)
    if run.returncode != 0:
        raise MeasureError(f"{folder}: ngspice failed (exit {run.returncode})")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"model: {folder.name}: done, {cpu:.1f} s of CPU", flush=True)
    return folder, cpu


def icarus(work, params, fast, sched, name, preload=(), offset=0):
    """The model on a schedule in Icarus: its reads, wrong reads and power.
    preload holds words put into the model's array before the run, and
    offset is added to every edge of the schedule."""
    svh = work / "miyo_params.svh"
    body = ", ".join(f".{k}({v:.6g})" for k, v in params.items())
    svh.write_text(f"// MIYO model parameters, written by benches/model.py\n`define MIYO_PARAMS {body}\n")
    pattern = work / f"{name}_{fast}.txt"
    lines = [f"0 p {addr} {word} 0 -" for addr, word in enumerate(preload)]
    for a in sched:
        level = fast if a.fast in (None, 1) else 1 - fast
        lines.append(f"{a.edge + offset} {a.op} {a.addr} {a.data} {level} {a.tag or '-'}")
    pattern.write_text("\n".join(lines) + "\n")
    vvp = work / "tb_access.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(vvp)]
                   + [str(ROOT / f) for f in MODEL_SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+pattern={pattern}", f"+fast={fast}"],
                         capture_output=True, text=True)
    (work / f"{name}_{fast}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the model's testbench failed (exit {run.returncode})")
    return model_reads(run.stdout, need_reads=any(a.tag == "measure" for a in sched))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = p.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        raise MeasureError(f"{e.args[0]} is not set: run through signoff")

    sequencer_ic = stim.sequencer_on_ic(pathlib.Path(netlist).read_text())
    decks = {f"path_{mode}": (path_deck(header, netlist, level, PATH_SCHEDULES[mode], sequencer_ic), "path")
             for mode, level in MODES.items()}
    decks.update({"sleep": (sleep_deck(header, netlist), "sleep"),
                  "sense": (sense_deck(header, netlist), "sense"),
                  "flip": (flip_deck(header, netlist), "flip"),
                  "bitline": (bitline_deck(header, netlist), "bitline")})

    # run the longest decks first
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {k: pool.submit(ngspice, work / k, *deck) for k, deck in decks.items()}
        runs = {k: f.result() for k, f in jobs.items()}
    folders = {k: folder for k, (folder, _cpu) in runs.items()}
    print(f"model: ngspice took {sum(cpu for _folder, cpu in runs.values()):.1f} s of CPU in all", flush=True)

    # block figures and parameters
    tables = {m: Table(folders[f"path_{m}"] / "path.dat") for m in MODES}
    paths = {m: path(tables[m]) for m in MODES}
    energy = {m: energies(tables[m], PATH_SCHEDULES[m], "wrn" if m == "fast" else "wr") for m in MODES}
    sense_times = sense(Table(folders["sense"] / "sense.dat"))
    c_bitline = bitline(Table(folders["bitline"] / "bitline.dat"))
    i_sleep = sleep_current(Table(folders["sleep"] / "sleep.dat"))
    flips = flip(Table(folders["flip"] / "flip.dat"))
    params = parameters(paths, sense_times, flips, c_bitline, energy, i_sleep, vdd)
    (work / "parameters.txt").write_text("".join(f"{k} = {v:.6g}\n" for k, v in params.items()))

    # the model on the path decks' own pattern, then on the power bench's
    figures = {}
    for mode, level in MODES.items():
        reads, wrong, power = icarus(work, params, level, PATH_SCHEDULES[mode], "path",
                                     preload=path_memory(), offset=MODEL_FIRST_EDGE)
        _, wrong_alt, alternating = icarus(work, params, level, stim.power_schedule(MODEL_FIRST_EDGE), "alternating")
        if wrong or wrong_alt:
            raise MeasureError(f"the model read {wrong + wrong_alt} wrong words, FAST = {level}")
        model_ns = reads[level]
        transistor_ns = path_access(tables[mode], PATH_SCHEDULES[mode])
        name = "fast" if level else "lp"
        figures[f"{name}_model_ns"] = model_ns
        figures[f"{name}_transistor_ns"] = transistor_ns
        figures[f"{name}_error_pct"] = error_pct(model_ns, transistor_ns)
        figures[f"{name}_split_mv"] = paths[mode]["split_mv"]
        figures[f"{name}_power_model_uw"] = power
        figures[f"{name}_power_transistor_uw"] = energy[mode]["power_uw"]
        # 100 MHz, write and read alternating, the power bench's pattern
        figures[f"{name}_alternating_model_uw"] = alternating
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, subprocess.CalledProcessError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
