"""Tests of benches/measure.py"""
import bisect
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stim  # noqa: E402
import gen_reduced  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.08          # not 1.2, so that a rail taken from a constant is caught
CLK_DELAY = 0.25    # CLK crosses 50% this long after its planned edge (ns)
PS = 1e-3           # 1 ps in ns


# ---- tables ------------------------------------------------------------------

class Wave:
    """A piecewise-linear signal, built in ns, called with t in seconds."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def ramp(self, t0_ns, t1_ns, v):
        """Hold the present level until t0, then move linearly to v at t1."""
        assert t0_ns >= self.pts[-1][0]
        self.pts += [(t0_ns, self.pts[-1][1]), (t1_ns, v)]
        return self

    def cross(self, t_ns, v, frac=0.9, tr=0.2):
        """Ramp to v over tr ns, at `frac` of the swing at t_ns."""
        return self.ramp(t_ns - frac * tr, t_ns + (1 - frac) * tr, v)

    def scaled(self, k):
        w = Wave(0.0)
        w.pts = [(t, k * v) for t, v in self.pts]
        return w

    @property
    def last(self):
        return self.pts[-1][1]

    def __call__(self, t):
        t_ns = t * 1e9
        ts = [p[0] for p in self.pts]
        k = bisect.bisect_right(ts, t_ns)
        if k == len(ts):
            return self.last
        (ta, va), (tb, vb) = self.pts[k - 1], self.pts[k]
        return vb if tb <= ta else va + (vb - va) * (t_ns - ta) / (tb - ta)


def const(v):
    return lambda t: v


def grid(stop_ns, step_ns, signals):
    """A uniform grid in whole ps, plus every corner of the signals' waves.

    With every corner on the grid the measurement's linear interpolation is
    exact, so known answers hold to 1 ps, 1 nW, 1 nA or 1 uV."""
    ps = set(range(0, round(stop_ns * 1000) + 1, round(step_ns * 1000)))
    for w in signals.values():
        if isinstance(w, Wave):
            ps.update(round(t * 1000) for t, _ in w.pts if t <= stop_ns)
    return [p * 1e-12 for p in sorted(ps)]


def write_table(path, signals, times):
    """Write name -> callable(t) over the time grid in the wrdata format."""
    names = list(signals)
    rows = [" ".join(["time"] + names)]
    for t in times:
        rows.append(" ".join(f"{x: .12e}" for x in [t] + [signals[n](t) for n in names]))
    path.write_text("\n".join(rows) + "\n")
    return path


def table(tmp_path, signals, stop_ns, step_ns, name="bench.dat"):
    return measure.Table(write_table(tmp_path / name, signals, grid(stop_ns, step_ns, signals)))


def clock(last_edge, edge_ns=stim.edge_ns):
    w = Wave(0.0)
    for k in range(last_edge + 1):
        t = edge_ns(k) + CLK_DELAY
        w.ramp(t - 0.05, t + 0.05, VDD).ramp(t + 4.95, t + 5.05, 0.0)
    return w


def levels(word):
    """Q3..Q0 rails of a word."""
    return [VDD * ((word >> (3 - i)) & 1) for i in range(4)]


def q_name(i):
    return f"v({stim.Q_PINS[i].lower()})"


def run_main(bench, folder, capsys):
    measure.main([bench, "--dir", str(folder)])
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, eq, value = line.split()
        assert eq == "="
        out[name] = float(value)
    return out


# ---- Table -------------------------------------------------------------------

def test_table_reads_columns_by_name(tmp_path):
    p = tmp_path / "t.dat"
    p.write_text(" time  V(VDD)  i(vdd)\n 0.0 1.0 -1e-3\n 1e-9 1.2 -2e-3\n")
    t = measure.Table(p)
    assert t.t == [0.0, 1e-9]
    assert t["v(vdd)"] == [1.0, 1.2]
    assert t.at("i(vdd)", 0.25e-9) == pytest.approx(-1.25e-3, abs=1e-15)
    assert t.supply() == pytest.approx(1.1)


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("0.0 1.0\n1e-9 1.0\n", "no header (wrdata without wr_vecnames)"),
    ("v(vdd) time\n0.0 1.0\n1e-9 1.0\n", "header not starting with time"),
    ("time v(vdd)\n0.0 1.0\n1e-9\n", "a row with too few values"),
    ("time v(vdd)\n0.0 1.0\n1e-9 1.0 2.0\n", "a row with too many values"),
    ("time v(vdd)\n0.0 1.0\n1e-9 1.0x\n", "a value that is not a number"),
    ("time v(vdd)\n0.0 1.0\n", "one time point"),
    ("time v(vdd)\n0.0 1.0\n2e-9 1.0\n1e-9 1.0\n", "time going back"),
    ("time v(vdd)\n0.0 1.0\n1e-9 1.0\n1e-9 1.0\n", "time standing still"),
])
def test_table_garbled_raises(tmp_path, text, why):
    p = tmp_path / "t.dat"
    p.write_text(text)
    with pytest.raises(MeasureError):
        measure.Table(p)


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
def test_table_non_finite_value_raises(tmp_path, bad):
    p = tmp_path / "t.dat"
    p.write_text(f"time v(vdd)\n0.0 1.0\n1e-9 {bad}\n2e-9 1.0\n")
    with pytest.raises(MeasureError):
        measure.Table(p)


def test_table_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.Table(tmp_path / "none.dat")


def test_table_missing_vector_raises(tmp_path):
    t = table(tmp_path, {"v(vdd)": const(VDD)}, 10, 1)
    with pytest.raises(MeasureError):
        t["v(q3)"]
    with pytest.raises(MeasureError):
        measure.access(t)          # no v(clk), no Q


def test_table_at_outside_the_run_raises(tmp_path):
    t = table(tmp_path, {"v(vdd)": const(VDD)}, 10, 1)
    with pytest.raises(MeasureError):
        t.at("v(vdd)", 11e-9)


# ---- main --------------------------------------------------------------------

def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        measure.main(["power"])


def test_main_reads_the_folder_from_signoff_dir(tmp_path, monkeypatch, capsys):
    power_table(tmp_path, name="power.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["power"])
    assert capsys.readouterr().out.split() == ["avg_uw", "=", "87.75"]


def test_script_fails_with_a_message_on_a_missing_table(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "wake", "--dir", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1
    assert r.stdout == ""
    assert r.stderr.startswith("measure: no waveform table")


# ---- checker -----------------------------------------------------------------

def checker_signals(schedule, wrong=None):
    """Each read drives Q to its expected word 1 ns after its edge; wrong maps
    a read's edge to the Q3..Q0 levels (V) it returns instead."""
    wrong = wrong or {}
    waves = [Wave(0.0) for _ in stim.Q_PINS]
    for a in schedule:
        if a.op != "r":
            continue
        t = stim.edge_ns(a.edge) + 1.0
        for w, v in zip(waves, wrong.get(a.edge) or levels(a.data)):
            if v != w.last:
                w.ramp(t, t + 0.2, v)
    sig = {"v(vdd)": const(VDD)}
    sig.update({q_name(i): w for i, w in enumerate(waves)})
    sig["v(xdut.xcore.vssa)"] = vssa_bounces(schedule)
    return sig, stim.edge_ns(schedule[-1].edge + 1) + 1


BOUNCE_EDGE_INDEX = 21     # the access with the largest bounce, a read


def vssa_bounces(schedule):
    """VSSA starts 60 mV up and falls to 0 before the first edge; each access
    lifts it 15 mV for 1 ns after its edge, the access BOUNCE_EDGE_INDEX by 27 mV."""
    w = Wave(0.06).ramp(1.0, 2.0, 0.0)
    for k, a in enumerate(schedule):
        t, v = stim.edge_ns(a.edge) + 0.5, 0.027 if k == BOUNCE_EDGE_INDEX else 0.015
        w.ramp(t, t + 0.1, v).ramp(t + 1.0, t + 1.1, 0.0)
    return w


def cells_file(folder, bits, changed=None):
    """The deck's printout of every cell's q and qb for bits[row][col];
    changed maps (row, col) to the (q, qb) volts printed instead."""
    changed = changed or {}
    lines = []
    for r in range(16):
        for c in range(16):
            q, qb = changed.get((r, c), (VDD * bits[r][c], VDD * (1 - bits[r][c])))
            node = f"v(xdut.xcore.xarr.xc{r}_{c}"
            lines += [f"{node}.q)[last] = {q:e}", f"{node}.qb)[last] = {qb:e}"]
    path = Path(folder) / "checker_cells.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def checker_table(tmp_path, wrong=None, schedule=None, name="bench.dat", changed=None):
    schedule = stim.checker_schedule() if schedule is None else schedule
    sig, stop = checker_signals(schedule, wrong)
    cells_file(tmp_path, stim.array_after(schedule), changed)
    return table(tmp_path, sig, stop, 0.5, name)


PASS = [a for a in stim.checker_schedule() if a.tag == "pass"]
RIGHT = {"correct_reads": 32, "cell_errors": 0, "unwritten_cell_errors": 0, "vssa_bounce_mv": pytest.approx(27.0, abs=1e-6)}
# row 2's written word sits at mux 2; mux 0 of that row is never written
WRITTEN_CELL, UNWRITTEN_CELL = (2, 4 * 1 + 2), (2, 4 * 3 + 0)


def test_checker_all_right(tmp_path):
    assert measure.checker(checker_table(tmp_path)) == RIGHT


@pytest.mark.parametrize("k", [0, 5, 20, 31])   # both passes, first and last read
def test_checker_one_wrong_bit_costs_one_read(tmp_path, k):
    a = PASS[k]
    t = checker_table(tmp_path, {a.edge: levels(a.data ^ 0b0010)})
    assert measure.checker(t) == dict(RIGHT, correct_reads=31)


@pytest.mark.parametrize("level", [1.0, 0.5])   # flipped, or between the rails
def test_checker_cell_in_an_unwritten_word(tmp_path, level):
    t = checker_table(tmp_path, changed={UNWRITTEN_CELL: (level * VDD, (1 - level) * VDD)})
    assert measure.checker(t) == dict(RIGHT, cell_errors=1, unwritten_cell_errors=1)


def test_checker_cell_in_a_written_word(tmp_path):
    bits = stim.array_after(stim.checker_schedule())
    r, c = WRITTEN_CELL
    assert stim.word_addr(r, c % 4) in stim.checker_words()
    flipped = (VDD * (1 - bits[r][c]), VDD * bits[r][c])
    t = checker_table(tmp_path, changed={WRITTEN_CELL: flipped})
    assert measure.checker(t) == dict(RIGHT, cell_errors=1, unwritten_cell_errors=0)


def test_checker_cell_with_both_nodes_high_is_an_error(tmp_path):
    t = checker_table(tmp_path, changed={UNWRITTEN_CELL: (0.95 * VDD, 0.95 * VDD)})
    assert measure.checker(t)["cell_errors"] == 1


@pytest.mark.parametrize("pin, frac, right", [
    (1, 0.85, False), (1, 0.95, True),    # Q2 expects 1: 85% of VDD is not a 1
    (0, 0.15, False), (0, 0.05, True),    # Q3 expects 0: 15% of VDD is not a 0
    (1, 0.50, False),
])
def test_checker_level_between_rails_is_wrong(tmp_path, pin, frac, right):
    a = next(a for a in PASS if a.data == 0b0101)
    lv = levels(a.data)
    lv[pin] = frac * VDD
    t = checker_table(tmp_path, {a.edge: lv})
    assert measure.checker(t)["correct_reads"] == (32 if right else 31)


def test_checker_bounce_is_the_largest_after_the_first_edge(tmp_path):
    # the 60 mV at the start, before the first access, does not count
    assert measure.checker(checker_table(tmp_path))["vssa_bounce_mv"] == pytest.approx(27.0, abs=1e-6)


def test_checker_without_vssa_fails(tmp_path):
    schedule = stim.checker_schedule()
    sig, stop = checker_signals(schedule)
    del sig["v(xdut.xcore.vssa)"]
    cells_file(tmp_path, stim.array_after(schedule))
    with pytest.raises(MeasureError, match="no vector"):
        measure.checker(table(tmp_path, sig, stop, 0.5))


def test_checker_without_the_cells_file_fails(tmp_path):
    t = checker_table(tmp_path)
    (tmp_path / "checker_cells.txt").unlink()
    with pytest.raises(MeasureError):
        measure.checker(t)


@pytest.mark.parametrize("edit", ["drop", "garble", "nan", "no_index"])
def test_checker_bad_cells_file_fails(tmp_path, edit):
    t = checker_table(tmp_path)
    path = tmp_path / "checker_cells.txt"
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = lines[:-1]
    elif edit == "garble":
        lines[7] = lines[7].replace("=", ":")
    elif edit == "nan":
        lines[7] = lines[7].split("=")[0] + "= nan"
    else:
        lines[7] = lines[7].replace("[last]", "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.checker(t)


def test_main_checker_prints_its_figures(tmp_path, capsys):
    checker_table(tmp_path, {PASS[3].edge: levels(PASS[3].data ^ 0b1000)}, name="checker.dat",
                  changed={UNWRITTEN_CELL: (VDD, 0.0), (15, 14): (VDD, 0.0)})
    assert run_main("checker", tmp_path, capsys) == {"correct_reads": 31, "cell_errors": 2,
                                                     "unwritten_cell_errors": 1,
                                                     "vssa_bounce_mv": pytest.approx(27.0, abs=1e-3)}


# ---- access ------------------------------------------------------------------

UP, DOWN = [a for a in stim.access_schedule() if a.tag == "measure"]
HOLD = [a for a in stim.access_schedule() if a.tag == "hold"]
ACCESS_STOP_NS = stim.edge_ns(stim.access_schedule()[-1].edge + 1) + 2


def access_signals(rise, fall):
    """Q bit i crosses 90% of VDD rise[i] ns after the CLK 50% crossing of the
    0-to-1 read, and 10% of VDD fall[i] ns after that of the 1-to-0 read."""
    assert (UP.data, DOWN.data) == (0xF, 0x0)
    sig = {"v(vdd)": const(VDD), "v(clk)": clock(stim.access_schedule()[-1].edge + 1)}
    for i in range(4):
        sig[q_name(i)] = (Wave(0.0)
                          .cross(stim.edge_ns(UP.edge) + CLK_DELAY + rise[i], VDD)
                          .cross(stim.edge_ns(DOWN.edge) + CLK_DELAY + fall[i], 0.0))
    return sig


def access_table(tmp_path, sig, name="bench.dat"):
    return table(tmp_path, sig, ACCESS_STOP_NS, 0.5, name)


@pytest.mark.parametrize("rise, fall, want", [
    ([1.234, 0.800, 1.100, 0.900], [0.700, 0.950, 1.000, 0.600], 1.234),   # the 0-to-1 read is slower
    ([0.900, 0.800, 1.100, 0.700], [0.700, 0.950, 1.000, 1.567], 1.567),   # the 1-to-0 read is slower
    ([0.900, 1.345, 1.100, 0.700], [0.700, 0.950, 1.000, 0.600], 1.345),   # the slowest bit is not Q3 or Q0
    ([0.900, 0.800, 1.100, 0.700], [0.700, 3.200, 1.000, 0.600], 3.200),   # just inside the step control's window
])
def test_access_known_delay(tmp_path, rise, fall, want):
    f = measure.access(access_table(tmp_path, access_signals(rise, fall)))
    assert f["t_access_ns"] == pytest.approx(want, abs=PS)
    assert f["q_hold_errors"] == 0


def test_main_access_prints_its_figures(tmp_path, capsys):
    access_table(tmp_path, access_signals([1.0, 1.1, 1.2, 1.3], [0.5] * 4), name="access.dat")
    out = run_main("access", tmp_path, capsys)
    assert out["t_access_ns"] == pytest.approx(1.3, abs=PS)
    assert out["q_hold_errors"] == 0


def test_access_takes_the_last_entry_into_the_rail(tmp_path):
    # Q1 reaches 90% at 0.6 ns, sags to half VDD, and is back at 90% at 1.4 ns
    sig = access_signals([1.0, 1.0, 0.6, 1.0], [1.0] * 4)
    t = stim.edge_ns(UP.edge) + CLK_DELAY
    sig[q_name(2)] = (Wave(0.0).cross(t + 0.6, VDD).ramp(t + 0.8, t + 1.0, 0.5 * VDD)
                      .cross(t + 1.4, VDD, frac=0.8)      # 0.9 VDD is 80% of the way from 0.5 VDD
                      .cross(stim.edge_ns(DOWN.edge) + CLK_DELAY + 1.0, 0.0))
    assert measure.access(access_table(tmp_path, sig))["t_access_ns"] == pytest.approx(1.4, abs=PS)


def test_access_bit_crossing_the_wrong_way_raises(tmp_path):
    sig = access_signals([1.0] * 4, [1.0] * 4)
    # Q2 starts high and falls at the 0-to-1 read, then stays low
    sig[q_name(1)] = Wave(VDD).cross(stim.edge_ns(UP.edge) + CLK_DELAY + 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.access(access_table(tmp_path, sig))


@pytest.mark.parametrize("pin, rail", [(0, 0.0), (3, VDD)])
def test_access_bit_that_never_switches_raises(tmp_path, pin, rail):
    # Q3 sits low through the 0-to-1 read; Q0 sits high through the 1-to-0 read
    sig = access_signals([1.0] * 4, [1.0] * 4)
    w = Wave(0.0) if rail == 0.0 else Wave(0.0).cross(stim.edge_ns(UP.edge) + CLK_DELAY + 1.0, VDD)
    sig[q_name(pin)] = w
    with pytest.raises(MeasureError):
        measure.access(access_table(tmp_path, sig))


def test_access_bit_already_on_its_new_rail_raises(tmp_path):
    # Q3 is high before the 0-to-1 read (the priming read left it there) and
    # never switches at it: its rising access time is not measured at all
    sig = access_signals([1.0] * 4, [1.0] * 4)
    sig[q_name(0)] = Wave(VDD).cross(stim.edge_ns(DOWN.edge) + CLK_DELAY + 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.access(access_table(tmp_path, sig))


@pytest.mark.parametrize("read", ["up", "down"])
def test_access_past_the_step_control_window_raises(tmp_path, read):
    # Q valid 3.3 ns after CLK at 50%, 3.55 ns after the planned edge: the
    # deck's short steps end 3.5 ns after it
    late = [1.0, 1.0, 3.3, 1.0]
    sig = access_signals(late if read == "up" else [1.0] * 4, late if read == "down" else [1.0] * 4)
    assert stim.ACCESS_WINDOW_NS[1] == 3.5
    with pytest.raises(MeasureError):
        measure.access(access_table(tmp_path, sig))


def test_access_first_read_starts_from_the_given_word(tmp_path):
    # Q starts at 1111: with that as the start, the 0-to-1 read has no bit to
    # switch and its bits are not on their old rail, which raises
    sig = access_signals([1.0] * 4, [1.0] * 4)
    for i in range(4):
        sig[q_name(i)] = Wave(VDD).cross(stim.edge_ns(DOWN.edge) + CLK_DELAY + 1.0, 0.0)
    table_ = access_table(tmp_path, sig)
    with pytest.raises(MeasureError):
        measure.access(table_)
    assert measure.access(table_, start=0xF)["t_access_ns"] == pytest.approx(1.0, abs=PS)


def test_access_no_clock_edge_raises(tmp_path):
    sig = access_signals([1.0] * 4, [1.0] * 4)
    sig["v(clk)"] = const(0.0)
    with pytest.raises(MeasureError):
        measure.access(access_table(tmp_path, sig))


@pytest.mark.parametrize("glitches, errors", [
    ({1: 0.30}, 1),                  # Q2 leaves the low rail in the idle cycles
    ({1: 0.15, 3: 0.50}, 2),         # two bits
    ({1: 0.05}, 0),                  # within 10% of the rail: held
])
@pytest.mark.parametrize("cycle", [0, -1])     # the first and the last idle cycle
def test_access_hold_errors(tmp_path, glitches, errors, cycle):
    sig = access_signals([1.0] * 4, [1.0] * 4)
    t = stim.edge_ns(HOLD[cycle].edge) + 2.0       # an idle cycle with FAST toggling
    for pin, frac in glitches.items():
        sig[q_name(pin)].ramp(t, t + 0.5, frac * VDD).ramp(t + 1.0, t + 1.5, 0.0)
    f = measure.access(access_table(tmp_path, sig))
    assert f["q_hold_errors"] == errors
    assert f["t_access_ns"] == pytest.approx(1.0, abs=PS)


# ---- power -------------------------------------------------------------------

def power_signals(sign=1.0):
    """-50 uA all along; -1 mA pulses over 32..38 ns and 193..199 ns, which
    straddle the window [edge 3, edge 19] = [35, 195] ns and put 3 pC and 2 pC
    into it; -5 mA before the window.  Charge in the window: 8 + 5 = 13 pC."""
    averaged = [a.edge for a in stim.power_schedule() if a.tag == "power"]
    assert stim.edge_ns(averaged[0]) == 35.0
    assert stim.edge_ns(averaged[-1] + 1) == 195.0
    amps = (Wave(-50e-6).ramp(10, 10.1, -5.05e-3).ramp(20, 20.1, -50e-6)
            .ramp(31.95, 32.05, -1.05e-3).ramp(37.95, 38.05, -50e-6)
            .ramp(192.95, 193.05, -1.05e-3).ramp(198.95, 199.05, -50e-6))
    return {"v(vdd)": const(VDD), "i(vdd)": amps.scaled(sign)}


def power_table(tmp_path, sign=1.0, name="bench.dat"):
    return table(tmp_path, power_signals(sign), 210, 1, name)


def test_power_known_charge(tmp_path):
    # 13 pC in 160 ns at 1.08 V: 1.08 * 13e-12 / 160e-9 = 87.75 uW
    assert measure.power(power_table(tmp_path))["avg_uw"] == pytest.approx(87.75, abs=1e-3)


def test_power_sign(tmp_path):
    # a source that sinks current is not drawing power
    assert measure.power(power_table(tmp_path, sign=-1.0))["avg_uw"] == pytest.approx(-87.75, abs=1e-3)


def test_main_power_prints_its_figure(tmp_path, capsys):
    power_table(tmp_path, name="power.dat")
    assert run_main("power", tmp_path, capsys) == {"avg_uw": pytest.approx(87.75, abs=1e-3)}


def test_power_schedule_with_nothing_to_average_raises(tmp_path):
    untagged = [stim.Access(a.edge, a.op, a.addr, a.data) for a in stim.power_schedule()]
    with pytest.raises(MeasureError):
        measure.power(power_table(tmp_path), untagged)


def test_power_run_shorter_than_the_window_raises(tmp_path):
    sig = {"v(vdd)": const(VDD), "i(vdd)": const(-50e-6)}
    with pytest.raises(MeasureError):
        measure.power(table(tmp_path, sig, 190, 1))


# ---- wake --------------------------------------------------------------------

RELEASES, WAKE_ACC, SLEEP_EDGE, STOP_EDGE, RESTART_EDGE = stim.wake_plan()
REL = dict((tag, t) for t, tag in RELEASES)
WAKE_READS = [a for a in WAKE_ACC if a.op == "r"]
WAKE_STOP_NS = stim.edge_ns(WAKE_READS[-1].edge + 1) + 1
SLOW_PIN = {"wake1": 2, "wake2": 3}     # Q1, Q0: the last bit of each wake


def wake_signals(ready_up, delay, words=None):
    """READY rises at ready_up[tag] ns and falls after the sleep edge; each
    read drives Q to its expected word (or words[edge]), a changing bit
    crossing 90% / 10% of VDD delay[tag] ns after CLK (0.3 ns sooner for
    every bit but SLOW_PIN[tag])."""
    words = words or {}
    ready = (Wave(0.0).ramp(ready_up["wake1"], ready_up["wake1"] + 0.1, VDD)
             .ramp(stim.edge_ns(SLEEP_EDGE + 1) + 1, stim.edge_ns(SLEEP_EDGE + 1) + 1.1, 0.0)
             .ramp(ready_up["wake2"], ready_up["wake2"] + 0.1, VDD))
    qs = [Wave(0.0) for _ in range(4)]
    for a in WAKE_READS:
        t = stim.edge_ns(a.edge) + CLK_DELAY
        for i, (w, v) in enumerate(zip(qs, levels(words.get(a.edge, a.data)))):
            if v != w.last:
                w.cross(t + delay[a.tag] - (0 if i == SLOW_PIN[a.tag] else 0.3), v)
    sig = {"v(vdd)": const(VDD), "v(clk)": clock(WAKE_READS[-1].edge + 1), "v(ready)": ready,
           "v(xdut.vddp)": const(VDD), "i(vdd)": const(-1e-4)}
    sig.update({q_name(i): w for i, w in enumerate(qs)})
    # resolved power-up: every latched node on one rail or the other
    sig.update({n: const(VDD * (i % 2)) for i, n in enumerate(stim.POWERUP_NODES)})
    return sig


def wake_table(tmp_path, sig, name="bench.dat"):
    return table(tmp_path, sig, WAKE_STOP_NS, 1, name)


def first_read(tag, k):
    """Edge of the k-th read of a wake."""
    return [a.edge for a in WAKE_READS if a.tag == tag][k]


def ready_up():
    """READY up 8 ns before each wake's first read."""
    return {tag: stim.edge_ns(first_read(tag, 0)) - 8 for tag in ("wake1", "wake2")}


@pytest.mark.parametrize("low, high", [("wake1", "wake2"), ("wake2", "wake1")])
def test_wake_header_steps(tmp_path, low, high):
    # VDDP reaches 80% (one wake) and 95% (the other) of VDD at the end of WEAK,
    # and VDD sources a 3 mA (one) and a 2 mA (other) peak in WEAK or ON
    up = ready_up()
    sig = wake_signals(up, {"wake1": 1.0, "wake2": 1.0})
    vddp, amps = Wave(0.0), Wave(-1e-4)
    steps = {low: (0.80, 3e-3), high: (0.95, 2e-3)}
    for tag in ("wake1", "wake2"):           # the waves are built in time order
        frac, peak = steps[tag]
        w = min(a.edge for a in WAKE_ACC if a.tag == "refused" and stim.edge_ns(a.edge) > REL[tag])
        vddp.ramp(stim.edge_ns(w) + 0.5, stim.edge_ns(w + 1) - 0.5, frac * VDD)
        vddp.ramp(stim.edge_ns(w + 1) + 0.5, stim.edge_ns(w + 1) + 1.0, VDD)
        amps.ramp(stim.edge_ns(w + 1) + 0.2, stim.edge_ns(w + 1) + 0.3, -peak)
        amps.ramp(stim.edge_ns(w + 1) + 0.4, stim.edge_ns(w + 1) + 0.5, -1e-4)
        if tag == "wake1":
            vddp.ramp(stim.edge_ns(SLEEP_EDGE + 2), stim.edge_ns(SLEEP_EDGE + 2) + 100, 0.0)
    sig["v(xdut.vddp)"], sig["i(vdd)"] = vddp, amps
    f = measure.wake(wake_table(tmp_path, sig))
    assert f["vddp_weak_end_pct"] == pytest.approx(80.0, abs=1e-6)
    assert f["inrush_ma"] == pytest.approx(3.0, abs=1e-9)


def weak_end_ns(tag):
    w = min(a.edge for a in WAKE_ACC if a.tag == "refused" and stim.edge_ns(a.edge) > REL[tag])
    return stim.edge_ns(w + 1) - 0.1


@pytest.mark.parametrize("worse, better", [("wake1", "wake2"), ("wake2", "wake1")])
def test_wake_unresolved_node_at_the_end_of_weak(tmp_path, worse, better):
    # ENL sits 0.27 V above ground in one wake, PRE_N 0.108 V below VDDP in
    # the other (VDDP at 0.972 V there): the worst is 0.27 V, 25% of 1.08 V
    up = ready_up()
    sig = wake_signals(up, {"wake1": 1.0, "wake2": 1.0})
    assert VDD == pytest.approx(1.08)
    enl, pre, vddp = Wave(0.0), Wave(VDD), Wave(VDD)
    for tag in ("wake1", "wake2"):
        t = weak_end_ns(tag)
        if tag == worse:
            enl.ramp(t - 2.0, t - 1.9, 0.27).ramp(t + 1.0, t + 1.1, 0.0)
        else:
            vddp.ramp(t - 2.0, t - 1.9, 0.972).ramp(t + 1.0, t + 1.1, VDD)
            pre.ramp(t - 2.0, t - 1.9, 0.864).ramp(t + 1.0, t + 1.1, VDD)
    sig["v(xdut.xcore.enl)"], sig["v(xdut.xcore.pre_n)"], sig["v(xdut.vddp)"] = enl, pre, vddp
    f = measure.wake(wake_table(tmp_path, sig))
    assert f["powerup_node_pct"] == pytest.approx(25.0, abs=1e-6)
    assert f["vddp_weak_end_pct"] == pytest.approx(90.0, abs=1e-6)


def test_wake_missing_powerup_node_raises(tmp_path):
    up = ready_up()
    sig = wake_signals(up, {"wake1": 1.0, "wake2": 1.0})
    del sig["v(xdut.xcore.xq2.mb)"]
    with pytest.raises(MeasureError):
        measure.wake(wake_table(tmp_path, sig))


def test_wake_plan_as_the_tests_assume():
    assert [a.data for a in WAKE_READS] == [0b1010] * 2 + [0b0101] * 2
    assert REL == {"wake1": 15.5, "wake2": stim.edge_ns(RESTART_EDGE) + 0.5}


@pytest.mark.parametrize("d1, d2", [(2.5, 1.2), (1.0, 2.8)])   # the later wake first, then second
def test_wake_known_times(tmp_path, d1, d2):
    up = ready_up()
    f = measure.wake(wake_table(tmp_path, wake_signals(up, {"wake1": d1, "wake2": d2})))
    w1 = stim.edge_ns(first_read("wake1", 0)) + CLK_DELAY + d1 - REL["wake1"]
    w2 = stim.edge_ns(first_read("wake2", 0)) + CLK_DELAY + d2 - REL["wake2"]
    assert f["first_read_power_up_ns"] == pytest.approx(w1, abs=PS)
    assert f["first_read_after_sleep_ns"] == pytest.approx(w2, abs=PS)
    assert f["first_read_ns"] == pytest.approx(max(w1, w2), abs=PS)
    assert abs(w1 - w2) > 1.0


@pytest.mark.parametrize("after_ns", [0.5, 3.0])
def test_wake_read_before_ready_is_not_counted(tmp_path, after_ns):
    # READY rises just after the first read's edge: that read is refused (its
    # Q is junk) and the wake is timed on the second read
    e0, e1 = first_read("wake1", 0), first_read("wake1", 1)
    up = {"wake1": stim.edge_ns(e0) + after_ns, "wake2": stim.edge_ns(first_read("wake2", 0)) - 8}
    sig = wake_signals(up, {"wake1": 1.5, "wake2": 1.5}, words={e0: 0b0101})
    f = measure.wake(wake_table(tmp_path, sig))
    assert f["first_read_power_up_ns"] == pytest.approx(stim.edge_ns(e1) + CLK_DELAY + 1.5 - REL["wake1"], abs=PS)


def test_main_wake_prints_its_figures(tmp_path, capsys):
    up = ready_up()
    wake_table(tmp_path, wake_signals(up, {"wake1": 2.0, "wake2": 1.0}), name="wake.dat")
    out = run_main("wake", tmp_path, capsys)
    w1 = stim.edge_ns(first_read("wake1", 0)) + CLK_DELAY + 2.0 - REL["wake1"]
    assert w1 == pytest.approx(31.75)
    assert out == {"first_read_ns": pytest.approx(w1, abs=PS),
                   "first_read_power_up_ns": pytest.approx(w1, abs=PS),
                   "first_read_after_sleep_ns": pytest.approx(
                       stim.edge_ns(first_read("wake2", 0)) + CLK_DELAY + 1.0 - REL["wake2"], abs=PS),
                   "vddp_weak_end_pct": pytest.approx(100.0, abs=1e-6),
                   "powerup_node_pct": pytest.approx(0.0, abs=1e-6),
                   "inrush_ma": pytest.approx(0.1, abs=1e-9)}


@pytest.mark.parametrize("tag, k, word", [
    ("wake2", 0, 0b1010),   # the first accepted read after sleep shows the refused writes' data
    ("wake1", 0, 0b1011),   # the first accepted read after power-up: one bit wrong
    ("wake1", 1, 0b1000),   # a later accepted read: one bit wrong
])
def test_wake_accepted_read_with_wrong_data_raises(tmp_path, tag, k, word):
    up = ready_up()
    sig = wake_signals(up, {"wake1": 1.5, "wake2": 1.5}, words={first_read(tag, k): word})
    with pytest.raises(MeasureError):
        measure.wake(wake_table(tmp_path, sig))


def test_wake_no_read_accepted_raises(tmp_path):
    up = {"wake1": ready_up()["wake1"], "wake2": WAKE_STOP_NS + 10}   # READY never rises after the sleep
    sig = wake_signals(up, {"wake1": 1.5, "wake2": 1.5})
    with pytest.raises(MeasureError):
        measure.wake(wake_table(tmp_path, sig))


# ---- sleep -------------------------------------------------------------------

T_OFF = 60.0                                          # HM_N crosses VDD/2
W0 = T_OFF + 5 * stim.SLEEP_TAU_NS                    # the window: five time constants on
W1 = W0 + stim.SLEEP_WINDOW_NS


VSSA_END = 0.25       # VSSA's level in sleep


def sleep_signals(vddp=None, vssa=None):
    """-1 mA until 10 ns before the window and from 10 ns after it; -3 uA
    between, with a -0.5 mA, 2 ns pulse in mid-window (1 pC, 2 uA over the
    500 ns window): 5 uA.  VSSA rises to 0.25 V with a 100 ns time constant;
    bitline k of the 32 sits at 40 + k mV, so the lowest at 40 mV, the
    highest at 71 mV."""
    assert stim.SLEEP_WINDOW_NS == 500.0
    mid = (W0 + W1) / 2
    hm = Wave(0.0).ramp(T_OFF - 0.05, T_OFF + 0.05, VDD)
    amps = (Wave(-1e-3).ramp(W0 - 10, W0 - 5, -3e-6)
            .ramp(mid - 1.05, mid - 0.95, -503e-6).ramp(mid + 0.95, mid + 1.05, -3e-6)
            .ramp(W1 + 5, W1 + 10, -1e-3))
    if vddp is None:
        vddp = lambda t: 0.3 + (VDD - 0.3) * math.exp(-max(0.0, t * 1e9 - T_OFF) / stim.SLEEP_TAU_NS)
    if vssa is None:
        vssa = lambda t: VSSA_END * (1 - math.exp(-max(0.0, t * 1e9 - T_OFF) / 100.0))
    sig = {"v(vdd)": const(VDD), "v(xdut.hm_n)": hm, "v(xdut.vddp)": vddp, "v(xdut.xcore.vssa)": vssa,
           "i(vdd)": amps}
    for k, name in enumerate(measure.SLEEP_BITLINES):
        sig[name] = const(0.040 + 0.001 * k)
    return sig


def sleep_table(tmp_path, sig, stop_ns=W1 + 50):
    return table(tmp_path, sig, stop_ns, 1, "bench.dat")


def test_sleep_known_current(tmp_path):
    f = measure.sleep(sleep_table(tmp_path, sleep_signals()))
    assert f["idd_ua"] == pytest.approx(5.0, abs=1e-3)
    v_end = 0.3 + (VDD - 0.3) * math.exp(-(W1 - T_OFF) / stim.SLEEP_TAU_NS)
    assert f["vddp_sleep_mv"] == pytest.approx(v_end * 1e3, abs=1e-3)
    assert f["vssa_sleep_mv"] == pytest.approx(VSSA_END * 1e3, abs=1e-3)
    assert (f["bitline_low_mv"], f["bitline_high_mv"]) == (pytest.approx(40.0, abs=1e-6), pytest.approx(71.0, abs=1e-6))


@pytest.mark.parametrize("moved_mv, settled", [(2.7, False), (2.4, True)])   # 1% of 0.25 V: 2.5 mV
def test_sleep_vssa_still_moving(tmp_path, moved_mv, settled):
    vssa = Wave(0.0).ramp(T_OFF, W0 - 1, VSSA_END - 1e-3)
    vssa.ramp(W0 - 1, W1, VSSA_END - 1e-3 + moved_mv * 1e-3 * (W1 - W0 + 1) / (W1 - W0))
    sig = sleep_signals(vssa=vssa)
    if settled:
        assert measure.sleep(sleep_table(tmp_path, sig))["idd_ua"] == pytest.approx(5.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="VSSA"):
            measure.sleep(sleep_table(tmp_path, sig))


def test_sleep_vssa_falling_through_the_window_raises(tmp_path):
    vssa = Wave(0.3).ramp(W0 - 1, W1 + 1, 0.29)
    with pytest.raises(MeasureError, match="VSSA"):
        measure.sleep(sleep_table(tmp_path, sleep_signals(vssa=vssa)))


@pytest.mark.parametrize("name", ["v(xdut.xcore.vssa)", "v(xdut.xcore.blb15)"])
def test_sleep_missing_level_raises(tmp_path, name):
    sig = sleep_signals()
    del sig[name]
    with pytest.raises(MeasureError, match="no vector"):
        measure.sleep(sleep_table(tmp_path, sig))


def test_sleep_sign(tmp_path):
    sig = sleep_signals()
    sig["i(vdd)"] = sig["i(vdd)"].scaled(-1.0)
    assert measure.sleep(sleep_table(tmp_path, sig))["idd_ua"] == pytest.approx(-5.0, abs=1e-3)


@pytest.mark.parametrize("moved_mv, settled", [(11.5, False), (10.0, True)])   # 1% of 1.08 V: 10.8 mV
def test_sleep_vddp_still_moving(tmp_path, moved_mv, settled):
    vddp = Wave(0.5).ramp(W0 - 1, W1 + 1, 0.5 - moved_mv * 1e-3 * (W1 - W0 + 2) / (W1 - W0))
    sig = sleep_signals(vddp)
    if settled:
        assert measure.sleep(sleep_table(tmp_path, sig))["idd_ua"] == pytest.approx(5.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError):
            measure.sleep(sleep_table(tmp_path, sig))


def test_sleep_window_follows_the_last_turn_off(tmp_path):
    # HM_N pulses high at 20..30 ns before the header turns off for good at 60 ns
    sig = sleep_signals()
    sig["v(xdut.hm_n)"] = (Wave(0.0).ramp(19.95, 20.05, VDD).ramp(29.95, 30.05, 0.0)
                           .ramp(T_OFF - 0.05, T_OFF + 0.05, VDD))
    assert measure.sleep(sleep_table(tmp_path, sig))["idd_ua"] == pytest.approx(5.0, abs=1e-3)


def test_sleep_header_never_off_raises(tmp_path):
    sig = sleep_signals()
    sig["v(xdut.hm_n)"] = const(0.0)
    with pytest.raises(MeasureError):
        measure.sleep(sleep_table(tmp_path, sig))


def test_sleep_run_ends_before_the_window_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.sleep(sleep_table(tmp_path, sleep_signals(), stop_ns=W1 - 1))


# ---- sleep_parts -------------------------------------------------------------

# header, sequencer and core pins in uA over the window; the sequencer pin
# carries the clamps' 0.05 uA, so the parts leave 0.1 uA of the 5 uA total
# unaccounted (2%)
END_A = {"header_i": 1.0e-6, "sequencer_i": 0.7e-6, "array_i": 2.9e-6, "isolation_i": 0.2e-6,
         "clamps_i": 0.05e-6, "footer_inverter_i": 0.1e-6, "vddp_i": 0.9e-6,
         "pulldowns_i": 1.2e-6, "pullups_i": 0.8e-6, "passgates_i": 0.6e-6, "footer_i": 1.9e-6,
         "idd_i": 5.0e-6}


def sleep_parts_run(folder, end=END_A):
    write_table(folder / "sleep_parts.dat", sleep_signals(), grid(W1 + 50, 1, sleep_signals()))
    (folder / "sleep_parts.end").write_text("".join(f"{k} = {v:.5E}\n" for k, v in end.items()))
    return folder


def test_sleep_parts_known_answer(tmp_path):
    f = measure.sleep_parts(measure.Table(sleep_parts_run(tmp_path) / "sleep_parts.dat"))
    want = {"idd_ua": 5.0, "header_ua": 1.0, "sequencer_ua": 0.65, "clamps_ua": 0.05,
            "array_ua": 2.9, "isolation_ua": 0.2, "footer_inverter_ua": 0.1, "vddp_ua": 0.9,
            "unaccounted_pct": 2.0, "pulldowns_ua": 1.2, "pullups_ua": 0.8, "passgates_ua": 0.6,
            "array_other_ua": 0.3, "footer_ua": 1.9, "vssa_sleep_mv": VSSA_END * 1e3,
            "bitline_low_mv": 40.0}
    for name, value in want.items():
        assert f[name] == pytest.approx(value, abs=1e-3), name


def test_sleep_parts_through_main(tmp_path, capsys):
    out = run_main("sleep_parts", sleep_parts_run(tmp_path), capsys)
    assert out["array_ua"] == pytest.approx(2.9, abs=1e-3)
    assert set(out) >= {"idd_ua", "header_ua", "array_ua", "clamps_ua", "sequencer_ua", "isolation_ua",
                        "footer_inverter_ua", "pulldowns_ua", "pullups_ua", "passgates_ua", "footer_ua"}


@pytest.mark.parametrize("text", [None, "", "array_i = 3E-06\n", "array_i 3E-06\n",
                                  "".join(f"{k} = {'nan' if k == 'isolation_i' else v}\n" for k, v in END_A.items()),
                                  "".join(f"{k} = {'x' if k == 'header_i' else v}\n" for k, v in END_A.items())])
def test_sleep_parts_missing_or_garbled_end_file_raises(tmp_path, text):
    folder = sleep_parts_run(tmp_path)
    if text is None:
        (folder / "sleep_parts.end").unlink()
    else:
        (folder / "sleep_parts.end").write_text(text)
    with pytest.raises(MeasureError):
        measure.sleep_parts(measure.Table(folder / "sleep_parts.dat"))


def test_sleep_parts_bitline_above_vssa_raises(tmp_path):
    sig = sleep_signals()
    sig["v(xdut.xcore.bl3)"] = const(VSSA_END + 0.01)
    write_table(tmp_path / "sleep_parts.dat", sig, grid(W1 + 50, 1, sig))
    with pytest.raises(MeasureError, match="VSSA"):
        measure.sleep_parts(measure.Table(tmp_path / "sleep_parts.dat"), end=dict(END_A))


def test_sleep_parts_current_returned_to_vdd_raises(tmp_path):
    sig = sleep_signals()
    sig["i(vdd)"] = sig["i(vdd)"].scaled(-1.0)
    with pytest.raises(MeasureError):
        measure.sleep_parts(sleep_table(tmp_path, sig), end=dict(END_A))


def test_sleep_parts_deck_sums_every_terminal_and_writes_them():
    import gen_benches
    assert (ROOT / "build" / "miyo_wake.sp").is_file(), "build/miyo_wake.sp is made by `make seq`"
    lines = gen_benches.sleep_parts().split("\n")
    terms = {name: sum(line.count("@n.") for line in lines if line.startswith(f"let {name} "))
             for name in END_A}
    # two pull-ups in each of 256 cells (source and n-well), XQPA's source and
    # well and XQPB's well in each of four douts, 16 clamp gates, two header
    # drains, both header legs' source and well, the footer inverter's PMOS
    # source and well; one off pull-down, one off pull-up and two pass gates
    # a cell; the footer switch's drain and the clamp's drain and gate
    counted = ("array_i", "isolation_i", "clamps_i", "vddp_i", "header_i", "footer_inverter_i",
               "pulldowns_i", "pullups_i", "passgates_i", "footer_i")
    assert {k: terms[k] for k in counted} == \
        {"array_i": 1024, "isolation_i": 12, "clamps_i": 16, "vddp_i": 2, "header_i": 4,
         "footer_inverter_i": 2, "pulldowns_i": 256, "pullups_i": 256, "passgates_i": 512, "footer_i": 3}
    # the cell written 1 at row 0, column 0 has its pull-down on Q off, a cell holding 0 the one on QB
    pulldowns = " ".join(line for line in lines if line.startswith("let pulldowns_i "))
    assert "xarr.xc0_0.xpd1." in pulldowns and "xarr.xc0_1.xpd2." in pulldowns
    assert "xarr.xc0_0.xpd2." not in pulldowns and "xarr.xc0_1.xpd1." not in pulldowns
    assert terms["sequencer_i"] > 0
    echoed = [line.split()[1].strip('"') for line in lines if line.startswith("echo ")]
    assert sorted(echoed) == sorted(END_A)


# ---- split -------------------------------------------------------------------

def split_signals(dv0, dv1, swap0=False):
    """Two reads: SAE crosses 10% of VDD at 12.01 ns and 32.01 ns; at read 0
    DL falls (a stored 0), at read 1 DLB falls, each dv below DLB / DL there."""
    sae = (Wave(0.0).ramp(12.0, 12.1, VDD).ramp(15, 15.1, 0.0)
           .ramp(32.0, 32.1, VDD).ramp(35, 35.1, 0.0))
    dl, dlb = Wave(VDD), Wave(VDD)
    fall0, fall1 = (dlb, dl) if swap0 else (dl, dlb)
    fall0.ramp(10.01, 14.01, VDD - 2 * dv0).ramp(14.01, 16, VDD)     # dv0 at 12.01 ns
    dlb.ramp(30.01, 34.01, VDD - 2 * dv1).ramp(34.01, 36, VDD)      # dv1 at 32.01 ns
    return {"v(vdd)": const(VDD), "v(sae)": sae, "v(dl)": dl, "v(dlb)": dlb}


def split_table(tmp_path, sig):
    return table(tmp_path, sig, 40, 0.5)


@pytest.mark.parametrize("dv0, dv1", [(0.150, 0.100), (0.090, 0.160)])
def test_split_known_differential(tmp_path, dv0, dv1):
    f = measure.split(split_table(tmp_path, split_signals(dv0, dv1)))
    assert f["dv_read0_mv"] == pytest.approx(dv0 * 1e3, abs=1e-3)
    assert f["dv_read1_mv"] == pytest.approx(dv1 * 1e3, abs=1e-3)
    assert f["dv_mv"] == pytest.approx(min(dv0, dv1) * 1e3, abs=1e-3)


def test_split_wrong_line_falling_is_negative(tmp_path):
    # read 0 of a stored 0 in which DLB falls: the sense amplifier sees a 1
    f = measure.split(split_table(tmp_path, split_signals(0.150, 0.100, swap0=True)))
    assert f["dv_read0_mv"] == pytest.approx(-150.0, abs=1e-3)
    assert f["dv_mv"] == pytest.approx(-150.0, abs=1e-3)


@pytest.mark.parametrize("rises", [1, 3])
def test_split_sae_count_raises(tmp_path, rises):
    sig = split_signals(0.15, 0.10)
    sae = Wave(0.0)
    for k in range(rises):
        sae.ramp(12.0 + 8 * k, 12.1 + 8 * k, VDD).ramp(15 + 8 * k, 15.1 + 8 * k, 0.0)
    sig["v(sae)"] = sae
    with pytest.raises(MeasureError):
        measure.split(split_table(tmp_path, sig))


# ---- order -------------------------------------------------------------------

ORDER_EDGES = (stim.reduced_edge_ns(0), stim.reduced_edge_ns(1))


def order_signals(pre_wl=(0.050, 0.020), ckd=(0.400, 3.900), pre_end=(0.700, 0.800)):
    """The order bench's two cycles: a write at edge 0 (1 ns), a read at edge 1
    (11 ns).  Each margin (ns) is placed exactly: pre_wl between PRE_N's rise
    through 90% and the wordline's rise through 10%; ckd between the wordline's
    fall through 10% and CKD's fall through 90%; pre_end between WDEN's (write)
    or SAE's (read) fall through 10% and PRE_N's fall through 90%."""
    pre, wl, ckd_w = Wave(0.0), Wave(0.0), Wave(0.0)
    wden, sae = Wave(0.0), Wave(0.0)
    e0, e1 = ORDER_EDGES
    wl_fall = (e0 + 5.40, e1 + 2.00)  # the write's wordline falls with CK, the read's at SAE
    end = (e0 + 5.30, e1 + 5.20)      # WDEN falls with CK; SAE falls with CK
    for k, edge in enumerate(ORDER_EDGES):
        pre.cross(edge + 0.40, VDD, 0.9)                      # 90% rising at +0.40
        wl.cross(edge + 0.40 + pre_wl[k], VDD, 0.1)           # 10% rising
        ckd_w.cross(edge + 0.30, VDD, 0.5)
        (wden if k == 0 else sae).cross(edge + 1.0, VDD, 0.5)
        (wden if k == 0 else sae).cross(end[k], 0.0, 0.9)    # 10% falling
        wl.cross(wl_fall[k], 0.0, 0.9)                        # 10% falling
        ckd_w.cross(wl_fall[k] + ckd[k], 0.0, 0.1)            # 90% falling
        pre.cross(end[k] + pre_end[k], 0.0, 0.1)              # 90% falling
    return {"v(vdd)": const(VDD), "v(sae)": sae, "v(xdut.wden)": wden,
            "v(xdut.wl15)": wl, "v(xdut.lck)": ckd_w, "v(xdut.pre_n)": pre}


def order_table(tmp_path, sig, name="bench.dat"):
    return table(tmp_path, sig, 25, 0.05, name)


def test_order_schedule_as_the_tests_assume():
    assert [(e, op) for e, op, _c, _d in stim.REDUCED_ORDER] == [(0, "w"), (1, "r")]
    assert ORDER_EDGES == (1.0, 11.0)


@pytest.mark.parametrize("pre_wl, ckd", [((0.050, 0.020), (0.400, 3.900)),
                                         ((0.020, 0.050), (3.900, 0.400))])
def test_order_known_margins_smallest_of_both_cycles(tmp_path, pre_wl, ckd):
    f = measure.order(order_table(tmp_path, order_signals(pre_wl, ckd)))
    assert f["pre_before_wl_ps"] == pytest.approx(20.0, abs=1)
    assert f["latch_open_after_wl_ps"] == pytest.approx(400.0, abs=1)
    assert f["pre_after_wden_ps"] == pytest.approx(700.0, abs=1)
    assert f["pre_after_sae_ps"] == pytest.approx(800.0, abs=1)


def test_order_swapped_edges_are_negative(tmp_path):
    # precharge still on 50 ps after the read's wordline rose; CKD falls
    # 100 ps before the write's wordline
    f = measure.order(order_table(tmp_path, order_signals((0.050, -0.050), (-0.100, 3.900))))
    assert f["pre_before_wl_ps"] == pytest.approx(-50.0, abs=1)
    assert f["latch_open_after_wl_ps"] == pytest.approx(-100.0, abs=1)


def test_main_order_prints_its_figures(tmp_path, capsys):
    write_table(tmp_path / "order.dat", order_signals(), grid(25, 0.05, order_signals()))
    out = run_main("order", tmp_path, capsys)
    assert set(out) == {"pre_before_wl_ps", "latch_open_after_wl_ps", "pre_after_wden_ps", "pre_after_sae_ps"}
    assert out["pre_before_wl_ps"] == pytest.approx(20.0, abs=1)


def test_order_missing_edge_raises(tmp_path):
    sig = order_signals()
    sig["v(xdut.wden)"] = const(0.0)          # WDEN never rises or falls
    with pytest.raises(MeasureError):
        measure.order(order_table(tmp_path, sig))


def test_order_glitch_raises(tmp_path):
    sig = order_signals()
    pre = sig["v(xdut.pre_n)"]
    # precharge turns on and off again within the write cycle
    glitch = Wave(0.0)
    e0 = ORDER_EDGES[0]
    glitch.pts = [p for p in pre.pts if p[0] < e0 + 1.0]
    glitch.ramp(e0 + 2.0, e0 + 2.1, 0.0).ramp(e0 + 2.2, e0 + 2.3, VDD)
    glitch.pts += [p for p in pre.pts if p[0] > e0 + 2.3]
    sig["v(xdut.pre_n)"] = glitch
    with pytest.raises(MeasureError):
        measure.order(order_table(tmp_path, sig))


# ---- random ------------------------------------------------------------------

RANDOM_BITS, RANDOM_ACC = stim.random_plan()
RANDOM_READS = [a for a in RANDOM_ACC if a.op == "r"]


def test_random_plan_as_promised():
    assert len(RANDOM_ACC) >= 40
    assert {a.fast for a in RANDOM_ACC} == {0, 1}
    assert any(a.op == "w" and b.op == "r" and b.addr == a.addr and b.edge == a.edge + 1
               for a, b in zip(RANDOM_ACC, RANDOM_ACC[1:]))
    assert stim.random_plan() == (RANDOM_BITS, RANDOM_ACC)    # seeded


def test_random_plan_expects_what_a_memory_holds():
    # replay the plan on a plain memory, word by word from the background
    memory = {}
    for a in RANDOM_ACC:
        if a.op == "w":
            memory[a.addr] = a.data
        else:
            row, mux = a.addr >> 2, a.addr & 3
            held = sum(RANDOM_BITS[row][4 * b + mux] << b for b in range(4))
            assert a.data == memory.get(a.addr, held)


def random_table(tmp_path, wrong=None, name="bench.dat", after_ns=0.3, late=None):
    """Q as checker_signals gives it, CLK at the pins CLK_DELAY after each
    edge, and each input pin crossing 50% after_ns after the CLK rise before
    its access (late: {pin: after_ns} for one pin)."""
    sig, stop = checker_signals(RANDOM_ACC, wrong)
    sig["v(clk)"] = clock(RANDOM_ACC[-1].edge + 1)
    pins = {p: Wave(0.0) for p in stim.INPUT_PINS}
    levels_now = {p: 0 for p in stim.INPUT_PINS}
    for a in RANDOM_ACC:
        want = {"CE": 1, "WE": int(a.op == "w"), "FAST": a.fast}
        want.update({p: (a.addr >> (5 - i)) & 1 for i, p in enumerate(stim.ADDR_PINS)})
        if a.op == "w":
            want.update({p: (a.data >> (3 - i)) & 1 for i, p in enumerate(stim.DATA_PINS)})
        for p, v in want.items():
            if v != levels_now[p]:
                t = stim.edge_ns(a.edge - 1) + CLK_DELAY + (late or {}).get(p, after_ns)
                pins[p].ramp(t - 0.05, t + 0.05, VDD * v)
                levels_now[p] = v
    sig.update({f"v({p.lower()})": w for p, w in pins.items()})
    return table(tmp_path, sig, stop, 0.5, name)


def test_random_all_right(tmp_path):
    f = measure.random_reads(random_table(tmp_path))
    assert f == {"reads": len(RANDOM_READS), "wrong_reads": 0, "pins_after_clk_ps": pytest.approx(300.0, abs=1.0)}


@pytest.mark.parametrize("pin", ["A0", "FAST"])
def test_random_soonest_pin_counts(tmp_path, pin):
    f = measure.random_reads(random_table(tmp_path, late={pin: 0.12}))
    assert f["pins_after_clk_ps"] == pytest.approx(120.0, abs=1.0)


@pytest.mark.parametrize("k", [0, -1])
def test_random_one_wrong_bit_is_one_wrong_read(tmp_path, k):
    a = RANDOM_READS[k]
    f = measure.random_reads(random_table(tmp_path, {a.edge: levels(a.data ^ 0b1000)}))
    assert (f["reads"], f["wrong_reads"]) == (len(RANDOM_READS), 1)


def test_random_missing_q_raises(tmp_path):
    t = random_table(tmp_path)
    del t.cols["v(q1)"]
    with pytest.raises(MeasureError):
        measure.random_reads(t)


# ---- disturb and write -------------------------------------------------------

def cell_node(col, node):
    return f"v(xdut.xc15_{col}.{node})"


def stability_signals(accesses, cols, bumps=None, flips=(), misread=(), at_fall=None):
    """Row 15 under the accesses: WL15 high from +0.5 ns of each edge to its
    50% fall at +5.3; a read's SAE up at +1.5 and through 90% falling at +5.2,
    with SO/SOB on the read's data from +1.7 to +6.0; a written cell's nodes
    cross at +1.0.  bumps {(edge, col): volts}: the low node of that cell
    rises by so much, peaking at +0.7; flips {(edge, col)}: that cell flips at
    +2.0; misread {edge}: SO/SOB show the other bit; at_fall {edge: volts}: the
    written cell's Q - QB in the new direction at the wordline's fall (then the
    rails), or None for a cell that keeps its old data."""
    bumps, at_fall = bumps or {}, at_fall or {}
    held = {c: gen_reduced.stored(15, c) for c in cols}
    q = {c: Wave(VDD * held[c]) for c in cols}
    qb = {c: Wave(VDD * (1 - held[c])) for c in cols}
    wl, sae, so, sob = Wave(0.0), Wave(0.0), Wave(0.0), Wave(0.0)
    for edge, op, col, value in accesses:
        t = stim.reduced_edge_ns(edge)
        wl.ramp(t + 0.4, t + 0.5, VDD).cross(t + 5.3, 0.0, 0.5)
        if op == "r":
            bit = value ^ (edge in misread)
            sae.ramp(t + 1.4, t + 1.5, VDD).cross(t + 5.2, 0.0, 0.1)
            so.ramp(t + 1.6, t + 1.7, VDD * bit).ramp(t + 6.0, t + 6.1, 0.0)
            sob.ramp(t + 1.6, t + 1.7, VDD * (1 - bit)).ramp(t + 6.0, t + 6.1, 0.0)
        for c in cols:
            if (edge, c) in bumps:
                low = q[c] if held[c] == 0 else qb[c]
                low.ramp(t + 0.6, t + 0.7, bumps[edge, c]).ramp(t + 0.7, t + 1.0, 0.0)
            if op == "w" and c == col:
                sep = at_fall.get(edge, VDD)
                if sep is not None:
                    d = sep if value else -sep
                    q[c].ramp(t + 0.9, t + 1.1, (VDD + d) / 2).ramp(t + 5.3, t + 5.8, VDD * value)
                    qb[c].ramp(t + 0.9, t + 1.1, (VDD - d) / 2).ramp(t + 5.3, t + 5.8, VDD * (1 - value))
                    held[c] = value
            if (edge, c) in flips:
                held[c] ^= 1
                q[c].ramp(t + 2.0, t + 2.2, VDD * held[c])
                qb[c].ramp(t + 2.0, t + 2.2, VDD * (1 - held[c]))
    sig = {"v(vdd)": const(VDD), "v(clk)": reduced_clock(accesses[-1][0]), "v(sae)": sae,
           "v(so)": so, "v(sob)": sob, "v(xdut.wl15)": wl}
    for c in cols:
        sig[cell_node(c, "q")], sig[cell_node(c, "qb")] = q[c], qb[c]
    return sig


def reduced_clock(last_edge):
    return clock(last_edge, stim.reduced_edge_ns)


def stability_table(tmp_path, sig, accesses, name="bench.dat", short_ns=0.0):
    stop = stim.reduced_edge_ns(accesses[-1][0]) + stim.PERIOD_NS - short_ns
    return table(tmp_path, sig, stop, 0.1, name)


def disturb_table(tmp_path, **kw):
    sig = stability_signals(gen_reduced.DISTURB, range(16), **kw)
    return stability_table(tmp_path, sig, gen_reduced.DISTURB)


def write_signals(**kw):
    return stability_signals(gen_reduced.WRITE, [gen_reduced.FAR_COL], **kw)


def write_bench_table(tmp_path, sig, name="bench.dat"):
    return stability_table(tmp_path, sig, gen_reduced.WRITE, name)


def test_stability_schedules_as_the_tests_assume():
    d = gen_reduced.DISTURB
    assert [c for _e, _op, c, _v in d] == [3] * 8 + [0, 1, 2, 3]
    assert [op for _e, op, _c, _v in d[:8]] == ["w", "r"] * 4
    assert [v for _e, op, _c, v in d[:8] if op == "w"] == [0, 1, 0, 1]
    assert [(op, c, v) for _e, op, c, v in gen_reduced.WRITE] == [
        ("w", 3, 0), ("r", 3, 0), ("w", 3, 1), ("r", 3, 1)]
    assert gen_reduced.stored(15, 3) == 1


def test_reduced_decks_match_their_generator(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(gen_reduced, "ROOT", tmp_path)
    gen_reduced.main()
    for name in ("split.sp", "order.sp", "disturb.sp", "write.sp"):
        deck = (tmp_path / "benches" / name).read_text()
        assert deck == (ROOT / "benches" / name).read_text(), name
        assert "{fast*vdd}" in deck and "VDD vdd 0 {vdd}" in deck


@pytest.mark.parametrize("a, b", [(0.300, 0.200), (0.200, 0.300)])
def test_disturb_margin_is_the_worst_half_selected_cell(tmp_path, a, b):
    # column 8 holds 0 (its Q rises), column 1 holds 1 (its QB rises)
    f = measure.disturb(disturb_table(tmp_path, bumps={(4, 8): a, (8, 1): b}))
    assert f["read_margin_mv"] == pytest.approx((VDD - 0.300) * 1e3, abs=1e-3)
    assert f["disturb_errors"] == 0


def test_disturb_margin_leaves_out_the_selected_cell(tmp_path):
    # column 3 is selected at edge 5 and half-selected at edge 8
    f = measure.disturb(disturb_table(tmp_path, bumps={(5, 3): 0.600, (8, 3): 0.250}))
    assert f["read_margin_mv"] == pytest.approx((VDD - 0.250) * 1e3, abs=1e-3)


def test_disturb_flipped_cell_counts_once(tmp_path):
    f = measure.disturb(disturb_table(tmp_path, flips={(2, 12)}))
    assert f["cell_errors"] == 1 and f["wrong_reads"] == 0
    assert f["disturb_errors"] == 1
    assert f["read_margin_mv"] == pytest.approx(-VDD * 1e3, abs=1e-3)


def test_disturb_wrong_read(tmp_path):
    f = measure.disturb(disturb_table(tmp_path, misread={7, 10}))
    assert f["wrong_reads"] == 2 and f["cell_errors"] == 0
    assert f["disturb_errors"] == 2


def test_main_disturb_prints_its_figures(tmp_path, capsys):
    sig = stability_signals(gen_reduced.DISTURB, range(16))
    stop = stim.reduced_edge_ns(gen_reduced.DISTURB[-1][0]) + stim.PERIOD_NS
    write_table(tmp_path / "disturb.dat", sig, grid(stop, 0.1, sig))
    out = run_main("disturb", tmp_path, capsys)
    assert set(out) == {"disturb_errors", "wrong_reads", "cell_errors", "read_margin_mv"}
    assert out["disturb_errors"] == 0


def test_disturb_missing_cell_node_raises(tmp_path):
    t = disturb_table(tmp_path)
    del t.cols[cell_node(7, "qb")]
    with pytest.raises(MeasureError):
        measure.disturb(t)


def test_disturb_read_without_sense_enable_raises(tmp_path):
    sig = stability_signals(gen_reduced.DISTURB, range(16))
    sig["v(sae)"] = const(0.0)
    with pytest.raises(MeasureError):
        measure.disturb(stability_table(tmp_path, sig, gen_reduced.DISTURB))


def test_disturb_run_shorter_than_the_schedule_raises(tmp_path):
    sig = stability_signals(gen_reduced.DISTURB, range(16))
    with pytest.raises(MeasureError):
        measure.disturb(stability_table(tmp_path, sig, gen_reduced.DISTURB, short_ns=3.0))


def test_script_fails_on_a_garbled_disturb_table(tmp_path):
    (tmp_path / "disturb.dat").write_text("time v(vdd)\n0 1.08\n1e-9 garbled\n")
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "disturb",
                        "--dir", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0 and "measure:" in r.stderr and r.stdout == ""


@pytest.mark.parametrize("m0, m1", [(0.800, 0.700), (0.700, 0.800)])
def test_write_known_margins(tmp_path, m0, m1):
    f = measure.write(write_bench_table(tmp_path, write_signals(at_fall={0: m0, 2: m1})))
    assert f["write0_margin_mv"] == pytest.approx(m0 * 1e3, abs=1e-3)
    assert f["write1_margin_mv"] == pytest.approx(m1 * 1e3, abs=1e-3)
    assert f["write_margin_mv"] == pytest.approx(700.0, abs=1e-3)
    assert f["write_errors"] == 0


def test_write_cell_that_flips_after_the_wordline_is_negative(tmp_path):
    # still 300 mV the old way when the wordline falls, then the cell flips
    f = measure.write(write_bench_table(tmp_path, write_signals(at_fall={2: -0.300})))
    assert f["write1_margin_mv"] == pytest.approx(-300.0, abs=1e-3)
    assert f["write_errors"] == 0


def test_write_cell_that_keeps_its_data(tmp_path):
    # the write of 1 fails and the read after it sees the old 0
    f = measure.write(write_bench_table(tmp_path, write_signals(at_fall={2: None}, misread={3})))
    assert f["write_errors"] == 2
    assert f["write1_margin_mv"] == pytest.approx(-VDD * 1e3, abs=1e-3)


@pytest.mark.parametrize("first, second", [(VDD, 0.5 * VDD), (0.5 * VDD, VDD)])
def test_write_time_margin_is_the_later_flip(tmp_path, first, second):
    # a written cell's nodes cross 0.9 + 0.2 VDD / (VDD + sep) ns after the
    # edge; the wordline falls through 50% at +5.3 ns
    f = measure.write(write_bench_table(tmp_path, write_signals(at_fall={0: first, 2: second})))
    slow = (5.3 - (0.9 + 0.2 / 1.5)) * 1e3
    fast = (5.3 - 1.0) * 1e3
    assert f["write0_time_margin_ps"] == pytest.approx(fast if first == VDD else slow, abs=1.0)
    assert f["write1_time_margin_ps"] == pytest.approx(fast if second == VDD else slow, abs=1.0)
    assert f["write_time_margin_ps"] == pytest.approx(slow, abs=1.0)


def test_write_time_margin_of_a_cell_that_flips_late_is_negative(tmp_path):
    # the cell crosses 0.5 * 0.3 / (0.3 + VDD) ns after the wordline's 50% point
    f = measure.write(write_bench_table(tmp_path, write_signals(at_fall={2: -0.300})))
    assert f["write1_time_margin_ps"] == pytest.approx(-0.5 * 0.3 / (0.3 + VDD) * 1e3, abs=1.0)


def test_write_wrong_read(tmp_path):
    f = measure.write(write_bench_table(tmp_path, write_signals(misread={1})))
    assert f["write_errors"] == 1


def test_main_write_prints_its_figures(tmp_path, capsys):
    sig = write_signals()
    stop = stim.reduced_edge_ns(gen_reduced.WRITE[-1][0]) + stim.PERIOD_NS
    write_table(tmp_path / "write.dat", sig, grid(stop, 0.1, sig))
    out = run_main("write", tmp_path, capsys)
    assert set(out) == {"write_errors", "write_margin_mv", "write0_margin_mv", "write1_margin_mv",
                        "write_time_margin_ps", "write0_time_margin_ps", "write1_time_margin_ps"}
    assert out["write_margin_mv"] == pytest.approx(VDD * 1e3, abs=1e-3)


def test_write_wordline_that_never_falls_raises(tmp_path):
    sig = write_signals()
    sig["v(xdut.wl15)"] = const(VDD)
    with pytest.raises(MeasureError):
        measure.write(write_bench_table(tmp_path, sig))


def test_write_missing_cell_node_raises(tmp_path):
    t = write_bench_table(tmp_path, write_signals())
    del t.cols[cell_node(3, "q")]
    with pytest.raises(MeasureError):
        measure.write(t)


# ---- inrush ------------------------------------------------------------------

INRUSH_STOP_NS = 55.0


def inrush_signals(first="v(hw_n)", second="v(hm_n)", second_ns=25.0):
    """The first gate falls through 50% at 15 ns, VDDP ramps from 15 to 19 ns
    (90% at 18.6 ns), 2 mA at 15.5 ns, 0.5 mA at the last period's edge, and
    3 mA at 5 ns, before either gate falls."""
    current = (Wave(0.0).ramp(4.9, 5.0, -3e-3).ramp(5.0, 5.1, 0.0)
               .ramp(15.0, 15.5, -2e-3).ramp(15.5, 17.0, 0.0)
               .ramp(45.2, 45.3, -0.5e-3).ramp(45.3, 45.4, 0.0))
    return {"v(vdd)": const(VDD), "v(vddp)": Wave(0.0).ramp(15.0, 19.0, VDD),
            first: Wave(VDD).ramp(14.95, 15.05, 0.0),
            second: Wave(VDD).ramp(second_ns - 0.05, second_ns + 0.05, 0.0),
            "i(vdd)": current}


@pytest.mark.parametrize("first, second, second_ns", [
    ("v(hw_n)", "v(hm_n)", 25.0),    # two steps
    ("v(hw_n)", "v(hm_n)", 15.0),    # one step
    ("v(hm_n)", "v(hw_n)", 25.0),    # the main leg first
])
def test_inrush_known_answer(tmp_path, first, second, second_ns):
    f = measure.inrush(table(tmp_path, inrush_signals(first, second, second_ns), INRUSH_STOP_NS, 0.1))
    assert f["peak_ma"] == pytest.approx(2.0, abs=1e-6)
    assert f["vddp_90_ns"] == pytest.approx(3.6, abs=PS)
    assert f["idle_peak_ma"] == pytest.approx(0.5, abs=1e-6)


def test_inrush_through_main(tmp_path, capsys):
    write_table(tmp_path / "inrush.dat", inrush_signals(), grid(INRUSH_STOP_NS, 0.1, inrush_signals()))
    out = run_main("inrush", tmp_path, capsys)
    assert out == {"peak_ma": pytest.approx(2.0, abs=1e-5), "vddp_90_ns": pytest.approx(3.6, abs=1e-5),
                   "idle_peak_ma": pytest.approx(0.5, abs=1e-5)}


@pytest.mark.parametrize("name", ["v(vdd)", "v(vddp)", "v(hw_n)", "v(hm_n)", "i(vdd)"])
def test_inrush_missing_vector_raises(tmp_path, name):
    sig = inrush_signals()
    del sig[name]
    with pytest.raises(MeasureError):
        measure.inrush(table(tmp_path, sig, INRUSH_STOP_NS, 0.1))


def test_inrush_gates_that_never_fall_raise(tmp_path):
    sig = inrush_signals()
    sig["v(hw_n)"] = sig["v(hm_n)"] = const(VDD)
    with pytest.raises(MeasureError):
        measure.inrush(table(tmp_path, sig, INRUSH_STOP_NS, 0.1))


def test_inrush_vddp_short_of_90_percent_raises(tmp_path):
    sig = inrush_signals()
    sig["v(vddp)"] = Wave(0.0).ramp(15.0, 19.0, 0.85 * VDD)
    with pytest.raises(MeasureError):
        measure.inrush(table(tmp_path, sig, INRUSH_STOP_NS, 0.1))


def test_inrush_run_without_an_idle_period_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.inrush(table(tmp_path, inrush_signals(), 25.0, 0.1))


def test_inrush_deck_ties_every_core_port_and_uses_steps():
    import gen_benches
    deck = gen_benches.inrush()
    ports = [line.split()[2:] for line in (ROOT / "spice" / "core.sp").read_text().split("\n")
             if line.lower().startswith(".subckt core ")][0]
    dut = [line.split() for line in deck.split("\n") if line.startswith("XDUT ")][0]
    assert len(dut) == len(ports) + 2 and dut[-1] == "core"
    assert dict(zip(ports, dut[1:-1]))["CLAMP"] == "clamp"
    assert dict(zip(ports, dut[1:-1]))["VDDP"] == "vddp"
    for source in ("VHM_N", "VCLAMP", "VEN"):
        assert "steps" in [line for line in deck.split("\n") if line.startswith(source + " ")][0]
    assert "steps" not in [line for line in deck.split("\n") if line.startswith("VHW_N ")][0]
    assert deck == (ROOT / "benches" / "inrush.sp").read_text()
