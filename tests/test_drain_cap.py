"""Tests of layout/drain_cap.py"""

import pytest

from layout.drain_cap import (DrainCapError, capacitance, drain_capacitance,
                              drain_junction, read_ac, read_subckt,
                              write_deck, write_spiceinit)
from layout.rules import UM

CAPACITOR = """* plain 2 fF capacitor on D
.subckt cap2f D G S
C1 D S 2f
.ends cap2f
"""

MAGIC_STYLE = """* two fingers, the second one turned round
.subckt pair D G S
X0 D G S S sg13_lv_nmos ad=0.3952p pd=2.46u as=0.7072p ps=4.84u w=2.08u
+ l=0.13u
X1 S G D S sg13_lv_nmos ad=0.7072p pd=4.84u as=0.3952p ps=2.46u w=2.08u l=0.13u
Cw0 D S 0.5f
.ends pair
"""

LOG = """No. of Data Rows : 1
ac_frequency = 1.000000000e+06
ac_current_real = 1.2e-12
ac_current_imag = -1.256637061e-08
"""


def test_known_capacitor(tmp_path):
    netlist = tmp_path / "cap2f.spice"
    netlist.write_text(CAPACITOR)
    write_spiceinit(tmp_path)
    print("simulating a plain 2 fF capacitor in ngspice")
    c = drain_capacitance(netlist, "cap2f", tmp_path, "cap2f")
    print(f"capacitor: {c * 1e15:.4f} fF")
    assert c == pytest.approx(2e-15, rel=0.01)


def test_capacitance_from_current():
    print("checking C = -Im(I) / (2 pi f)")
    frequency, _, imag = read_ac(LOG)
    assert capacitance(frequency, imag) == pytest.approx(2e-15, rel=1e-6)
    with pytest.raises(DrainCapError):
        capacitance(0.0, imag)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("ac_current_imag = -1.256637061e-08", ""),
    LOG.replace("-1.256637061e-08", "-1.2566x-08"),
    LOG.replace("-1.256637061e-08", "nan"),
    LOG + "ac_current_imag = -1.0e-08\n",
    LOG.replace("1.000000000e+06", "0"),
], ids=["empty", "missing", "garbled", "nan", "twice", "zero frequency"])
def test_bad_log_fails(log):
    print("reading a broken ngspice log")
    with pytest.raises(DrainCapError):
        read_ac(log)


def test_junction_of_turned_fingers():
    print("summing the drain side of two fingers")
    _, devices = read_subckt(MAGIC_STYLE, "pair")
    w, ad, pd = drain_junction(devices)
    assert w == pytest.approx(4.16 * UM)
    assert ad == pytest.approx(0.7904 * UM * UM)
    assert pd == pytest.approx(4.92 * UM)


def test_junction_from_kit_formulas():
    print("taking the kit's folded junction where as is not given")
    text = (".subckt f4 D G S\nXM D G S S sg13_lv_nmos w=4.16u l=0.13u ng=4\n"
            ".ends f4\n")
    _, devices = read_subckt(text, "f4")
    w, ad, pd = drain_junction(devices)
    assert ad == pytest.approx(4.16 / 4 * 0.38 / 2 * 4 * UM * UM)
    assert pd == pytest.approx((4.16 / 4 + 0.38) * 4 * UM)


@pytest.mark.parametrize("text, cell", [
    (MAGIC_STYLE, "other"),
    (MAGIC_STYLE.replace(".ends pair", ""), "pair"),
    (MAGIC_STYLE.replace("w=2.08u\n", "w=wide\n"), "pair"),
    (MAGIC_STYLE.replace("X1 S G D S", "X1 S G D"), "pair"),
    ("+ l=0.13u\n" + MAGIC_STYLE, "pair"),
], ids=["no subckt", "no ends", "garbled number", "three nets", "stray continuation"])
def test_bad_netlist_fails(text, cell):
    print(f"reading a broken netlist for {cell}")
    with pytest.raises(DrainCapError):
        read_subckt(text, cell)


def test_no_drain_device_fails():
    print("a netlist with nothing on D")
    _, devices = read_subckt(MAGIC_STYLE.replace(" D ", " N "), "pair")
    with pytest.raises(DrainCapError):
        drain_junction(devices)


def test_missing_netlist_fails(tmp_path):
    print("writing a deck for a netlist that is not there")
    with pytest.raises(DrainCapError):
        write_deck(tmp_path / "missing.spice", "cap2f", tmp_path / "deck.sp")


def test_missing_spiceinit_fails(tmp_path):
    netlist = tmp_path / "cap2f.spice"
    netlist.write_text(CAPACITOR)
    print("simulating without a .spiceinit")
    with pytest.raises(DrainCapError):
        drain_capacitance(netlist, "cap2f", tmp_path, "cap2f")


def test_no_drain_port_fails(tmp_path):
    netlist = tmp_path / "cap2f.spice"
    netlist.write_text(CAPACITOR.replace("cap2f D G S", "cap2f A G S"))
    print("a subcircuit without port D")
    with pytest.raises(DrainCapError):
        write_deck(netlist, "cap2f", tmp_path / "deck.sp")
