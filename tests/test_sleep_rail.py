"""Tests of the vssa and hold measurements in benches/measure.py"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import run_main  # noqa: E402

VDD = 1.08
MV = 1e-3


# ---- hold: two half-cells' transfer curves -----------------------------------

def sweep(points=1081):
    return [VDD * k / (points - 1) for k in range(points)]


def step(x, threshold):
    """An ideal inverter: VDD below its threshold, 0 above."""
    return [VDD if v < threshold else 0.0 for v in x]


def test_ideal_inverters_give_each_lobe_its_square():
    # Q side switches at 0.40 V, QB side at 0.60 V: the Q = 0 lobe is
    # min(0.60, 1.08 - 0.40) wide, the Q = 1 lobe min(1.08 - 0.60, 0.40)
    x = sweep()
    q0, q1 = measure.hold_snm(x, step(x, 0.40), step(x, 0.60))
    assert q0 == pytest.approx(0.60, abs=2 * MV)
    assert q1 == pytest.approx(0.40, abs=2 * MV)


def test_swapped_sides_swap_the_lobes():
    x = sweep()
    q0, q1 = measure.hold_snm(x, step(x, 0.60), step(x, 0.40))
    assert q0 == pytest.approx(0.40, abs=2 * MV)
    assert q1 == pytest.approx(0.60, abs=2 * MV)


def test_curves_that_coincide_hold_no_square():
    x = sweep()
    line = [VDD - v for v in x]
    q0, q1 = measure.hold_snm(x, line, line)
    assert abs(q0) < 1e-9 and abs(q1) < 1e-9


def test_a_side_stuck_high_closes_the_other_lobe():
    # a Q side that never pulls low leaves no state Q = 0
    x = sweep()
    q0, q1 = measure.hold_snm(x, [VDD] * len(x), step(x, 0.54))
    assert q0 <= 0
    assert q1 == pytest.approx(0.54, abs=2 * MV)


def test_a_non_inverting_side_raises():
    x = sweep()
    with pytest.raises(MeasureError):
        measure.hold_snm(x, list(x), step(x, 0.54))


def test_curves_of_unequal_length_raise():
    x = sweep()
    with pytest.raises(MeasureError):
        measure.hold_snm(x, step(x, 0.5)[:-1], step(x, 0.5))


def write_hold(path, x, q, qb, header="v-sweep v(vin) v(qa) v(qb) v(vdd)"):
    rows = [header] + [f"{k / (len(x) - 1):.6e} {a:.9e} {b:.9e} {c:.9e} {VDD:.6e}"
                       for k, (a, b, c) in enumerate(zip(x, q, qb))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_hold_bench_prints_the_smaller_lobe(tmp_path, capsys):
    x = sweep()
    write_hold(tmp_path / "hold.dat", x, step(x, 0.40), step(x, 0.60))
    f = run_main("hold", tmp_path, capsys)
    assert f["snm_mv"] == pytest.approx(400, abs=2)
    assert f["snm_q0_mv"] == pytest.approx(600, abs=2)
    assert f["snm_q1_mv"] == pytest.approx(400, abs=2)


@pytest.mark.parametrize("header", ["time v(vin) v(qa) v(qb) v(vdd)",    # a transient's table
                                    "v-sweep v(vin) v(qa) v(vdd) v(qx)"])  # no QB side
def test_hold_table_of_the_wrong_shape_raises(tmp_path, header):
    x = sweep()
    write_hold(tmp_path / "hold.dat", x, step(x, 0.4), step(x, 0.6), header)
    with pytest.raises(MeasureError):
        measure.main(["hold", "--dir", str(tmp_path)])


def test_hold_table_with_a_garbled_row_raises(tmp_path):
    x = sweep()
    path = write_hold(tmp_path / "hold.dat", x, step(x, 0.4), step(x, 0.6))
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.main(["hold", "--dir", str(tmp_path)])


def test_hold_without_a_table_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.main(["hold", "--dir", str(tmp_path)])


# ---- vssa: the array's source rail in sleep ------------------------------------

VSSA = 0.30
STOP = 0.1      # s


BITLINES = [f"v(xdut.{n}{c})" for n in ("bl", "blb") for c in range(16)]


def write_vssa(path, rail):
    """VSSA as `rail`, bitline k at (20 + k) mV."""
    times = [STOP * k / 400 for k in range(401)]
    lines = " ".join(f"{(20 + k) * MV:.6e}" for k in range(32))
    rows = [" ".join(["time v(vdd) v(xdut.vssa)"] + BITLINES)]
    rows += [f"{t:.9e} {VDD:.6e} {rail(t):.9e} {lines}" for t in times]
    path.write_text("\n".join(rows) + "\n")
    return measure.Table(path)


def settling(t):
    return VSSA + 0.1 * math.exp(-t / 1e-4)


def held_cells(zero=VSSA, flipped=()):
    """The cells' end values as vssa.end prints them, each holding the
    pattern after a long sleep, its '0' node at `zero`."""
    end = {"array_i": 256e-9, "footer_i": 230e-9}
    for r in range(16):
        for c in range(16):
            bit = stim.pattern_bit(r, c) ^ ((r, c) in flipped)
            q, qb = (VDD, zero) if bit else (zero, VDD)
            names = measure.cell_printout(r, c, path="xdut.xarr")
            end[names[0]], end[names[1]] = q, qb
    return end


def test_vssa_settled_figures(tmp_path):
    f = measure.vssa(write_vssa(tmp_path / "vssa.dat", settling), held_cells())
    assert f["vssa_mv"] == pytest.approx(300, abs=0.01)
    assert f["array_vdd_na"] == pytest.approx(256, abs=1e-6)
    assert f["column_vdd_na"] == pytest.approx(16, abs=1e-6)
    assert f["footer_na"] == pytest.approx(230, abs=1e-6)
    assert f["cell_errors"] == 0
    assert (f["bitline_min_mv"], f["bitline_max_mv"]) == (pytest.approx(20), pytest.approx(51))


def test_vssa_still_moving_raises(tmp_path):
    table = write_vssa(tmp_path / "vssa.dat", lambda t: VSSA + 0.01 * t / STOP)
    with pytest.raises(MeasureError):
        measure.vssa(table, held_cells())


def test_vssa_counts_a_flipped_cell_and_a_low_side_off_the_rail(tmp_path):
    table = write_vssa(tmp_path / "vssa.dat", settling)
    assert measure.vssa(table, held_cells(flipped=[(3, 5)]))["cell_errors"] == 1
    # both sides of every cell at VDD, and '0' nodes at 0 V rather than on VSSA
    assert measure.vssa(table, held_cells(zero=VDD))["cell_errors"] == 256
    assert measure.vssa(table, held_cells(zero=0.0))["cell_errors"] == 256


def test_vssa_array_returning_current_raises(tmp_path):
    end = held_cells()
    end["array_i"] = -1e-9
    with pytest.raises(MeasureError):
        measure.vssa(write_vssa(tmp_path / "vssa.dat", settling), end)


def test_vssa_without_its_end_values_raises(tmp_path):
    write_vssa(tmp_path / "vssa.dat", settling)
    with pytest.raises(MeasureError):
        measure.main(["vssa", "--dir", str(tmp_path)])
