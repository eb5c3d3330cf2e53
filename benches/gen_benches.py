#!/usr/bin/env python3
"""MIYO whole-macro deck generator."""
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))
import stim  # noqa: E402
import gen_array  # noqa: E402

Q_SAVE = ["v(vdd)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "v(clk)", "v(ready)"]
SEQUENCER_NETLIST = ROOT / "build" / "miyo_wake.sp"
# the checker's ripple ends as its reads resolve
CHECKER_SENSE = {"outputs": ([(f"xdut.xcore.so{b}", f"xdut.xcore.sob{b}") for b in range(4)], "xdut.xcore.sae"),
                 "early": True}


def awake_state():
    """.ic lines of a deck that starts in ON, as long after a wake: the
    sequencer's flip-flops, VDDP, the bitlines and data lines precharged, and
    the output latches holding Q = 0000."""
    L = ["* awake from the start: the sequencer in ON, VDDP up, the lines precharged, Q at 0000"]
    L += stim.sequencer_on_ic(SEQUENCER_NETLIST.read_text(), instance="xdut.xseq")
    nodes = ["xdut.vddp"] + [f"xdut.xcore.{n}{c}" for n in ("bl", "blb") for c in range(16)]
    nodes += [f"xdut.xcore.{n}{b}" for b in range(4) for n in ("dl", "dlb")]
    L.append(".ic " + " ".join(f"v({n})={{vdd}}" for n in nodes))
    L.append(".ic v(xdut.xcore.vssa)=0 v(xdut.xcore.xft.fon)={vdd}")
    for b in range(4):
        latch = f"xdut.xcore.xq{b}"
        L.append(f".ic v({latch}.m)=0 v({latch}.mb)={{vdd}} v({latch}.sn)={{vdd}} "
                 f"v({latch}.rn)={{vdd}} v({latch}.isob)={{vdd}}")
    return L


def cell_nodes():
    """The storage nodes of every cell, row by row."""
    return [[f"v({gen_array.IC_PATH}.{gen_array.cell(r, c)}.{n})" for c in range(16) for n in ("q", "qb")]
            for r in range(16)]


def checker():
    # print every cell's nodes at the last time point
    rows = cell_nodes()
    after = ["let last = length(time) - 1"]
    for r, nodes in enumerate(rows):
        after.append("print " + " ".join(f"{n}[last]" for n in nodes)
                     + (" > " if r == 0 else " >> ") + "checker_cells.txt")

    # inputs change with CLK's fall, so that their edges share its breakpoints
    sched = stim.checker_schedule()
    return awake_bench("MIYO checker: checkerboard and inverse on 16 words, every cell read out at the end",
                       sched, "checker", save=Q_SAVE + ["v(xdut.xcore.vssa)"],
                       stop_ns=stim.edge_ns(sched[-1].edge + 1) - stim.STOP_BEFORE_EDGE_NS,
                       change_after_ns=stim.PERIOD_NS / 2, after_run=after,
                       keep=[n for nodes in rows for n in nodes], sense=CHECKER_SENSE)


def awake_bench(title, sched, name, save=Q_SAVE, options=None, bits=None, stop_ns=None, extra=(),
                change_after_ns=None, **deck_kw):
    """A deck of the schedule that starts in ON (awake_state()); the array
    starts from bits[row][col], or all 0.  The run ends at stop_ns, or 1 ns
    after the edge that follows the schedule.  The inputs change as
    stim.Bench.apply() sets them; deck_kw goes to stim.Bench.deck()."""
    last = sched[-1].edge + 1
    b = stim.Bench(title, tstop_ns=stim.edge_ns(last) + 1.0 if stop_ns is None else stop_ns, awake=True)
    b.run_clock(0, last)
    b.apply(sched, change_after_ns)
    b.apply([stim.Access(last, "n")], change_after_ns)
    ic = awake_state() + list(extra)
    if bits is None:
        return b.deck(ic, [], [f"{name}.dat"] + save, options=options, **deck_kw)
    return b.deck(ic + gen_array.ic_lines(bits), [], [f"{name}.dat"] + save, options=options, includes=(),
                  **deck_kw)


def access():
    sched = stim.access_schedule()
    steps = stim.access_steps([a.edge for a in sched if a.tag == "measure"])
    return awake_bench("MIYO access: far-end word read 0 to 1 and 1 to 0, then FAST toggled while idle",
                       sched, "access", bits=stim.access_background(), extra=steps,
                       stop_ns=stim.edge_ns(sched[-1].edge + 1) - stim.STOP_BEFORE_EDGE_NS)


def power():
    # the run ends just after the edge of the last write, whose inputs the
    # last averaged cycle carries
    sched = stim.power_schedule()
    return awake_bench("MIYO power: write word k, read it, 9 words, 100 MHz",
                       sched, "power", save=Q_SAVE + ["i(vdd)"], stop_ns=stim.edge_ns(sched[-1].edge) + 0.5)


def wake():
    releases, acc, sleep_edge, stop_edge, restart_edge = stim.wake_plan()
    last = acc[-1].edge + 1
    b = stim.Bench("MIYO wake: first correct read after sleep release, from power-up and after 2 us asleep",
                   tstop_ns=stim.edge_ns(last) - stim.STOP_BEFORE_EDGE_NS)
    b.run_clock(0, stop_edge)
    b.run_clock(restart_edge, last)

    # reset released before edge 0, SLEEP high from power-up to the first release
    b.pins["RST_N"] = stim.Pwl(0)
    b.set_pin("RST_N", stim.WAKE_RST_RELEASE_NS, 1)
    b.pins["SLEEP"] = stim.Pwl(1)
    b.set_pin("SLEEP", releases[0][0], 0)
    b.set_pin("SLEEP", stim.edge_ns(sleep_edge) - stim.SETUP_NS, 1)
    b.set_pin("SLEEP", releases[1][0], 0)
    b.apply(acc)
    b.apply([stim.Access(last, "n")])

    bits = [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)]
    ic = ["* the state after a long sleep: the array holds its pattern on VSSA at its",
          "* ceiling, VDDP and the bitlines and data lines have discharged"]
    vssa = f"{stim.VSSA_CEILING_MV}m"
    ic += gen_array.ic_lines(bits, low=vssa)
    ic.append(f".ic v(xdut.xcore.vssa)={vssa} v(xdut.xcore.xft.fon)=0")
    nodes = [f"xdut.xcore.bl{c}" for c in range(16)] + [f"xdut.xcore.blb{c}" for c in range(16)]
    nodes += [f"xdut.xcore.{n}{b}" for b in range(4) for n in ("dl", "dlb")]
    ic.append(".ic " + " ".join(f"v({n})=0" for n in nodes))
    save = Q_SAVE + ["v(sleep)", "v(xdut.vddp)", "v(xdut.hm_n)", "i(vdd)"] + stim.POWERUP_NODES
    # the 2 us with CLK stopped is a slow decay, which 20 ns steps follow
    return b.deck(ic, [], ["wake.dat"] + save, tmax_ns=20.0, includes=())


SLEEP_PARTS_WRITE = stim.Access(stim.FIRST_ACCESS_EDGE, "w", stim.checker_words()[0], 0b0101)


def sleep_bench(title):
    b = stim.Bench(title,
                   tstop_ns=stim.edge_ns(stim.SLEEP_EDGE + 1) + 5 * stim.SLEEP_TAU_NS + stim.SLEEP_WINDOW_NS
                   + stim.SLEEP_MARGIN_NS,
                   fast_param=False)
    b.run_clock(0, stim.SLEEP_STOP_EDGE)
    b.apply([SLEEP_PARTS_WRITE, stim.Access(stim.SLEEP_EDGE, "n")])
    b.set_pin("SLEEP", stim.edge_ns(stim.SLEEP_EDGE) - stim.SETUP_NS, 1)
    return b


SLEEP_BITLINES = [f"v(xdut.xcore.{n}{c})" for n in ("bl", "blb") for c in range(16)]
SLEEP_SAVE = ["v(vdd)", "v(xdut.vddp)", "v(xdut.xcore.vssa)", "v(xdut.hm_n)", "i(vdd)"] + SLEEP_BITLINES


def sleep():
    edge = stim.SLEEP_AWAKE_EDGE
    b = stim.Bench("MIYO sleep: idle current with the periphery off and CLK stopped",
                   tstop_ns=stim.edge_ns(edge + 1) + 5 * stim.SLEEP_TAU_NS + stim.SLEEP_WINDOW_NS
                   + stim.SLEEP_MARGIN_NS,
                   fast_param=False, awake=True)
    b.run_clock(0, stim.SLEEP_AWAKE_STOP_EDGE)
    b.apply([stim.Access(edge, "w", stim.checker_words()[0], 0b0101), stim.Access(edge + 1, "n")])
    b.set_pin("SLEEP", stim.edge_ns(edge) - stim.SETUP_NS, 1)
    # the current settles with VDDP over microseconds, so 20 ns steps suffice once CLK stops
    return b.deck(awake_state(), [], ["sleep.dat"] + SLEEP_SAVE, tmax_ns=20.0)


# ---- sleep_parts: where the sleep current enters from VDD ----
# PSP's terminal currents flow into an NMOS and out of a PMOS: the sign turns
# each into the current into the device
KIT_MOS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SLEEP_TOP_PARTS = {"sequencer": "XSEQ", "header": "XHDR"}
SLEEP_CORE = "XCORE"
CORE_VDD_PARTS = {"array": "array", "dout": "isolation", "footer": "footer_inverter"}


def subcircuits(paths):
    """Subcircuit name -> (ports, [(instance, nodes, cell, parameters)]) from
    SPICE files; cell names in lower case, node names in upper case.  A name
    defined again keeps its first definition, as ngspice does."""
    cells = {}
    for path in paths:
        lines = []
        for raw in path.read_text().split("\n"):
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                if name in cells:
                    name = None
                    continue
                cells[name] = ([w.upper() for w in words[2:] if "=" not in w], [])
            elif key == ".ends":
                name = None
            elif name and key.startswith("x"):
                pins = [w for w in words[1:] if "=" not in w]
                params = [w for w in words[1:] if "=" in w]
                cells[name][1].append((words[0], [n.upper() for n in pins[:-1]], pins[-1].lower(), params))
    return cells


def terminals(cells, instance, nets, path):
    """(opvar, sign) of every kit transistor terminal in or below `instance`
    (instance path: `path`.name) that sits on one of the nodes `nets`; the PSP
    terminal current times sign is the current into the device."""
    inst, nodes, cell, _ = instance
    hit = [k for k, n in enumerate(nodes) if n in nets]
    here = f"{path}.{inst.lower()}"
    if not hit:
        return []
    if cell in KIT_MOS:
        if len(nodes) != 4:
            raise ValueError(f"{here}: a transistor with {len(nodes)} nodes")
        return [(f"@n.{here}.n{cell}[i{'dgsb'[k]}e]", KIT_MOS[cell]) for k in hit]
    if cell not in cells:
        raise ValueError(f"{here}: no subcircuit {cell}")
    ports, below = cells[cell]
    inner = {ports[k] for k in hit}
    return [t for sub in below for t in terminals(cells, sub, inner, here)]


def current_sum(name, terms, per_line=24):
    """Control lines that add the terms' currents, at the last time point,
    into scalar `name`."""
    L = [f"let {name} = 0"]
    for k in range(0, len(terms), per_line):
        L.append(f"let {name} = {name} " + " ".join(f"{'+' if sign > 0 else '-'} {v}"
                                                    for v, sign in terms[k:k + per_line]))
    return L


def sleep_parts():
    netlists = sorted((ROOT / "spice").glob("*.sp")) + [ROOT / "build" / "miyo_wake.sp", KIT_CELLS]
    cells = subcircuits(netlists)
    top = {inst.upper(): (inst, nodes, cell, params) for inst, nodes, cell, params in cells["miyo"][1]}
    sums = {part: terminals(cells, top[inst], {"VDD"}, "xdut") for part, inst in SLEEP_TOP_PARTS.items()}
    core = top[SLEEP_CORE]
    core_path = "xdut." + SLEEP_CORE.lower()
    for part in CORE_VDD_PARTS.values():
        sums[part] = []
    for instance in cells["core"][1]:
        inst, nodes, cell, _ = instance
        if "VDD" not in nodes:
            continue
        if cell not in CORE_VDD_PARTS:
            raise ValueError(f"core.sp puts {inst} ({cell}) on VDD, in no part of the sleep current")
        sums[CORE_VDD_PARTS[cell]] += terminals(cells, instance, {"VDD"}, core_path)
    on_vdd = {inst for inst, (_, nodes, _, _) in top.items() if "VDD" in nodes}
    if on_vdd != set(SLEEP_TOP_PARTS.values()) | {SLEEP_CORE}:
        raise ValueError(f"spice/miyo.sp puts {sorted(on_vdd)} on VDD")

    # the clamps draw from VDD only through their gates, from the sequencer's CLAMP
    sums["clamps"] = [t for instance in cells["core"][1] if instance[2] == "wlclamp"
                      for t in terminals(cells, instance, {"CLAMP"}, core_path)]

    # what the header's drains pass to VDDP, the periphery's draw
    sums["vddp"] = [(v, -sign) for v, sign in terminals(cells, top[SLEEP_TOP_PARTS["header"]], {"VDDP"}, "xdut")]

    # the array's paths, from the state each cell holds: the off pull-down
    # from the '1' node into VSSA, the off pull-up into the '0' node, every
    # pass gate into its bitline
    # PSP reports a device's terminal currents by its conducting orientation:
    # with the bitline below both storage nodes, as in sleep, the pass gate's
    # [ide] enters on the cell side and leaves into the bitline (a one-device
    # deck at ff showed it), so it counts with a plus. measure.sleep_parts()
    # fails if any bitline ends at or above VSSA.
    bits = stim.array_after([SLEEP_PARTS_WRITE], [[0] * 16 for _ in range(16)])
    array_path = f"{core_path}.xarr"
    sums["pulldowns"], sums["pullups"], sums["passgates"] = [], [], []
    for r in range(16):
        for c in range(16):
            cell = f"{array_path}.{gen_array.cell(r, c)}"
            off_pd, off_pu = ("xpd1", "xpu2") if bits[r][c] else ("xpd2", "xpu1")
            sums["pulldowns"].append((f"@n.{cell}.{off_pd}.nsg13_lv_nmos[ide]", 1))
            sums["pullups"].append((f"@n.{cell}.{off_pu}.nsg13_lv_pmos[ide]", 1))
            sums["passgates"] += [(f"@n.{cell}.{pg}.nsg13_lv_nmos[ide]", 1) for pg in ("xpg1", "xpg2")]

    # what leaves VSSA through the footer's switch and clamp
    footer = [instance for instance in cells["core"][1] if instance[2] == "footer"]
    if len(footer) != 1:
        raise ValueError(f"core.sp holds {len(footer)} footers")
    sums["footer"] = terminals(cells, footer[0], {"VSSA"}, core_path)

    # Saving the terminal currents at every time point made the run about
    # eight times slower, so the sums are taken once, at the last time point,
    # just after the averaging window.
    after_run = [line for part, terms in sums.items() for line in current_sum(f"{part}_i", terms)]
    after_run.append("let idd_i = -i(vdd)[length(time) - 1]")
    after_run += [f'echo "{name} = $&{name}" {">" if k == 0 else ">>"} sleep_parts.end'
                  for k, name in enumerate([f"{part}_i" for part in sums] + ["idd_i"])]
    b = sleep_bench("MIYO sleep parts: the sleep current split by where it enters from VDD")
    return b.deck([], [], ["sleep_parts.dat"] + SLEEP_SAVE, tmax_ns=10.0, after_run=after_run)


def random_deck():
    bits, acc = stim.random_plan()
    last = acc[-1].edge + 1
    b = stim.Bench("MIYO random: seeded background, addresses, data and modes; inputs change just after the hold",
                   tstop_ns=stim.edge_ns(last) + 1.0)
    b.run_clock(0, last)
    b.apply(acc + [stim.Access(last, "n", fast=1)], change_after_ns=stim.RANDOM_CHANGE_AFTER_NS)
    ic = [f"* seeded random background (seed {stim.RANDOM_SEED})"] + gen_array.ic_lines(bits)
    pins = [f"v({p.lower()})" for p in stim.INPUT_PINS]
    return b.deck(ic, [], ["random.dat"] + Q_SAVE + pins, includes=())



# ---- inrush: the header turned on over the core from VDDP = 0 ----
INRUSH_EDGE = 1          # the first leg turns on at this CLK edge
INRUSH_STOP_EDGE = INRUSH_EDGE + 4
INRUSH_SAVE = ["v(vdd)", "v(vddp)", "v(hw_n)", "v(hm_n)", "v(clamp)", "v(en)", "v(clk)", "i(vdd)"]


def inrush():
    t_on = stim.edge_ns(INRUSH_EDGE)
    t_main = f"{t_on:.1f}+(steps-1)*{stim.PERIOD_NS:.1f}"
    clock = stim.Bench("", stim.edge_ns(INRUSH_STOP_EDGE))
    clock.run_clock(0, INRUSH_STOP_EDGE)
    L = ["* MIYO inrush: the header turned on over the core from VDDP = 0, in {steps} steps",
         "* Typed out by benches/gen_benches.py: do not edit.",
         "* steps = 2 is the sequencer's order: HW_N low at the edge, HM_N low and CLAMP",
         "* released one period later, EN half a period after that. steps = 1 moves HM_N,",
         "* CLAMP and EN one period earlier, so both legs turn on at once.",
         ".include spice/rowdec.sp",
         ".include spice/array.sp",
         ".include spice/core.sp",
         "VDD vdd 0 {vdd}",
         "VBUF vbuf 0 {vdd}",
         clock.clock_source(),
         "XBCLK clk clk_s vbuf 0 sg13g2_buf_2",
         "VLO lo_s 0 0",
         "XBLO lo lo_s vbuf 0 sg13g2_buf_1"]

    # drive each gate from a kit buf_1 on VDD, in place of the sequencer's dfrbp_1
    def step(name, node, start, t_ns, end):
        a, b = f"{{({t_ns})*1e-9}}", f"{{({t_ns}+{stim.EDGE_NS})*1e-9}}"
        return [f"V{name} {node}_s 0 PWL(0 {start} {a} {start} {b} {end})",
                f"XB{name} {node} {node}_s vdd 0 sg13g2_buf_1"]
    L += step("HW_N", "hw_n", "{vdd}", f"{t_on:.1f}", "0")
    L += step("HM_N", "hm_n", "{vdd}", t_main, "0")
    L += step("CLAMP", "clamp", "{vdd}", t_main, "0")
    L += step("EN", "en", "0", f"{t_main}+{stim.PERIOD_NS / 2:.1f}", "{vdd}")

    L.append("XHDR hw_n hm_n vdd vddp header")
    inputs = " ".join(["lo"] * (2 + len(stim.ADDR_PINS) + len(stim.DATA_PINS)))
    L.append(f"XDUT clk {inputs} q3 q2 q1 q0 lo clamp en vddp vdd 0 core")
    for q in stim.Q_PINS:
        L += stim.q_load(q)

    # start from the state after a long sleep, as the wake deck does
    bits = [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)]
    L += gen_array.ic_lines(bits, path="xdut.xarr")
    nodes = ["vddp"] + [f"xdut.{n}{c}" for n in ("bl", "blb") for c in range(16)]
    nodes += [f"xdut.{n}{b}" for b in range(4) for n in ("dl", "dlb")]
    L.append(".ic " + " ".join(f"v({n})=0" for n in nodes))
    L.append(".ic " + " ".join(f"v(xdut.xq{b}.m)=0" for b in range(4)))
    L.append(f".tran 20p {stim.edge_ns(INRUSH_STOP_EDGE):.1f}n 0 0.1n")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata inrush.dat " + " ".join(INRUSH_SAVE), ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---- vssa: where the array's source rail settles in sleep ----
# The sequencer's outputs in OFF, each held by a source: header off, clamps
# and footer on CLAMP, EN low.
VSSA_SOURCES = {"hw_n": "{vdd}", "hm_n": "{vdd}", "clamp": "{vdd}", "en": "0"}
VSSA_SAVE = ["v(vdd)", "v(xdut.vssa)"] + [f"v(xdut.{n}{c})" for n in ("bl", "blb") for c in range(16)]
VSSA_END = ["array_i", "footer_i"]
# VDDP is held at 100 mV, above the 47 mV where it settles at ff: at ff, VSSA
# moved 4 mV between VDDP at 0 and at 100 mV.  Left floating behind the header
# it stopped the operating point at ss.
VSSA_VDDP = "100m"
# VSSA charges through the array's leakage from 0 V, as when the footer
# turns off.  At ss, -40 C that takes milliseconds, so the run is long and its
# steps grow to VSSA_TMAX_MS once the periphery has settled.
VSSA_STOP_MS = 100.0
VSSA_TMAX_MS = 5.0


def vssa(core="spice/core.sp", footer="spice/footer.sp", bits=None, vddp=VSSA_VDDP):
    """The core in sleep, CLK stopped low and every input low, the array
    holding `bits` (the pattern after a long sleep by default), run from VSSA
    at 0 V until it has settled.  The operating point from a .nodeset of the
    pattern fell onto the cells' metastable point at ss and sf."""
    bits = [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)] if bits is None else bits
    netlists = [ROOT / core, ROOT / footer] + sorted((ROOT / "spice").glob("*.sp"))
    cells = subcircuits(netlists)
    array = [i for i in cells["core"][1] if i[2] == "array"]
    if len(array) != 1:
        raise ValueError(f"{core} holds {len(array)} arrays")
    array_terms = terminals(cells, array[0], {"VDD"}, "xdut")

    # the footer's current: what its devices take from VSSA
    footers = [i for i in cells["core"][1] if i[2] == "footer"]
    if len(footers) != 1:
        raise ValueError(f"{core} holds {len(footers)} footers")
    footer_terms = terminals(cells, footers[0], {"VSSA"}, "xdut")
    if not footer_terms:
        raise ValueError("the footer has no transistor on VSSA")

    inputs = ["clk", "ce", "we"] + [p.lower() for p in stim.ADDR_PINS + stim.DATA_PINS] + ["fast"]
    L = ["* MIYO vssa: where the array's source rail settles in sleep",
         "* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.",
         "* The core with VDDP held low, the sequencer's OFF outputs from sources,",
         "* CLK stopped low and every input low.",
         ".include spice/rowdec.sp",
         ".include spice/slice.sp",
         ".include spice/array.sp",
         f".include {footer}",
         f".include {core}",
         "VDD vdd 0 {vdd}",
         f"VVDDP vddp 0 {vddp}"]
    L += [f"V{n.upper()} {n} 0 {v}" for n, v in VSSA_SOURCES.items()]
    L += [f"VIN_{n.upper()} {n} 0 0" for n in inputs]
    L.append("XDUT clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 fast clamp en vddp vdd 0 core")
    L.append("* the pattern held, VSSA discharged")
    L += gen_array.ic_lines(bits, path="xdut.xarr")
    L.append(".ic v(xdut.vssa)=0")
    L.append(f".tran 1n {VSSA_STOP_MS}m 0 {VSSA_TMAX_MS}m uic")

    # the cells' nodes and the currents at the last point
    rows = [[f"v(xdut.xarr.{gen_array.cell(r, c)}.{n})" for c in range(16) for n in ("q", "qb")]
            for r in range(16)]
    after = ["let last = length(time) - 1"]
    after += current_sum("array_i", array_terms) + current_sum("footer_i", footer_terms)
    after += [f'echo "{n} = $&{n}" {">" if k == 0 else ">>"} vssa.end' for k, n in enumerate(VSSA_END)]
    after += [f"print {' '.join(f'{n}[last]' for n in nodes)} >> vssa.end" for nodes in rows]
    L += [".save " + " ".join(VSSA_SAVE + [n for nodes in rows for n in nodes]),
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run"]
    L += after
    L += ["wrdata vssa.dat " + " ".join(VSSA_SAVE), ".endc", ".end"]
    return "\n".join(L) + "\n"

# ---- hold: the bitcell's hold margin in sleep ----
# The bitlines follow VDDP asleep: 60 to 64 mV in the sleep bench at ff.
HOLD_BITLINE_MV = 60
HOLD_STEP = 0.002    # of VDD, the sweep's step


def half_cells(cells, name="bitcell"):
    """The cell's devices split by the storage node their channel drives:
    (Q side, QB side), each a list of (instance, nodes, model, parameters)."""
    ports, devices = cells[name]
    sides = {"Q": [], "QB": []}
    for dev in devices:
        inst, nodes, model, _ = dev
        if model not in KIT_MOS or len(nodes) != 4:
            raise ValueError(f"{name}: {inst} is not a kit transistor")
        drives = {n for n in (nodes[0], nodes[2]) if n in sides}
        if len(drives) != 1:
            raise ValueError(f"{name}: {inst} drives {sorted(drives) or 'neither storage node'}")
        sides[drives.pop()].append(dev)
    if not sides["Q"] or not sides["QB"] or set(ports) & set(sides):
        raise ValueError(f"{name}: no two storage nodes Q and QB inside the cell")
    return sides["Q"], sides["QB"]


def hold():
    cells = subcircuits([ROOT / "spice" / "bitcell.sp"])
    q_side, qb_side = half_cells(cells)
    ports = {"BL": "bl", "BLB": "blb", "WL": "wl", "VDD": "vdd", "VSSA": "vssa", "VSS": "0"}
    L = ["* MIYO hold: the bitcell's hold noise margin in sleep",
         "* Typed out by benches/gen_benches.py from spice/bitcell.sp: do not edit.",
         "* Each of the cell's devices once, with the loop broken: the Q side is",
         "* driven from QB at vin, the QB side from Q at vin, wordline low.",
         "VDD vdd 0 {vdd}",
         f"VVSSA vssa 0 {stim.VSSA_CEILING_MV}m",
         "VWL wl 0 0",
         f"VBL bl 0 {HOLD_BITLINE_MV}m",
         f"VBLB blb 0 {HOLD_BITLINE_MV}m",
         "VSWEEP sweep 0 0",
         "BIN vin 0 V = {vdd} * V(sweep)"]
    for label, side, out, inp in (("Q", q_side, "qa", "QB"), ("QB", qb_side, "qb", "Q")):
        L.append(f"* {label} side")
        for inst, nodes, model, params in side:
            names = [out if n == label else "vin" if n == inp else ports[n] for n in nodes]
            L.append(" ".join([inst] + names + [model] + params))
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"dc VSWEEP 0 1 {HOLD_STEP}", "wrdata hold.dat v(vin) v(qa) v(qb) v(vdd)", ".endc", ".end"]
    return "\n".join(L) + "\n"


DECKS = {"checker": checker, "access": access, "power": power,
         "wake": wake, "sleep": sleep, "sleep_parts": sleep_parts, "random": random_deck,
         "inrush": inrush, "vssa": vssa, "hold": hold}


def main():
    for name, fn in DECKS.items():
        (HERE / f"{name}.sp").write_text(fn())


if __name__ == "__main__":
    main()
