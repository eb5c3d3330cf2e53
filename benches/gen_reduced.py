#!/usr/bin/env python3
"""MIYO reduced-circuit deck generator."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DUT = "xdut"              # the reduced circuit's instance in the deck
ROW = 15                  # the accessed row: the one with a driver
SLICE_COLS = range(4)     # bit 0's columns, all 16 rows present
ROW_COLS = range(16)      # the accessed row, all 16 cells present
# accesses: (edge, op, mux position = column, data written or held)
SPLIT = stim.REDUCED_SPLIT
ORDER = stim.REDUCED_ORDER
ORDER_SAVE = ["v(vdd)", "v(clk)", "v(sae)", "v(xdut.wden)", "v(xdut.wlen)", "v(xdut.wl15)",
              "v(xdut.lck)", "v(xdut.pre_n)"]
# stability decks: the far-end column (holding 1) written and read, then its
# three row-mates and itself read
FAR_COL = 3
DISTURB = ([(0, "w", 3, 0), (1, "r", 3, 0), (2, "w", 3, 1), (3, "r", 3, 1),
            (4, "w", 3, 0), (5, "r", 3, 0), (6, "w", 3, 1), (7, "r", 3, 1)]
           + [(8, "r", 0, 0), (9, "r", 1, 1), (10, "r", 2, 0), (11, "r", 3, 1)])
WRITE = [(0, "w", 3, 0), (1, "r", 3, 0), (2, "w", 3, 1), (3, "r", 3, 1)]
SENSE_SAVE = ["v(vdd)", "v(clk)", "v(sae)", "v(so)", "v(sob)", "v(xdut.wl15)"]
PINS = ["CEL", "WEL", "ENL", "EN", "AL0", "AL1", "D"]
READ_RIPPLE_GHZ = 6.25     # steps of about 15 ps from a read's CLK rise to SAE
# the split deck's last read ends once SAE has risen (at most 2.1 ns after
# the edge, at ss, 85 C, low-power mode)
SPLIT_END_AFTER_EDGE_NS = 2.6


def cell_save(cols):
    return [f"v({DUT}.xc{ROW}_{c}.{n})" for c in cols for n in ("q", "qb")]


def stored(r, c):
    """The .ic pattern.  Row 15 holds c mod 2 at column c (0 at column 0, 1 at
    column 3).  In bit 0's columns every other row holds the complement of
    row 15: their pass gates then leak from the line that the read expects
    high, the worst background for the split."""
    v = c % 2
    return v if r == ROW else 1 - v


def cells():
    out = [(r, c) for r in range(16) for c in SLICE_COLS if r != ROW]
    return out + [(ROW, c) for c in ROW_COLS]


def ic_lines():
    lines, parts = [], []
    for r, c in cells():
        q, qb = ("{vdd}", "0") if stored(r, c) else ("0", "{vdd}")
        parts.append(f"v({DUT}.xc{r}_{c}.q)={q} v({DUT}.xc{r}_{c}.qb)={qb}")
        if len(parts) == 4:
            lines.append(".ic " + " ".join(parts))
            parts = []
    if parts:
        lines.append(".ic " + " ".join(parts))
    return lines


def idle_levels(levels):
    """Node levels with CLK low before the first edge: precharge on, every
    enable low, the delay chains at rest.  `levels` holds the first access's
    pin levels (1, 0 or "fast").  Stack nodes between two off devices are
    left out."""
    inv = {1: 0, 0: 1, "fast": "not fast"}
    nodes = {"clk_s": 0, "clk": 0, "xbclk.net1": 1}
    for pin, v in levels.items():
        n = pin.lower()
        nodes.update({f"{n}_s": v, n: v, f"xb{n}.net1": inv[v]})
    nodes.update({"sae": 0, "so": 0, "sob": 0, "dl": 1, "dlb": 1})
    top = {"wlen": 0, "colen": 0, "wden": 0, "pre_n": 0, "lck": 0, "vssa": 0, "xft.fon": 1}
    top.update({f"wl{r}": 0 for r in range(16)})
    top.update({f"y{c}": 0 for c in range(4)})
    top.update({f"yb{c}": 1 for c in range(4)})
    top.update({f"{b}{c}": 1 for b in ("bl", "blb") for c in ROW_COLS})
    welb = inv[levels["WEL"]]
    ctrl = {"ckn": 1, "ck": 0, "ckwn": 1, "ckw": 0, "clampb": 1, "acclb": 0, "a1": 0,
            "accl": 1, "accb": 0, "a3": 0, "acc": 1, "welb": welb, "xd1.m": 1, "taps": 0,
            "xd2.m": 1, "d2": 0, "xd3.m": 1, "tapl": 0, "fastlb": inv[levels["FASTL"]],
            "x": 1, "xp": 1, "y": 1, "saer": 0, "s1": 1, "saeb": 1, "wb": 1, "w1": 0,
            "w2": 0, "wdb": 1, "rb": 1, "r1": 0, "r2": 0, "rwl": 0, "rd1": 1, "rd2": 0,
            "xrd3.m": 1, "repl": 0, "ckdbr": 1, "k2": 0, "k1": 1, "p1": 1, "lk1": 0}
    if welb:
        ctrl.update({"y1": 0, "y2": 0})
    nodes.update({f"{DUT}.{n}": v for n, v in top.items()})
    nodes.update({f"{DUT}.xctl.{n}": v for n, v in ctrl.items()})
    return nodes


def nodeset_lines(levels):
    value = {1: "{vdd}", 0: "0", "fast": "{fast*vdd}", "not fast": "{(1-fast)*vdd}"}
    parts = [f"v({n})={value[v]}" for n, v in idle_levels(levels).items()]
    return [".nodeset " + " ".join(parts[i:i + 6]) for i in range(0, len(parts), 6)]


def read_steps():
    """A bench-side ripple that keeps the steps near 15 ps from each read's
    CLK rise until SAE rises.  At the default reltol alone SAE landed 39 ps
    late at ss, -40 C in low-power mode; with the ripple the split lies
    within 0.7 mV of a run at reltol 1e-5 with steps of at most 20 ps.  It
    senses CLK and SAE only and loads nothing."""
    high = f"(1 + tanh(20 * (V(clk) - {{vdd}} / 2) / {{vdd}}))"
    low = f"(1 - tanh(20 * (V(sae) - {{vdd}} / 2) / {{vdd}}))"
    return ["* step control while a read's split builds, a probe on CLK and SAE",
            *stim.ripple("stepd", f"{{vdd}} * 0.25 * {high} * {low}", READ_RIPPLE_GHZ)]


def deck(title, accesses, save, datafile, end_after_edge_ns=stim.PERIOD_NS, read_probe=False,
         reltol=None):
    held = {}
    for edge, op, col, value in accesses:
        if op == "w":
            held[col] = value
        assert held.get(col, stored(ROW, col)) == value
    last = accesses[-1][0]
    tstop = stim.reduced_edge_ns(last) + end_after_edge_ns

    # the latched levels through kit buffers
    first = accesses[0]
    pins = {p: stim.Pwl(v) for p, v in [("CEL", 1), ("ENL", 1), ("EN", 1)]}
    pins["WEL"] = stim.Pwl(1 if first[1] == "w" else 0)
    pins["D"] = stim.Pwl(first[3] if first[1] == "w" else 0)
    pins["AL0"] = stim.Pwl(first[2] & 1)
    pins["AL1"] = stim.Pwl(first[2] >> 1 & 1)
    for edge, op, col, value in accesses[1:]:
        t = stim.reduced_edge_ns(edge) - stim.SETUP_NS
        pins["WEL"].set(t, 1 if op == "w" else 0)
        if op == "w":
            pins["D"].set(t, value)
        pins["AL0"].set(t, col & 1)
        pins["AL1"].set(t, col >> 1 & 1)
    levels = {p: pins[p].points[0][1] for p in PINS}
    levels["FASTL"] = "fast"

    L = [f"* MIYO {title}",
         "* Typed out by benches/gen_reduced.py: do not edit.",
         "* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;",
         "* the latched levels (CEL, WEL, ENL, FASTL, A[1:0], D) and EN are driven",
         "* here, since the input latches are not on this path.",
         ".include spice/slice.sp",
         "* the lone precharges of columns 4..15 (the drawn slice holds bit 0's)",
         ".include spice/precharge.sp",
         ".include spice/reduced.sp",
         "VDD vdd 0 {vdd}",
         "VBUF vbuf 0 {vdd}",
         stim.clock_source([(accesses[0][0], last)], stim.reduced_edge_ns),
         "XBCLK clk clk_s vbuf 0 sg13g2_buf_1"]
    for p in PINS:
        n = p.lower()
        L.append(pins[p].spice(p, f"{n}_s"))
        L.append(f"XB{p} {n} {n}_s vbuf 0 sg13g2_buf_1")
    L.append("VFASTL fastl_s 0 {fast*vdd}")
    L.append("XBFASTL fastl fastl_s vbuf 0 sg13g2_buf_1")
    L.append(f"{DUT.upper()} clk cel wel enl en fastl al0 al1 d sae dl dlb so sob vdd 0 reduced")
    L.append("* every cell of the reduced circuit from a defined state")
    L += ic_lines()
    # A guess of the idle state lets Newton find the operating point in a few
    # dozen iterations; without it ngspice falls back to gmin stepping, which
    # took ten times as many.
    L.append("* the operating point's starting guess, the idle state")
    L += nodeset_lines(levels)
    L.append(".option method=gear klu" if reltol is None else f".option method=gear reltol={reltol} klu")
    L += stim.sense_steps(f"{DUT}.xctl.")
    if read_probe:
        L += read_steps()
    L.append(".save " + " ".join(save))
    L.append(f".tran 50p {tstop:.1f}n 0 1n")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "run",
          f"wrdata {datafile} " + " ".join(save), ".endc", ".end"]
    return "\n".join(L) + "\n"


def main():
    (ROOT / "benches" / "split.sp").write_text(deck(
        "split: bitline split at sense enable, on the reduced circuit.\n"
        "* Reads row 15, column 0 (holding 0) at the first CLK edge, then row 15,\n"
        "* column 3 (holding 1) at the second: the first SAE rise reads a 0 (DLB\n"
        "* expected high), the second a 1 (DL expected high).  The split is the\n"
        "* expected-high minus the expected-low of DL/DLB when SAE crosses 10% of\n"
        "* VDD.  Bit 0's other rows hold the complement of row 15, so they leak\n"
        "* from the line each read expects high.",
        SPLIT, ["v(vdd)", "v(sae)", "v(dl)", "v(dlb)"], "split.dat",
        end_after_edge_ns=SPLIT_END_AFTER_EDGE_NS, read_probe=True))
    # Order keeps reltol 1e-4: at the default its margins moved by up to 13 ps
    # (SAE's fall to precharge, tt, low-power mode), at 1e-4 by 1.3 ps from
    # a run at 1e-5.
    (ROOT / "benches" / "order.sp").write_text(deck(
        "order: the order of the control edges, on the reduced circuit.\n"
        "* A write of 1 to row 15, column 0, then a read of row 15, column 3.",
        ORDER, ORDER_SAVE, "order.dat", reltol="1e-4"))
    # The stability decks run at the default reltol: against 1e-4, the read
    # margin moved by at most 1 mV (sample sigma 3.8 mV at fs) and the write
    # time margin by at most 5 ps (sigma 16 ps at sf).
    (ROOT / "benches" / "disturb.sp").write_text(deck(
        "disturb: read stability of row 15's half-selected cells, on the reduced circuit.\n"
        "* Row 15, column 3 is written 0, read, written 1, read, twice over, then\n"
        "* columns 0, 1 and 2 of row 15 are read and column 3 again.  Each write\n"
        "* holds the wordline for the whole CLK-high phase over the other 15 cells\n"
        "* of the row, whose storage nodes are saved for the measurement.",
        DISTURB, SENSE_SAVE + cell_save(ROW_COLS), "disturb.dat"))
    (ROOT / "benches" / "write.sp").write_text(deck(
        "write: writeability of the far-end cell, on the reduced circuit.\n"
        "* Row 15, column 3 (holding 1) is written 0 and read back, then written 1\n"
        "* and read back.",
        WRITE, SENSE_SAVE + cell_save([FAR_COL]), "write.dat"))


if __name__ == "__main__":
    main()
