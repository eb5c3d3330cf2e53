#!/usr/bin/env python3
"""MIYO bench measurements."""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import stim  # noqa: E402
import gen_reduced  # noqa: E402
import gen_array  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.3   # Q is read just before the next rising edge
RAIL_FRACTION = 0.1           # a logic level must lie within 10% of its rail


class MeasureError(Exception):
    pass


def interpolate(xs, ys, x):
    """ys at x, linear between the two points of the rising xs around it."""
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    return ys[lo] + (ys[hi] - ys[lo]) * (x - xs[lo]) / (xs[hi] - xs[lo])


class Table:
    """Columns of a wrdata table, by vector name; time in seconds.

    The deck writes it with wr_singlescale and wr_vecnames: a header of
    vector names, then one row per time point.  Anything missing, garbled or
    not finite raises, so a bench fails rather than print a figure."""

    def __init__(self, path, scale="time"):
        path = pathlib.Path(path)
        if not path.is_file():
            raise MeasureError(f"no waveform table {path}")
        lines = path.read_text().split("\n")
        names = lines[0].split()
        if not names or names[0] != scale:
            raise MeasureError(f"{path}: the first line is not a header that starts with '{scale}'")
        cols = [[] for _ in names]
        for n, line in enumerate(lines[1:], start=2):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != len(names):
                raise MeasureError(f"{path}:{n}: {len(parts)} values for {len(names)} vectors")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise MeasureError(f"{path}:{n}: a value is not a number")
            if not all(math.isfinite(v) for v in vals):
                raise MeasureError(f"{path}:{n}: a value is not a finite number")
            for c, v in zip(cols, vals):
                c.append(v)
        if len(cols[0]) < 2:
            raise MeasureError(f"{path}: fewer than two points")
        if any(b <= a for a, b in zip(cols[0], cols[0][1:])):
            raise MeasureError(f"{path}: {scale} does not increase")
        self.path = path
        self.cols = {name.lower(): c for name, c in zip(names, cols)}
        self.t = self.cols[scale]

    def __getitem__(self, name):
        try:
            return self.cols[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.path}: no vector {name}")

    def at(self, name, t):
        """Value of a vector at time t (linear interpolation)."""
        t_axis, v = self.t, self[name]
        if not t_axis[0] <= t <= t_axis[-1]:
            raise MeasureError(f"{self.path}: {t * 1e9:.3f} ns lies outside the run")
        return interpolate(t_axis, v, t)

    def supply(self):
        v = self["v(vdd)"]
        return sum(v) / len(v)


def level(v, vdd):
    """1 or 0 for a level within 10% of its rail, None in between."""
    if v >= (1 - RAIL_FRACTION) * vdd:
        return 1
    if v <= RAIL_FRACTION * vdd:
        return 0
    return None


def read_word(table, edge, vdd):
    """The word on Q3..Q0 just before the edge after `edge`; None if a bit is between rails."""
    t = (stim.edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    word = 0
    for q in stim.Q_PINS:
        b = level(table.at(f"v({q})", t), vdd)
        if b is None:
            return None
        word = (word << 1) | b
    return word


def cell_printout(r, c, path=gen_array.IC_PATH):
    """The names under which a deck prints the cell's q and qb at its last point."""
    return [f"v({path}.{gen_array.cell(r, c)}.{n})[last]" for n in ("q", "qb")]


def cell_errors(values, bits, vdd):
    """(row, col) of every cell whose q and qb do not both sit within 10% of
    their rails as bits[row][col] says."""
    wrong = []
    for r in range(16):
        for c in range(16):
            q, qb = (values[n] for n in cell_printout(r, c))
            if (level(q, vdd), level(qb, vdd)) != (bits[r][c], 1 - bits[r][c]):
                wrong.append((r, c))
    return wrong


def checker(table, schedule=None):
    """correct_reads: reads that return the expected word; cell_errors: cells
    that at the end do not hold what the writes left (the 16 words their last
    data, the other 48 the background); unwritten_cell_errors: those of them
    in the 48 words never written."""
    schedule = stim.checker_schedule() if schedule is None else schedule
    vdd = table.supply()
    correct = sum(read_word(table, a.edge, vdd) == a.data for a in schedule if a.op == "r" and a.tag == "pass")
    names = [n for r in range(16) for c in range(16) for n in cell_printout(r, c)]
    values = read_figures(table.path.parent / "checker_cells.txt", names)
    wrong = cell_errors(values, stim.array_after(schedule), vdd)
    written = {a.addr for a in schedule if a.op == "w"}
    unwritten = [(r, c) for r, c in wrong if (r << 2 | c % 4) not in written]
    return {"correct_reads": correct, "cell_errors": len(wrong), "unwritten_cell_errors": len(unwritten),
            "vssa_bounce_mv": vssa_bounce(table, schedule) * 1e3}


CHECKER_VSSA = "v(xdut.xcore.vssa)"


def vssa_bounce(table, schedule):
    """The highest VSSA, in V above VSS, from the first access's CLK edge to
    the run's end; the nodes that the deck starts at 0 V settle before it."""
    t0 = stim.edge_ns(schedule[0].edge) * 1e-9
    if not table.t[0] <= t0 < table.t[-1]:
        raise MeasureError("the run does not cover the first access")
    return max(v for t, v in zip(table.t, table[CHECKER_VSSA]) if t >= t0)


def random_reads(table, plan=None):
    """reads and wrong_reads of the seeded random run: every read compared
    on all four bits with the word the plan expects; pins_after_clk_ps: the
    soonest that an input pin crossed 50% after the CLK pin's rise before it."""
    _, schedule = stim.random_plan() if plan is None else plan
    vdd = table.supply()
    reads = [a for a in schedule if a.op == "r"]
    wrong = sum(read_word(table, a.edge, vdd) != a.data for a in reads)
    soonest = None
    for edge in range(schedule[0].edge - 1, schedule[-1].edge):
        t_clk = clock_edge(table, edge, vdd)
        for pin in stim.INPUT_PINS:
            for rising in (True, False):
                for t in crossings(table, f"v({pin.lower()})", vdd / 2, rising,
                                   t_clk - 1e-9, t_clk + stim.PERIOD_NS / 2 * 1e-9):
                    soonest = t - t_clk if soonest is None else min(soonest, t - t_clk)
    if soonest is None:
        raise MeasureError("no input pin changed in the run")
    return {"reads": len(reads), "wrong_reads": wrong, "pins_after_clk_ps": soonest * 1e12}


def crossings(table, name, level_v, rising, t0, t1):
    """Times in [t0, t1] at which vector `name` crosses level_v in the given
    direction (linear interpolation between time points)."""
    t, v = table.t, table[name]
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (a < level_v <= b) if rising else (a > level_v >= b):
            tc = t[i - 1] + (level_v - a) * (t[i] - t[i - 1]) / (b - a)
            if t0 <= tc <= t1:
                out.append(tc)
    return out


def crossing_into(table, name, t_from, t_to, want, vdd):
    """Last time in [t_from, t_to] at which vector `name` enters the band of
    rail `want` (rising through 90% for 1, falling through 10% for 0); t_from
    if it is in the band all along; None if it is not in the band at t_to."""
    hi, lo = (1 - RAIL_FRACTION) * vdd, RAIL_FRACTION * vdd
    inside = (lambda v: v >= hi) if want else (lambda v: v <= lo)
    edge = hi if want else lo
    if not inside(table.at(name, t_to)):
        return None
    t, v = table.t, table[name]
    last = t_from
    for i in range(1, len(t)):
        if t[i] <= t_from or t[i - 1] >= t_to:
            continue
        if not inside(v[i - 1]) and inside(v[i]):
            tc = t[i - 1] + (edge - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            last = max(last, min(max(tc, t_from), t_to))
    return last


def clock_edge(table, edge, vdd):
    """Time at which v(clk) crosses 50% rising for edge `edge` (within 1 ns of its plan)."""
    t0 = (stim.edge_ns(edge) - 1.0) * 1e-9
    t1 = (stim.edge_ns(edge) + 1.0) * 1e-9
    found = crossings(table, "v(clk)", vdd / 2, True, t0, t1)
    if found:
        return found[0]
    raise MeasureError(f"no rising CLK edge near {stim.edge_ns(edge):.1f} ns")


def word_valid_time(table, edge, word, vdd, t_from=None):
    """Time at which every Q bit has last entered the band of its expected rail
    after `edge` (each bit crossing in its expected direction), checked just
    before the next edge; MeasureError if a bit ends on the wrong rail."""
    t_edge = clock_edge(table, edge, vdd) if t_from is None else t_from
    t_end = (stim.edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    latest = t_edge
    for i, q in enumerate(stim.Q_PINS):
        want = (word >> (3 - i)) & 1
        tc = crossing_into(table, f"v({q})", t_edge, t_end, want, vdd)
        if tc is None:
            raise MeasureError(f"{q} ends on the wrong rail after the read at edge {edge}")
        latest = max(latest, tc)
    return latest


def access(table, schedule=None, start=stim.ACCESS_Q_START):
    """t_access_ns: CLK at 50% to the last Q bit within 10% of its expected rail,
    the slower of the 0-to-1 and the 1-to-0 read; q_hold_errors: Q bits that
    leave their rail while FAST toggles over idle cycles.  Q holds `start`
    before the first read."""
    schedule = stim.access_schedule() if schedule is None else schedule
    vdd = table.supply()
    worst = None
    previous = start
    for a in schedule:
        if a.op != "r":
            continue
        if a.tag == "measure":
            t_edge = clock_edge(table, a.edge, vdd)
            # a bit that changes must start on its old rail: one already on the
            # new rail at the edge would be timed at zero without switching
            for i, q in enumerate(stim.Q_PINS):
                old, new = (previous >> (3 - i)) & 1, (a.data >> (3 - i)) & 1
                if old != new and level(table.at(f"v({q})", t_edge), vdd) != old:
                    raise MeasureError(f"{q} is not on its old rail at the read at edge {a.edge}")
            t_valid = word_valid_time(table, a.edge, a.data, vdd, t_from=t_edge)
            # past the deck's step control the time would come from long steps
            if t_valid > (stim.edge_ns(a.edge) + stim.ACCESS_WINDOW_NS[1]) * 1e-9:
                raise MeasureError(f"Q is valid {(t_valid - t_edge) * 1e9:.3f} ns after the edge {a.edge}, "
                                   "past the step control's window (stim.ACCESS_WINDOW_NS)")
            worst = t_valid - t_edge if worst is None else max(worst, t_valid - t_edge)
        previous = a.data
    if worst is None:
        raise MeasureError("the schedule has no measured read")
    hold = [a for a in schedule if a.tag == "hold"]
    last_read = [a for a in schedule if a.op == "r"][-1]
    t0 = (stim.edge_ns(hold[0].edge) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    t1 = (stim.edge_ns(hold[-1].edge + 1) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    errors = 0
    t, lo, hi = table.t, RAIL_FRACTION * vdd, (1 - RAIL_FRACTION) * vdd
    for i, q in enumerate(stim.Q_PINS):
        want = (last_read.data >> (3 - i)) & 1
        v = table[f"v({q})"]
        bad = any((v[k] < hi) if want else (v[k] > lo) for k in range(len(t)) if t0 <= t[k] <= t1)
        errors += bad
    return {"t_access_ns": worst * 1e9, "q_hold_errors": errors}


def integrate(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] (linear interpolation at the ends)."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("the averaging window lies outside the run")
    pts = [(t0, None)] + [(tk, yk) for tk, yk in zip(t, y) if t0 < tk < t1] + [(t1, None)]

    def interp(tq):
        for k in range(1, len(t)):
            if t[k] >= tq:
                return y[k - 1] + (y[k] - y[k - 1]) * (tq - t[k - 1]) / (t[k] - t[k - 1])
        return y[-1]
    pts = [(tk, interp(tk) if yk is None else yk) for tk, yk in pts]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


def power(table, schedule=None):
    """avg_uw: average power drawn from VDD over the whole cycles of the
    accesses tagged 'power', from the first one's edge to the edge after the
    last (i(vdd) is the source's current, negative when it supplies)."""
    schedule = stim.power_schedule() if schedule is None else schedule
    averaged = [a.edge for a in schedule if a.tag == "power"]
    if not averaged:
        raise MeasureError("the schedule has no access to average over")
    vdd = table.supply()
    t0, t1 = stim.edge_ns(averaged[0]) * 1e-9, stim.edge_ns(averaged[-1] + 1) * 1e-9
    charge = -integrate(table.t, table["i(vdd)"], t0, t1)
    return {"avg_uw": vdd * charge / (t1 - t0) * 1e6}


def wake(table, plan=None):
    """first_read_ns: from each sleep release to the first correct Q of the first
    read accepted after it (READY high before its edge), the later of the two
    wakes.  Every accepted read must return the data written before the sleep,
    and every write presented before READY must be refused (the reads show it).
    Also: VDDP at the end of WEAK, in % of VDD (the lower of the two wakes); the
    worst distance of a latched periphery node (stim.POWERUP_NODES) from the nearer
    of its rails, 0 and VDDP, at the end of WEAK, in % of VDD (the higher of the
    two wakes); and the peak current from VDD over WEAK and the first ON
    period (the higher)."""
    releases, acc, *_ = stim.wake_plan() if plan is None else plan
    vdd = table.supply()
    figures, weak_end, inrush, unresolved = {}, {}, {}, {}
    for t_rel_ns, tag in releases:
        reads = [a for a in acc if a.tag == tag]
        first = None
        for a in reads:
            accepted = table.at("v(ready)", (stim.edge_ns(a.edge) - 1.0) * 1e-9) > vdd / 2
            if not accepted:
                continue
            t_ok = word_valid_time(table, a.edge, a.data, vdd)
            if first is None:
                first = t_ok
        if first is None:
            raise MeasureError(f"no read was accepted after the release at {t_rel_ns:.1f} ns")
        figures[tag] = (first - t_rel_ns * 1e-9) * 1e9
        # the header's two steps: WEAK from edge w, the main leg from w + 1
        w = min(a.edge for a in acc if a.tag == "refused" and stim.edge_ns(a.edge) > t_rel_ns)
        t_end = (stim.edge_ns(w + 1) - 0.1) * 1e-9
        vddp = table.at("v(xdut.vddp)", t_end)
        weak_end[tag] = vddp / vdd * 100
        unresolved[tag] = max(min(abs(table.at(n, t_end)), abs(vddp - table.at(n, t_end)))
                              for n in stim.POWERUP_NODES) / vdd * 100
        t0, t1 = stim.edge_ns(w) * 1e-9, stim.edge_ns(w + 2) * 1e-9
        inrush[tag] = max(-i for tk, i in zip(table.t, table["i(vdd)"]) if t0 <= tk <= t1) * 1e3
    return {"first_read_ns": max(figures.values()),
            "first_read_power_up_ns": figures["wake1"], "first_read_after_sleep_ns": figures["wake2"],
            "vddp_weak_end_pct": min(weak_end.values()), "powerup_node_pct": max(unresolved.values()),
            "inrush_ma": max(inrush.values())}


SLEEP_VSSA = "v(xdut.xcore.vssa)"
SLEEP_BITLINES = [f"v(xdut.xcore.{n}{c})" for n in ("bl", "blb") for c in range(16)]


def sleep_window(table):
    """(t0, t1): the averaging window, which starts five VDDP time constants
    after the header turns off; fails if VDDP moves more than 1% of VDD, or
    the array's VSSA more than 1% of its own level, across it."""
    vdd = table.supply()
    t, hm = table.t, table["v(xdut.hm_n)"]
    t_off = None
    for i in range(1, len(t)):
        if hm[i - 1] < vdd / 2 <= hm[i]:
            t_off = t[i]
    if t_off is None:
        raise MeasureError("the header never turned off")
    t0 = t_off + 5 * stim.SLEEP_TAU_NS * 1e-9
    t1 = t0 + stim.SLEEP_WINDOW_NS * 1e-9
    if t1 > t[-1]:
        raise MeasureError("the run ends before the averaging window does")
    moved = abs(table.at("v(xdut.vddp)", t1) - table.at("v(xdut.vddp)", t0))
    if moved > 0.01 * vdd:
        raise MeasureError(f"VDDP moved {moved * 1e3:.1f} mV across the window: not settled")
    vssa = table.at(SLEEP_VSSA, t1)
    moved = abs(vssa - table.at(SLEEP_VSSA, t0))
    if moved > 0.01 * abs(vssa):
        raise MeasureError(f"VSSA moved {moved * 1e3:.2f} mV across the window, "
                           f"more than 1% of its {vssa * 1e3:.1f} mV: not settled")
    return t0, t1


def sleep(table):
    """idd_ua: average current from VDD over the sleep window; VDDP, VSSA
    and the lowest and highest bitline at the window's end, in mV."""
    t0, t1 = sleep_window(table)
    charge = -integrate(table.t, table["i(vdd)"], t0, t1)
    bitlines = [table.at(n, t1) for n in SLEEP_BITLINES]
    return {"idd_ua": charge / (t1 - t0) * 1e6,
            "vddp_sleep_mv": table.at("v(xdut.vddp)", t1) * 1e3,
            "vssa_sleep_mv": table.at(SLEEP_VSSA, t1) * 1e3,
            "bitline_low_mv": min(bitlines) * 1e3, "bitline_high_mv": max(bitlines) * 1e3}


def read_figures(path, names):
    """name -> value from lines "name = number", every one of `names` required."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    found = {}
    for n, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=":
            raise MeasureError(f"{path}:{n}: not a line 'name = number'")
        try:
            value = float(parts[2])
        except ValueError:
            raise MeasureError(f"{path}:{n}: {parts[2]} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{n}: {parts[2]} is not a finite number")
        found[parts[0].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def sleep_parts(table, end=None):
    """The sleep current by where it enters from VDD.  idd_ua: the mean over
    the sleep window, as the sleep bench takes it.  header_ua, sequencer_ua,
    array_ua, isolation_ua (dout's VDD stages), clamps_ua (the wordline
    clamps' gates on CLAMP), footer_inverter_ua (the footer's gate inverter)
    and vddp_ua (what the header's drains pass to the periphery): sums of
    transistor terminal currents at the run's last point, just after the
    window, from sleep_parts.end beside the table.  sequencer_ua leaves out
    what its CLAMP output passes to the clamps.  unaccounted_pct: the supply
    current at that point less the six parts, in % of it.

    The array's paths at the same point: pulldowns_ua (the off pull-downs,
    from each cell's '1' node into VSSA), pullups_ua (the off pull-ups, into
    each '0' node), passgates_ua (every pass gate into its bitline, which
    must sit below VSSA) and
    array_other_ua (the array less those three: junctions and gates);
    footer_ua is what leaves VSSA through the footer's switch and clamp.
    VSSA and the bitlines' levels come as the sleep bench gives them."""
    names = ["header_i", "sequencer_i", "array_i", "isolation_i", "clamps_i", "footer_inverter_i",
             "vddp_i", "pulldowns_i", "pullups_i", "passgates_i", "footer_i", "idd_i"]
    if end is None:
        end = read_figures(table.path.parent / "sleep_parts.end", names)
    levels = sleep(table)
    idd = levels.pop("idd_ua")
    if levels["bitline_high_mv"] >= levels["vssa_sleep_mv"]:
        raise MeasureError(f"a bitline ends at {levels['bitline_high_mv']:.1f} mV, not below VSSA "
                           f"({levels['vssa_sleep_mv']:.1f} mV): the pass gates' sum counts each as leaving into its bitline")
    if idd <= 0:
        raise MeasureError(f"the macro returns {-idd:g} uA to VDD asleep")
    if not end["idd_i"] > 0:
        raise MeasureError("the macro returns current to VDD at the end of the run")
    parts = {"header_ua": end["header_i"] * 1e6, "array_ua": end["array_i"] * 1e6,
             "clamps_ua": end["clamps_i"] * 1e6, "isolation_ua": end["isolation_i"] * 1e6,
             "footer_inverter_ua": end["footer_inverter_i"] * 1e6}
    parts["sequencer_ua"] = end["sequencer_i"] * 1e6 - parts["clamps_ua"]
    total = end["idd_i"] * 1e6
    paths = {name: end[f"{name}_i"] * 1e6 for name in ("pulldowns", "pullups", "passgates")}
    figures = {"idd_ua": idd, **parts, "vddp_ua": end["vddp_i"] * 1e6,
               "unaccounted_pct": (total - sum(parts.values())) / total * 100}
    figures.update({f"{name}_ua": value for name, value in paths.items()})
    figures["array_other_ua"] = parts["array_ua"] - sum(paths.values())
    figures["footer_ua"] = end["footer_i"] * 1e6
    figures.update(levels)
    return figures


def split(table):
    """dv_mv: at each rising crossing of SAE through 10% of VDD, the expected-
    high minus the expected-low sense-amplifier input; the first read is of a
    stored 0 (DLB expected high), the second of a stored 1 (DL expected high);
    the smaller of the two, in mV."""
    vdd = table.supply()
    rises = crossings(table, "v(sae)", RAIL_FRACTION * vdd, True, table.t[0], table.t[-1])
    if len(rises) != 2:
        raise MeasureError(f"SAE rose {len(rises)} times; the bench reads twice")
    dv0 = table.at("v(dlb)", rises[0]) - table.at("v(dl)", rises[0])
    dv1 = table.at("v(dl)", rises[1]) - table.at("v(dlb)", rises[1])
    return {"dv_mv": min(dv0, dv1) * 1e3, "dv_read0_mv": dv0 * 1e3, "dv_read1_mv": dv1 * 1e3}


def one_crossing(table, name, frac, rising, t0, t1, vdd):
    """The single crossing of frac * VDD in [t0, t1]; none or more raises."""
    c = crossings(table, name, frac * vdd, rising, t0, t1)
    if len(c) != 1:
        raise MeasureError(
            f"{name} crosses {frac * 100:.0f}% of VDD {'rising' if rising else 'falling'} "
            f"{len(c)} times in {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns; the bench expects once")
    return c[0]


ORDER_WINDOW_BEFORE_NS = 0.5   # a cycle's events are sought from this long before its edge


def order(table, accesses=None):
    """The control edges' order on the reduced circuit, each as a margin in ps
    (positive = in order), the smallest over the bench's cycles:
    pre_before_wl_ps: PRE_N above 90% (precharge off) to the wordline's rise
    through 10%; latch_open_after_wl_ps: the wordline's fall through 10% to LCK's
    fall through 90% (input latches start to open, with CKD); pre_after_wden_ps (writes):
    WDEN's fall through 10% to PRE_N's fall through 90% (precharge starts);
    pre_after_sae_ps (reads): SAE's fall through 10%, which closes dout, to
    PRE_N's fall through 90%."""
    accesses = stim.REDUCED_ORDER if accesses is None else accesses
    vdd = table.supply()
    wl, pre, lck = "v(xdut.wl15)", "v(xdut.pre_n)", "v(xdut.lck)"
    margins = {"pre_before_wl_ps": [], "latch_open_after_wl_ps": [],
               "pre_after_wden_ps": [], "pre_after_sae_ps": []}
    for edge, op, _col, _value in accesses:
        t0 = (stim.reduced_edge_ns(edge) - ORDER_WINDOW_BEFORE_NS) * 1e-9
        t1 = t0 + stim.PERIOD_NS * 1e-9

        def at(name, frac, rising):
            return one_crossing(table, name, frac, rising, t0, t1, vdd)
        pre_on = at(pre, 0.9, False)
        margins["pre_before_wl_ps"].append(at(wl, 0.1, True) - at(pre, 0.9, True))
        margins["latch_open_after_wl_ps"].append(at(lck, 0.9, False) - at(wl, 0.1, False))
        if op == "w":
            margins["pre_after_wden_ps"].append(pre_on - at("v(xdut.wden)", 0.1, False))
        else:
            margins["pre_after_sae_ps"].append(pre_on - at("v(sae)", 0.1, False))
    for name, m in margins.items():
        if not m:
            raise MeasureError(f"{name}: the bench has no cycle that shows it")
    return {name: min(m) * 1e12 for name, m in margins.items()}


def sensed_bit(table, t0, t1, vdd):
    """The bit that the sense amplifier resolved in [t0, t1]: SO and SOB where
    SAE falls through 90%, 1 for SO high and SOB low, 0 for the reverse, None
    for anything else."""
    t = one_crossing(table, "v(sae)", 0.9, False, t0, t1, vdd)
    so, sob = (level(table.at(f"v({n})", t), vdd) for n in ("so", "sob"))
    return {(1, 0): 1, (0, 1): 0}.get((so, sob))


def cell_nodes(table, col):
    return (table[f"v(xdut.xc{gen_reduced.ROW}_{col}.q)"],
            table[f"v(xdut.xc{gen_reduced.ROW}_{col}.qb)"])


def cell_state(table, col, t, vdd):
    """1 or 0 once Q and QB stand more than VDD/2 apart, None nearer."""
    q, qb = (table.at(f"v(xdut.xc{gen_reduced.ROW}_{col}.{n})", t) for n in ("q", "qb"))
    if abs(q - qb) <= vdd / 2:
        return None
    return int(q > qb)


def cycle(edge):
    """The access window of edge `edge`, in s: from just before the edge to
    just before the next one."""
    t0 = (stim.reduced_edge_ns(edge) - ORDER_WINDOW_BEFORE_NS) * 1e-9
    return t0, t0 + stim.PERIOD_NS * 1e-9


def disturb(table, accesses=None):
    """disturb_errors: wrong reads plus cells of row 15 found not holding
    their data just before the next edge (a half-selected cell that flipped,
    or a written cell that did not take its data), each cell counted once;
    read_margin_mv: the smallest separation of a half-selected cell's storage
    nodes, in the direction of its data, over every access (zero = flipped)."""
    accesses = gen_reduced.DISTURB if accesses is None else accesses
    vdd = table.supply()
    held = {c: gen_reduced.stored(gen_reduced.ROW, c) for c in gen_reduced.ROW_COLS}
    wrong, bad_cells, margin = 0, set(), None
    for edge, op, col, value in accesses:
        t0, t1 = cycle(edge)
        window = [k for k, tk in enumerate(table.t) if t0 <= tk <= t1]
        if not window or table.t[-1] < t1:
            raise MeasureError(f"the run does not cover the access at edge {edge}")

        # half-selected cells, in the direction of their data
        for c in gen_reduced.ROW_COLS:
            if c == col:
                continue
            q, qb = cell_nodes(table, c)
            sign = 1 if held[c] else -1
            m = min(sign * (q[k] - qb[k]) for k in window)
            margin = m if margin is None else min(margin, m)

        if op == "w":
            held[col] = value
        else:
            wrong += sensed_bit(table, t0, t1, vdd) != value

        # every cell of the row just before the next edge
        t_check = (stim.reduced_edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
        for c in gen_reduced.ROW_COLS:
            if cell_state(table, c, t_check, vdd) != held[c]:
                bad_cells.add(c)
    if margin is None:
        raise MeasureError("the bench has no access")
    return {"disturb_errors": wrong + len(bad_cells), "wrong_reads": wrong,
            "cell_errors": len(bad_cells), "read_margin_mv": margin * 1e3}


def flip_time(table, col, value, t0, t1):
    """The last time in [t0, t1] at which the cell's Q - QB crosses zero
    towards `value`; None if it never does."""
    q, qb = cell_nodes(table, col)
    t, sign, last = table.t, 1 if value else -1, None
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        d0, d1 = sign * (q[i - 1] - qb[i - 1]), sign * (q[i] - qb[i])
        if d0 <= 0 < d1:
            last = t[i - 1] + -d0 * (t[i] - t[i - 1]) / (d1 - d0)
    return last


def write(table, accesses=None):
    """write_errors: wrong reads plus writes after which the cell does not
    hold the new data just before the next edge; write_time_margin_ps: from
    the moment the written cell flips (Q - QB through zero) to the wordline's
    fall through 50%, the smaller of the write of 0 and of 1 (a cell that never
    flips in the cycle counts from the cycle's end); write_margin_mv: the
    cell's Q - QB in the direction of the new data as the wordline falls."""
    accesses = gen_reduced.WRITE if accesses is None else accesses
    vdd = table.supply()
    errors, margins, times = 0, {}, {}
    for edge, op, col, value in accesses:
        t0, t1 = cycle(edge)
        if op == "r":
            errors += sensed_bit(table, t0, t1, vdd) != value
            continue
        t_fall = one_crossing(table, "v(xdut.wl15)", 0.5, False, t0, t1, vdd)
        q, qb = (table.at(f"v(xdut.xc{gen_reduced.ROW}_{col}.{n})", t_fall) for n in ("q", "qb"))
        margins[value] = min(margins.get(value, math.inf), (q - qb) if value else (qb - q))
        t_flip = flip_time(table, col, value, t0, t1)
        times[value] = min(times.get(value, math.inf), t_fall - (t1 if t_flip is None else t_flip))
        t_check = (stim.reduced_edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
        errors += cell_state(table, col, t_check, vdd) != value
    if set(margins) != {0, 1}:
        raise MeasureError("the bench must write the cell both ways")
    return {"write_errors": errors, "write_margin_mv": min(margins.values()) * 1e3,
            "write0_margin_mv": margins[0] * 1e3, "write1_margin_mv": margins[1] * 1e3,
            "write_time_margin_ps": min(times.values()) * 1e12,
            "write0_time_margin_ps": times[0] * 1e12, "write1_time_margin_ps": times[1] * 1e12}


def inrush(table):
    """peak_ma: the largest current from VDD from the first header gate's
    fall through 50% to the end of the run; vddp_90_ns: from that fall to
    VDDP's first rise through 90% of VDD; idle_peak_ma: the largest current
    over the run's last period, with both legs on and the clock running."""
    vdd = table.supply()
    falls = [c for gate in ("v(hw_n)", "v(hm_n)")
             for c in crossings(table, gate, vdd / 2, False, table.t[0], table.t[-1])]
    if not falls:
        raise MeasureError("neither header gate fell")
    t_on = min(falls)
    rises = crossings(table, "v(vddp)", 0.9 * vdd, True, t_on, table.t[-1])
    if not rises:
        raise MeasureError("VDDP never reached 90% of VDD")
    current = table["i(vdd)"]
    peak = max(-i for tk, i in zip(table.t, current) if tk >= t_on)
    t_idle = table.t[-1] - stim.PERIOD_NS * 1e-9
    if t_idle <= rises[0]:
        raise MeasureError("the run ends within a period of VDDP reaching 90%")
    idle = max(-i for tk, i in zip(table.t, current) if tk >= t_idle)
    return {"peak_ma": peak * 1e3, "vddp_90_ns": (rises[0] - t_on) * 1e9, "idle_peak_ma": idle * 1e3}


# VSSA must move less than this over the second half of its run
VSSA_SETTLED_MV = 0.5


def vssa(table, end=None):
    """vssa_mv: the array's source rail at the run's end, which must have
    settled (VSSA_SETTLED_MV over the second half); array_vdd_na: the array's
    current from VDD, and column_vdd_na one column's share of it; footer_na:
    what the footer takes from VSSA; cell_errors: cells whose '1' node is not
    within 10% of VDD of VDD, or whose '0' node is not within 10% of VDD of
    VSSA, from vssa.end beside the table; bitline_min_mv and bitline_max_mv:
    the 32 bitlines at the end."""
    names = ["array_i", "footer_i"] + [n for r in range(16) for c in range(16)
                                       for n in cell_printout(r, c, path="xdut.xarr")]
    if end is None:
        end = read_figures(table.path.parent / "vssa.end", names)
    vdd = table.supply()
    t_end = table.t[-1]
    v_end = table.at("v(xdut.vssa)", t_end)
    moved = abs(v_end - table.at("v(xdut.vssa)", t_end / 2))
    if moved > VSSA_SETTLED_MV * 1e-3:
        raise MeasureError(f"VSSA moved {moved * 1e3:.2f} mV over the second half of the run: not settled")
    bits = [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)]
    wrong = 0
    for r in range(16):
        for c in range(16):
            q, qb = (end[n] for n in cell_printout(r, c, path="xdut.xarr"))
            one, zero = (q, qb) if bits[r][c] else (qb, q)
            wrong += not (one >= (1 - RAIL_FRACTION) * vdd and abs(zero - v_end) <= RAIL_FRACTION * vdd)
    if not end["array_i"] > 0:
        raise MeasureError("the array returns current to VDD")
    lines = [table[f"v(xdut.{n}{c})"][-1] for n in ("bl", "blb") for c in range(16)]
    return {"vssa_mv": v_end * 1e3, "bitline_min_mv": min(lines) * 1e3, "bitline_max_mv": max(lines) * 1e3, "array_vdd_na": end["array_i"] * 1e9,
            "column_vdd_na": end["array_i"] / 16 * 1e9, "footer_na": end["footer_i"] * 1e9,
            "cell_errors": wrong}


def hold_snm(x, q, qb):
    """The hold static noise margin of two half-cells, each swept alone at
    the inputs x: q[k] is the Q side's output with QB at x[k], qb[k] the QB
    side's with Q at x[k].  In the (Q, QB) plane turned by 45 degrees the
    largest square of a lobe is the largest gap between the curves along
    the diagonal over the square root of 2.  Returns (snm_q0, snm_q1) in
    volts: the lobes of the state Q = 0 and Q = 1; a lobe that has closed
    comes out zero or negative."""
    if not len(x) == len(q) == len(qb) or len(x) < 3:
        raise MeasureError("the transfer curves need three or more points of equal count")
    r2 = math.sqrt(2)
    # QB side: (Q, QB) = (x, qb); Q side: (Q, QB) = (q, x)
    u_b = [(xk - yk) / r2 for xk, yk in zip(x, qb)]
    v_b = [(xk + yk) / r2 for xk, yk in zip(x, qb)]
    u_a = [(yk - xk) / r2 for xk, yk in zip(x, q)][::-1]
    v_a = [(yk + xk) / r2 for xk, yk in zip(x, q)][::-1]
    for name, u in (("QB", u_b), ("Q", u_a)):
        if any(b <= a for a, b in zip(u, u[1:])):
            raise MeasureError(f"the {name} side's transfer curve rises faster than its input")

    at = interpolate
    lo, hi = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    grid = sorted(uq for uq in u_a + u_b if lo <= uq <= hi)
    if len(grid) < 3:
        raise MeasureError("the transfer curves do not overlap")
    gap = [at(u_b, v_b, uq) - at(u_a, v_a, uq) for uq in grid]
    return max(gap) / r2, max(-g for g in gap) / r2


def hold(table):
    """snm_mv: the hold static noise margin in sleep, the smaller lobe;
    snm_q0_mv and snm_q1_mv: each lobe."""
    q0, q1 = hold_snm(table["v(vin)"], table["v(qa)"], table["v(qb)"])
    return {"snm_mv": min(q0, q1) * 1e3, "snm_q0_mv": q0 * 1e3, "snm_q1_mv": q1 * 1e3}


BENCHES = {
    "disturb": ("disturb.dat", disturb),
    "write": ("write.dat", write),
    "order": ("order.dat", order),
    "split": ("split.dat", split),
    "checker": ("checker.dat", checker),
    "access": ("access.dat", access),
    "power": ("power.dat", power),
    "wake": ("wake.dat", wake),
    "sleep": ("sleep.dat", sleep),
    "sleep_parts": ("sleep_parts.dat", sleep_parts),
    "random": ("random.dat", random_reads),
    "inrush": ("inrush.dat", inrush),
    "vssa": ("vssa.dat", vssa),
    "hold": ("hold.dat", hold),
}
# benches whose table is a DC sweep
SCALES = {"hold": "v-sweep"}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("bench", choices=sorted(BENCHES))
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = p.parse_args(argv)
    if not args.dir:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    fname, fn = BENCHES[args.bench]
    table = Table(pathlib.Path(args.dir) / fname, scale=SCALES.get(args.bench, "time"))
    figures = fn(table)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        print(f"measure: {e}", file=sys.stderr)
        sys.exit(1)
