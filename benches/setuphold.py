#!/usr/bin/env python3
"""MIYO setup and hold search."""
import argparse
import concurrent.futures
import functools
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
from core_deck import core_lines  # noqa: E402
from measure import MeasureError, Table, crossings, level  # noqa: E402

EDGE = 0                            # the tested edge, stim's first
CHECK_AFTER_NS = 6.5                # cells and Q are read here: CLK low, wordlines down
WORD_A = stim.word_addr(11, 1)      # 101101: every address bit differs from WORD_B
WORD_B = stim.word_addr(4, 2)       # 010010
# a fail at the low end, a pass at the high end; four halvings each
SEARCH_NS = {"setup": (-0.3, 0.7), "hold": (-0.2, 0.4)}
STEPS = 4
# One edge a trial, so the default reltol serves.  A run that stops there with
# 'timestep too small' is run once more at reltol 1e-4, because a FAST read at
# ss, -40 C stopped at the same step on Sparse as on KLU, and 1e-4 ran it through.
DEFAULT_RELTOL = [".option reltol=1e-3"]
TIGHT_RELTOL = [".option reltol=1e-4"]
SPARSE = ".option sparse"

# flip-flop on the CLK pin: Q rises at edge 0, falls at edge 1
FLOP_EDGES = ((0, True), (1, False))
FLOP_RESET_RELEASE_NS = 2.0
FLOP_D_AFTER_NS = 2.5               # D falls this long after edge 0, CLK high
FLOP_AFTER_NS = 2.0                 # the run ends this long after edge 1


def background():
    return [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)]


def flipped_data(addr):
    """Write data that differs from the background in every bit of the word."""
    return stim.pattern_word(addr) ^ 0xF


def access(op, addr, data, ce=1, fast=1):
    return {"CE": ce, "WE": 1 if op == "w" else 0, "A": addr, "D": data, "FAST": fast}


# Each input class: the access X and the access Y that differs from it only in
# that class's pins.  Either can be the intended access; the other arrives too
# early (setup) or stays too long (hold).
CLASSES = {
    "ce": (access("w", WORD_A, flipped_data(WORD_A)), access("w", WORD_A, flipped_data(WORD_A), ce=0)),
    "we": (access("w", WORD_A, flipped_data(WORD_A)), access("r", WORD_A, flipped_data(WORD_A))),
    "addr": (access("w", WORD_A, flipped_data(WORD_A)), access("w", WORD_B, flipped_data(WORD_A))),
    "data": (access("w", WORD_A, flipped_data(WORD_A)), access("w", WORD_A, flipped_data(WORD_A) ^ 0xF)),
    "fast": (access("r", WORD_A, 0, fast=1), access("r", WORD_A, 0, fast=0)),
}
CLASS_PINS = {"ce": ["CE"], "we": ["WE"], "addr": stim.ADDR_PINS, "data": stim.DATA_PINS, "fast": ["FAST"]}


def pin_levels(acc):
    out = {"CE": acc["CE"], "WE": acc["WE"], "FAST": acc["FAST"]}
    for i, p in enumerate(stim.ADDR_PINS):
        out[p] = (acc["A"] >> (5 - i)) & 1
    for i, p in enumerate(stim.DATA_PINS):
        out[p] = (acc["D"] >> (3 - i)) & 1
    return out


def expected(acc):
    """Cells after the access, and the word Q must show (None for a write)."""
    bits = background()
    if acc["CE"] and acc["WE"]:
        row, mux = acc["A"] >> 2, acc["A"] & 3
        for b in range(4):
            bits[row][4 * b + mux] = (acc["D"] >> b) & 1
    word = stim.pattern_word(acc["A"]) if acc["CE"] and not acc["WE"] else None
    return bits, word


def cell_node(r, c):
    return f"v(xdut.xarr.{gen_array.cell(r, c)}.q)"


def deck(header, netlist, kind, intended, other, delta_ns, nodeset=(), op_only=False, options=DEFAULT_RELTOL):
    """One trial: the intended access at the edge, the other access's levels on
    the class's pins before (setup) or after (hold) the change at delta_ns."""
    t_edge = stim.edge_ns(EDGE)
    t_change = t_edge - delta_ns if kind == "setup" else t_edge + delta_ns
    first, then = (other, intended) if kind == "setup" else (intended, other)
    lv0, lv1 = pin_levels(first), pin_levels(then)
    bench = stim.Bench("", t_edge + CHECK_AFTER_NS)
    bench.run_clock(EDGE, EDGE)
    _, word = expected(intended)

    # each source's change crosses 50% at t_change
    waves = {}
    for p in lv0:
        waves[p] = stim.Pwl(lv0[p])
        waves[p].set(t_change - stim.EDGE_NS / 2, lv1[p])
    lines = core_lines("MIYO setup and hold trial: written by benches/setuphold.py", header, netlist,
                       bench.clock_source(), waves, options=options)

    lines += gen_array.ic_lines(background(), path="xdut.xarr")
    if word is not None:
        # output latches start on the complement of the word the read must show
        lines.append(".ic " + " ".join(
            f"v(xdut.xq{b}.m)={'0' if (word >> b) & 1 else '{vdd}'}" for b in range(4)))
    lines += list(nodeset)
    if op_only:
        lines += [".control", "set num_threads=1", "set width=1000", "op", "print all > op.txt",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    save = ["v(vdd)", "v(vddp)", "v(clk)"] + [f"v({p.lower()})" for p in lv0]
    save += [f"v({q.lower()})" for q in stim.Q_PINS]
    save += [cell_node(r, c) for r in range(16) for c in range(16)]
    lines += [f".tran 50p {t_edge + CHECK_AFTER_NS:.2f}n 0 0.2n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata trial.dat " + " ".join(save), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_deck(header, netlist, nodeset=(), options=DEFAULT_RELTOL):
    """A kit flip-flop on the CLK pin, beside the idle core, its Q loaded like
    an input pin: a kit buffer's input and 10 fF."""
    last = FLOP_EDGES[-1][0]
    bench = stim.Bench("", stim.edge_ns(last) + FLOP_AFTER_NS)
    bench.run_clock(0, last)
    idle = {p: stim.Pwl(0) for p in pin_levels(CLASSES["ce"][0])}
    idle["FAST"] = stim.Pwl(1)
    lines = core_lines("MIYO flip-flop clock-to-Q: written by benches/setuphold.py", header, netlist,
                       bench.clock_source(), idle, options=options)

    # flip-flop, out of reset before edge 0
    d, reset = stim.Pwl(1), stim.Pwl(0)
    d.set(stim.edge_ns(0) + FLOP_D_AFTER_NS, 0)
    reset.set(FLOP_RESET_RELEASE_NS, 1)
    lines += [d.spice("FLOPD", "flop_d_s"), "XBFLOPD flop_d flop_d_s vbuf 0 sg13g2_buf_1",
              reset.spice("FLOPR", "flop_r_s"), "XBFLOPR flop_r flop_r_s vbuf 0 sg13g2_buf_1",
              "XFLOP flop_q flop_qb clk flop_d flop_r vbuf 0 sg13g2_dfrbp_1",
              "XFLOPLOAD flop_x flop_q vbuf 0 sg13g2_buf_1", "CFLOP flop_q 0 10f"]

    lines += gen_array.ic_lines(background(), path="xdut.xarr")
    lines += list(nodeset)
    save = ["v(vdd)", "v(vddp)", "v(clk)", "v(flop_d)", "v(flop_r)", "v(flop_q)"]
    lines += [f".tran 20p {stim.edge_ns(last) + FLOP_AFTER_NS:.2f}n 0 0.1n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata flop.dat " + " ".join(save), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(table, name, vdd, t_from, t_to):
    """The one 50% crossing of a vector between two times (s); MeasureError otherwise."""
    t, v = table.t, table[name]
    found = [t[i - 1] + (vdd / 2 - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
             for i in range(1, len(t))
             if t_from <= t[i] <= t_to and (v[i - 1] - vdd / 2) * (v[i] - vdd / 2) < 0]
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} crossings of 50% where one was expected")
    return found[0]


def judge(table, kind, klass, intended, other):
    """(pass, measured offset in ps): the intended access's effect exactly,
    and the class's pins' change against CLK at the macro's pins."""
    vdd = table.supply()
    t_end = table.t[-1]
    bits, word = expected(intended)
    ok = True
    for r in range(16):
        for c in range(16):
            if level(table.at(cell_node(r, c), t_end), vdd) != bits[r][c]:
                ok = False
    if word is not None:
        got = 0
        for q in stim.Q_PINS:
            b = level(table.at(f"v({q.lower()})", t_end), vdd)
            got = (got << 1) | (b if b is not None else 2)
        ok = ok and got == word
    t_clk = crossing(table, "v(clk)", vdd, 0.0, stim.edge_ns(EDGE) * 1e-9 + 2e-9)
    changed = [p for p in CLASS_PINS[klass] if pin_levels(intended)[p] != pin_levels(other)[p]]
    t_pins = [crossing(table, f"v({p.lower()})", vdd, 0.0, t_end) for p in changed]
    offset = (t_clk - max(t_pins)) if kind == "setup" else (min(t_pins) - t_clk)
    return ok, offset * 1e12


def one_edge(table, name, vdd, rising, t_from, t_to):
    found = crossings(table, name, vdd / 2, rising, t_from, t_to)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} {'rising' if rising else 'falling'} crossings "
                           f"of 50% where one was expected")
    return found[0]


def clock_to_q(table):
    """{'rise': ps, 'fall': ps}: the flip-flop's Q at 50% after the CLK pin's
    rise at 50%, Q rising at edge 0 and falling at edge 1."""
    vdd = table.supply()
    out = {}
    for edge, rising in FLOP_EDGES:
        t_from = (stim.edge_ns(edge) - 1.0) * 1e-9
        t_to = (stim.edge_ns(edge) + stim.PERIOD_NS / 2) * 1e-9
        t_clk = one_edge(table, "v(clk)", vdd, True, t_from, t_to)
        t_q = one_edge(table, "v(flop_q)", vdd, rising, t_from, t_to)
        if t_q <= t_clk:
            raise MeasureError(f"the flip-flop's Q moved before the CLK pin at edge {edge}")
        out["rise" if rising else "fall"] = (t_q - t_clk) * 1e12
    return out


def hold_margins(clock_to_q_ps, holds_ps):
    """The flip-flop's shortest clock-to-Q less each class's hold (ps)."""
    return {klass: clock_to_q_ps - hold for klass, hold in holds_ps.items()}


def operating_point(work, header, netlist, extra=()):
    """.nodeset lines from one operating point of the core, so that each
    trial's own operating point starts next to its answer."""
    folder = work / "op"
    x, y = CLASSES["ce"]
    rc = simulate(folder, "op", lambda options: deck(header, netlist, "hold", x, y, 1.0, op_only=True,
                                                     options=options), extra)
    if rc != 0 or not (folder / "op.txt").is_file():
        raise MeasureError(f"{folder}: the operating point failed (exit {rc})")
    values = []
    for line in (folder / "op.txt").read_text().splitlines():
        name, eq, value = line.partition(" = ")
        name = name.strip()
        if not eq or "#" in name or name.startswith("@"):
            continue
        try:
            values.append(f"v({name})={float(value):.6g}")
        except ValueError:
            raise MeasureError(f"{folder}/op.txt: unreadable line {line!r}")
    if len(values) < 1000:
        raise MeasureError(f"{folder}/op.txt: only {len(values)} node voltages")
    return [".nodeset " + " ".join(values[i:i + 16]) for i in range(0, len(values), 16)]


def simulate(folder, name, build, extra=()):
    """Write NAME.sp from build(options) and run it at the default reltol, and
    once more at 1e-4 after a stop; ngspice's exit code."""
    folder.mkdir(parents=True, exist_ok=True)
    for options, tolerance in ((DEFAULT_RELTOL, "default"), (TIGHT_RELTOL, "1e-4")):
        (folder / f"{name}.sp").write_text(build(options + list(extra)))
        with open(folder / f"{name}.log", "w") as log:
            rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
        stopped = "timestep too small" in (folder / f"{name}.log").read_text(errors="replace").lower()
        if rc == 0 or not stopped:
            return rc
        print(f"setuphold: {folder.name}: timestep too small at the {tolerance} reltol", flush=True)
        if options is DEFAULT_RELTOL:
            (folder / f"{name}.log").replace(folder / f"{name}.stopped.log")
    return rc


def run_trial(job):
    folder, build, extra, kind, klass, intended, other = job
    rc = simulate(folder, "trial", build, extra)
    if rc != 0 or not (folder / "trial.dat").is_file():
        raise MeasureError(f"{folder}: ngspice failed (exit {rc})")
    return judge(Table(folder / "trial.dat"), kind, klass, intended, other)


def run_flop(work, header, netlist, nodeset, extra=()):
    folder = work / "flop"
    rc = simulate(folder, "flop", lambda options: flop_deck(header, netlist, nodeset, options), extra)
    if rc != 0 or not (folder / "flop.dat").is_file():
        raise MeasureError(f"{folder}: ngspice failed (exit {rc})")
    return clock_to_q(Table(folder / "flop.dat"))


def search(pool, work, header, netlist, nodeset, kind, klass, extra=()):
    """Smallest passing offset by bisection; both orders of the pair must pass."""
    x, y = CLASSES[klass]
    lo, hi = SEARCH_NS[kind]
    measured = {}

    def trial(delta):
        jobs = []
        for order, (intended, other) in enumerate(((x, y), (y, x))):
            folder = work / f"{kind}_{klass}_{order}_{delta * 1000:+.0f}ps"
            build = functools.partial(deck, header, netlist, kind, intended, other, delta, nodeset)
            jobs.append((folder, lambda options, build=build: build(options=options), extra,
                         kind, klass, intended, other))
        results = list(pool.map(run_trial, jobs))
        measured[delta] = max(r[1] for r in results)
        passed = all(r[0] for r in results)
        print(f"setuphold: {kind} {klass} at {delta * 1000:+.0f} ps: {'pass' if passed else 'fail'}", flush=True)
        return passed

    for _ in range(STEPS):
        mid = (lo + hi) / 2
        if trial(mid):
            hi = mid
        else:
            lo = mid
    if hi == SEARCH_NS[kind][1]:
        raise MeasureError(f"{kind} {klass}: fails up to the search's end, {hi * 1000:+.0f} ps")
    # A class whose change never spoils the access (FAST picks only the
    # timing) passes down to the low end: the figure is then a bound.
    return measured[hi], lo == SEARCH_NS[kind][0]


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    p.add_argument("--classes", default=",".join(CLASSES))
    p.add_argument("--kinds", default="setup,hold")
    p.add_argument("--flop-only", action="store_true", help="the flip-flop's clock-to-Q alone")
    p.add_argument("--sparse", action="store_true", help="every deck on the Sparse solver, not KLU")
    args = p.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as e:
        raise MeasureError(f"{e.args[0]} is not set: run through signoff's command bench")
    classes = args.classes.split(",")
    for klass in classes:
        if klass not in CLASSES:
            raise MeasureError(f"no input class {klass}")
    kinds = args.kinds.split(",")
    if not kinds or not set(kinds) <= set(SEARCH_NS):
        raise MeasureError(f"kinds must be among {', '.join(SEARCH_NS)}")
    searches = [] if args.flop_only else [(kind, klass) for klass in classes for kind in kinds]
    extra = [SPARSE] if args.sparse else []
    print(f"setuphold: solver {'Sparse' if args.sparse else 'KLU'}, {len(searches)} searches", flush=True)
    nodeset = operating_point(work, header, netlist, extra)

    # two trial runs a search step, so a search takes two workers
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(max(1, (args.jobs + 1) // 2)) as searches_pool:
        flop = pool.submit(run_flop, work, header, netlist, nodeset, extra)
        results = searches_pool.map(lambda s: search(pool, work, header, netlist, nodeset, *s, extra),
                                    searches)
        for (kind, klass), (value, bound) in zip(searches, results):
            figures[kind, klass] = value
            print(f"{kind}_{klass}_ps = {value:.1f}", flush=True)
            if bound:
                print(f"setuphold: {kind} {klass} passed at every offset tried: "
                      f"{value:.1f} ps is an upper bound, not a limit", flush=True)
        clock_q = flop.result()

    # flip-flop and hold margins
    shortest = min(clock_q.values())
    print(f"flop_rise_ps = {clock_q['rise']:.1f}")
    print(f"flop_fall_ps = {clock_q['fall']:.1f}")
    print(f"flop_clock_to_q_ps = {shortest:.1f}")
    holds = {klass: value for (kind, klass), value in figures.items() if kind == "hold"}
    for klass, margin in hold_margins(shortest, holds).items():
        print(f"hold_margin_{klass}_ps = {margin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        print(f"setuphold: {e}", file=sys.stderr)
        sys.exit(1)
