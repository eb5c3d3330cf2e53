"""MIYO core deck."""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import stim  # noqa: E402

LEVELS = ["spice/rowdec.sp", "spice/array.sp", "spice/core.sp"]
WAVE_PINS = ["CE", "WE"] + stim.ADDR_PINS + stim.DATA_PINS


def core_lines(title, header, netlist, clock_source, waves, fast=None, options=(), sequencer_reset=True):
    """A deck's lines up to its initial conditions: the core behind the header
    (both legs on), the sequencer as the CLK pin's other load, each pin driven
    through a kit buffer, each Q loaded by a kit flip-flop's D pin and 10 fF (stim.q_load).

    waves holds a stim.Pwl for CE, WE, A[5:0], D[3:0] and, when fast is None,
    FAST; otherwise FAST is held at fast (a .param).  options go right after
    the header, so that they override its own.  With sequencer_reset, RST_N
    is held low; otherwise it is tied to VDD and the sequencer runs."""
    driven = WAVE_PINS + (["FAST"] if fast is None else [])
    missing = [p for p in driven if p not in waves]
    extra = [p for p in waves if p not in driven]
    if missing or extra:
        raise ValueError(f"pin waves: missing {missing}, not expected {extra}")

    lines = [f"* {title}", f".include {header}", *options, f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    if fast is not None:
        lines.append(f".param fast={fast}")

    # supplies and clock
    lines += ["VDD vdd 0 {vdd}", "VBUF vbuf 0 {vdd}", clock_source,
              "XBCLK clk clk_s vbuf 0 sg13g2_buf_2"]

    # pins through kit buffers
    for pin in driven:
        node = pin.lower()
        lines += [waves[pin].spice(pin, f"{node}_s"), f"XB{pin} {node} {node}_s vbuf 0 sg13g2_buf_1"]
    if fast is not None:
        lines += ["VFAST fast_s 0 {fast*vdd}", "XBFAST fast fast_s vbuf 0 sg13g2_buf_1"]

    # header, sequencer, core
    rst_n = "0" if sequencer_reset else "vdd"
    lines += ["XHDR 0 0 vdd vddp header",
              "* the sequencer as the CLK pin's other load; its outputs are left open",
              f"XSEQ clk {rst_n} 0 seq_hw_n seq_hm_n seq_clamp seq_en seq_ready vdd 0 miyo_wake"]
    names = " ".join(p.lower() for p in WAVE_PINS)
    lines.append(f"XDUT clk {names} q3 q2 q1 q0 fast 0 vdd vddp vdd 0 core")

    # Q loads
    for q in stim.Q_PINS:
        lines += stim.q_load(q)
    return lines + stim.sense_steps("xdut.xctl.")
