"""MIYO bench stimulus and schedules."""
from dataclasses import dataclass, field

PERIOD_NS = 10.0        # 100 MHz
FIRST_EDGE_NS = 5.0     # first rising CLK edge
EDGE_NS = 0.1           # 0 to 100% edge of every bench source
SETUP_NS = 4.0          # inputs change this long before the edge they are for
RST_RELEASE_NS = 12.0   # RST_N rises between edge 0 and edge 1
# Reset release passes two synchroniser flops (edges 1, 2), WEAK at edge 3,
# ON at edge 4, EN at its falling edge, first accepted access at edge 5.
FIRST_ACCESS_EDGE = 6   # one edge of margin after the plan's w + 2
# Decks that start awake leave edge 0 idle while the nodes that start at 0 V
# settle; a write at edge 0 was lost in a trial.
AWAKE_FIRST_EDGE = 1

ADDR_PINS = ["A5", "A4", "A3", "A2", "A1", "A0"]
DATA_PINS = ["D3", "D2", "D1", "D0"]
Q_PINS = ["Q3", "Q2", "Q1", "Q0"]
PINS = ["CLK", "CE", "WE"] + ADDR_PINS + DATA_PINS + Q_PINS + ["FAST", "SLEEP", "RST_N", "READY", "VDD", "VSS"]


def edge_ns(k):
    """Time of rising CLK edge k."""
    return FIRST_EDGE_NS + k * PERIOD_NS


@dataclass
class Access:
    """One access at edge `edge`: op 'w' (write), 'r' (read) or 'n' (no access)."""
    edge: int
    op: str
    addr: int = 0
    data: int = 0          # write data, or the data a read expects
    fast: int = None       # FAST pin for this access; None keeps the bench's {fast}
    tag: str = ""          # what the read checks: 'pass', 'measure', ...


def word_addr(row, mux):
    return (row << 2) | mux


def checker_words():
    """The plan's words: word k = row k, mux position (k + k div 4) mod 4."""
    return [word_addr(k, (k + k // 4) % 4) for k in range(16)]


def checker_data(k):
    """0101 for even k, 1010 for odd k (D3..D0)."""
    return 0b0101 if k % 2 == 0 else 0b1010


def checker_schedule(start=AWAKE_FIRST_EDGE):
    """Write 16, read 16, write the inverse, read 16 in reverse order."""
    words = checker_words()
    acc, e = [], start
    for k, a in enumerate(words):
        acc.append(Access(e, "w", a, checker_data(k))); e += 1
    for k, a in enumerate(words):
        acc.append(Access(e, "r", a, checker_data(k), tag="pass")); e += 1
    for k, a in enumerate(words):
        acc.append(Access(e, "w", a, checker_data(k) ^ 0xF)); e += 1
    for k in reversed(range(16)):
        acc.append(Access(e, "r", words[k], checker_data(k) ^ 0xF, tag="pass")); e += 1
    return acc


def array_after(accesses, bits=None):
    """bits[row][col] after the writes of `accesses`, from bits (or all 0)."""
    bits = [row[:] for row in bits] if bits else [[0] * 16 for _ in range(16)]
    for a in accesses:
        if a.op == "w":
            row, mux = a.addr >> 2, a.addr & 3
            for b in range(4):
                bits[row][4 * b + mux] = (a.data >> b) & 1
    return bits


class Pwl:
    """A piecewise-linear level that changes at given times with EDGE_NS edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, t_ns, level):
        t0, v0 = self.points[-1]
        if level == v0:
            return
        t_ns = max(t_ns, t0 + EDGE_NS)
        self.points.append((t_ns, v0))
        self.points.append((t_ns + EDGE_NS, level))

    def spice(self, name, node, levels=("0", "{vdd}")):
        """levels[v] is the source's value for level v (0 and 1 by default)."""
        body = " ".join(f"{t:.4f}n {levels[v]}" for t, v in self.points)
        return f"V{name} {node} 0 PWL({body})"


def clock_source(ranges, edge=edge_ns):
    """The CLK source: edges first..last of each (first, last) range, timed by edge(k)."""
    pts = [(0.0, 0)]
    for first, last in ranges:
        for k in range(first, last + 1):
            t = edge(k)
            pts += [(t - EDGE_NS / 2, 0), (t + EDGE_NS / 2, 1),
                    (t + PERIOD_NS / 2 - EDGE_NS / 2, 1), (t + PERIOD_NS / 2 + EDGE_NS / 2, 0)]
    body = " ".join(f"{t:.4f}n {'{vdd}' if v else 0}" for t, v in pts)
    return f"VCLK clk_s 0 PWL({body})"


def ripple(node, amplitude, ghz):
    """A behavioural sine of the given amplitude on a 1 pF probe at node: the
    step control follows its charge, and it loads nothing."""
    return [f"B{node.upper()} {node} 0 V = {amplitude} * sin(6.2831853 * {ghz}e9 * time)",
            f"C{node.upper()} {node} 0 1p"]


# Q's load: a kit sg13g2_dfrbp_1's D pin, as its typical Liberty gives it, and wire
Q_LOAD_D_FF = 1.55
Q_LOAD_WIRE_FF = 10


def q_load(q):
    """The load on Q pin q (its node is q in lower case)."""
    n = q.lower()
    return [f"CD{q} {n} 0 {Q_LOAD_D_FF}f", f"CW{q} {n} 0 {Q_LOAD_WIRE_FF}f"]


@dataclass
class Bench:
    """A whole-macro bench: pin timelines, the DUT, its loads."""
    title: str
    tstop_ns: float
    fast_param: bool = True
    awake: bool = False    # start in ON from .ic lines, not from reset
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        for p in ["CE", "WE"] + ADDR_PINS + DATA_PINS + ["SLEEP"]:
            self.pins[p] = Pwl(0)
        self.pins["RST_N"] = Pwl(int(self.awake))
        if not self.awake:
            self.pins["RST_N"].set(RST_RELEASE_NS, 1)
        self.clk = []          # (start_ns, stop_ns) ranges where CLK runs

    def run_clock(self, first_edge, last_edge):
        self.clk.append((first_edge, last_edge))

    def apply(self, accesses, change_after_ns=None):
        """Inputs change SETUP_NS before each access's edge, or with
        change_after_ns, that long after the edge before it."""
        for a in accesses:
            if change_after_ns is None:
                t = edge_ns(a.edge) - SETUP_NS
            else:
                t = edge_ns(a.edge - 1) + change_after_ns - EDGE_NS / 2
            self.pins["CE"].set(t, 0 if a.op == "n" else 1)
            self.pins["WE"].set(t, 1 if a.op == "w" else 0)
            for i, p in enumerate(ADDR_PINS):
                self.pins[p].set(t, (a.addr >> (5 - i)) & 1)
            if a.op == "w":
                for i, p in enumerate(DATA_PINS):
                    self.pins[p].set(t, (a.data >> (3 - i)) & 1)
            if a.fast is not None:   # 1: the bench's mode {fast}; 0: the other mode
                self.pins.setdefault("FAST_PWL", Pwl(1)).set(t, a.fast)

    def set_pin(self, pin, t_ns, level):
        self.pins[pin].set(t_ns, level)

    def clock_source(self):
        return clock_source(self.clk)

    def deck(self, extra_lines, measure_lines, save, tmax_ns=2.0, includes=("spice/array_ic.sp",),
             after_run=(), options=None, keep=(), sense=None):
        """keep: nodes saved for after_run's lines but not written to save[0];
        sense: keywords for sense_steps()."""
        L = [f"* {self.title}",
             "* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.",
             "* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;",
             "* each Q drives a kit flip-flop's D pin and 10 fF of wire.",
             ".include spice/miyo_top.sp",
             ]
        L += [f".include {i}" for i in includes]
        L += ["VDD vdd 0 {vdd}",
              "VBUF vbuf 0 {vdd}",
              self.clock_source(),
              "XBCLK clk clk_s vbuf 0 sg13g2_buf_2"]
        for p in ["CE", "WE"] + ADDR_PINS + DATA_PINS + ["SLEEP", "RST_N"]:
            L.append(self.pins[p].spice(p, f"{p.lower()}_s"))
            L.append(f"XB{p} {p.lower()} {p.lower()}_s vbuf 0 sg13g2_buf_1")
        if not self.fast_param:   # a row with no mode: low-power mode
            L.append("VFAST fast_s 0 0")
        elif "FAST_PWL" in self.pins:
            # level 1 is the bench's mode {fast}, level 0 the other mode
            L.append(self.pins["FAST_PWL"].spice("FAST", "fast_s", levels=("{(1-fast)*vdd}", "{fast*vdd}")))
        else:
            L.append("VFAST fast_s 0 {fast*vdd}")
        L.append("XBFAST fast fast_s vbuf 0 sg13g2_buf_1")
        L.append("XDUT clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 fast sleep rst_n ready vdd 0 miyo")
        for q in Q_PINS:
            L += q_load(q)
        # the periphery starts unpowered, as after power-up with the header
        # off in reset; the wake sequence then charges it.  An awake deck
        # brings its own state in extra_lines.
        if not self.awake:
            L.append(".ic v(xdut.vddp)=0")
        L += extra_lines
        L += sense_steps("xdut.xcore.xctl.", **(sense or {}))
        if options:
            L.append(f".option {options}")
        L.append(".save " + " ".join(list(save[1:]) + list(keep)))
        # Every node the operating point would solve either has its .ic or
        # starts at 0 V and settles before the first edge, so uic skips it.
        L.append(f".tran 50p {self.tstop_ns:.1f}n 0 {tmax_ns}n uic")
        L += measure_lines
        L += [".control", "set wr_singlescale", "set wr_vecnames", "run"]
        L += list(after_run)
        L += [f"wrdata {save[0]} " + " ".join(save[1:]), ".endc", ".end"]
        return "\n".join(L) + "\n"


# ---- the sequencer in ON, for decks that start awake ----
# its outputs, and the synchroniser's two flops with reset released
SEQUENCER_ON = {"hw_n": 0, "hm_n": 0, "clamp": 0, "ready": 1, "en": 1, "rst_q1": 1, "rst_n_s": 1}
# Each kit flip-flop's pins, and the two nodes of its slave latch: Q follows the first.
FLOP_CELLS = {
    "sg13g2_dfrbp_1": (["q", "q_n", "clk", "d", "reset_b", "vdd", "vss"], ("net5", "net2")),
    "sg13g2_dfrbpq_1": (["q", "clk", "d", "reset_b", "vdd", "vss"], ("net5", "net2")),
}


def sequencer_on_ic(netlist_text, instance="xseq"):
    """.ic lines that start every flip-flop of the miyo_wake subcircuit in
    `netlist_text` in the ON state, each from the output net it drives.
    Every net of SEQUENCER_ON must be driven by one flop, or joined to such
    a net by a 0 V source."""
    lines, driven, joined, inside = [], set(), [], False
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "miyo_wake"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("v") and words[3:] == ["0"]:
            joined.append((words[1], words[2]))
        elif inside and words and words[0].startswith("x") and words[-1] in FLOP_CELLS:
            pin_names, latch_nodes = FLOP_CELLS[words[-1]]
            pins = dict(zip(pin_names, words[1:-1]))
            if pins["q"] in SEQUENCER_ON:
                net, q = pins["q"], SEQUENCER_ON[pins["q"]]
            elif pins.get("q_n") in SEQUENCER_ON:
                net, q = pins["q_n"], 1 - SEQUENCER_ON[pins["q_n"]]
            else:
                raise ValueError(f"the sequencer's flip-flop {words[0]} drives no known net")
            if net in driven:
                raise ValueError(f"two of the sequencer's flip-flops drive {net}")
            driven.add(net)
            latch, latch_b = (f"v({instance}.{words[0]}.{n})" for n in latch_nodes)
            lines.append(f".ic {latch}={'{vdd}' if q else 0} {latch_b}={0 if q else '{vdd}'}")

    # check the nets joined to a flop's output
    for a, b in joined:
        if a in SEQUENCER_ON and b in driven and SEQUENCER_ON[a] == SEQUENCER_ON[b]:
            driven.add(a)
        elif b in SEQUENCER_ON and a in driven and SEQUENCER_ON[a] == SEQUENCER_ON[b]:
            driven.add(b)
        else:
            raise ValueError(f"the sequencer joins {a} and {b}, which do not hold one value in ON")
    missing = sorted(set(SEQUENCER_ON) - driven)
    if missing:
        raise ValueError(f"no flip-flop of the sequencer drives {', '.join(missing)}")
    return lines


# ---- step control at the sense ----
SENSE_RIPPLE_GHZ = 3.125     # steps of about 20 ps while the latch regenerates
SENSE_WINDOW_PS = 150        # the ripple's decay after the tap fires
SENSE_EARLY_GHZ = 3.125      # steps near 30 ps from a read's CKW until it resolves


def sense_steps(ctrl, outputs=None, early=False):
    """Lines of a bench-side ripple that keeps ngspice's steps short while a
    read's sense latch regenerates.  `ctrl` is the control block's instance
    path with a trailing dot.  With outputs, the sense outputs' (SO, SOB)
    node pairs and SAE, the ripple also stops once SAE is high and every pair
    has resolved, rather than only as it decays.

    The kit's PSP model has no voltage limiting.  A step of 80 to 170 ps into
    the latch's regeneration sent Newton to tens of volts, the model returned
    NaN there, and ngspice retried every shorter step from that NaN iterate,
    so the run stopped with 'timestep too small'.  The ripple starts when the
    sense-enable tap fires in a read (x and y both low) and dies away within a
    few hundred ps; its 1 pF keeps its charge above chgtol, so the step
    control follows it.  It senses x and y only and loads nothing.

    With early (and outputs), a second ripple holds the steps near 30 ps
    from the read's CKW (y low) until SAE is high and every pair has
    resolved: in low-power mode a checker stopped at ff as a step of 111 ps
    landed on the tap's firing, and at ss 2 ns after a read's CLK rise."""
    x, y = f"V({ctrl}x)", f"V({ctrl}y)"
    low = lambda v: f"(1 - tanh(20 * ({v} - {{vdd}} / 2) / {{vdd}}))"
    gate = ""
    if outputs:
        pairs, sae = outputs
        done = " * ".join([f"0.5 * (1 + tanh(20 * (V({sae}) - 0.9 * {{vdd}}) / {{vdd}}))"]
                          + [f"0.5 * (1 + tanh(20 * (abs(V({so}) - V({sob})) - 0.8 * {{vdd}}) / {{vdd}}))"
                             for so, sob in pairs])
        gate = f" * (1 - {done})"
    lines = ["* step control at the sense, a probe on the tap mux and the read gate",
             f"BSTEPW stepw 0 V = {{vdd}} * 0.25 * {low(x)} * {low(y)}",
             f"RSTEPL stepw stepl {SENSE_WINDOW_PS}",   # ohms into 1 pF, so the decay in ps
             "CSTEPL stepl 0 1p",
             *ripple("stepr", f"max(V(stepw) - V(stepl), 0){gate}", SENSE_RIPPLE_GHZ)]
    if early:
        if not outputs:
            raise ValueError("the early ripple ends as the sense outputs resolve, so it needs them")
        # A sharp end: a ripple at a tenth of its height still holds the steps short.
        resolved = " * ".join([f"0.5 * (1 + tanh(100 * (V({sae}) - 0.9 * {{vdd}}) / {{vdd}}))"]
                              + [f"0.5 * (1 + tanh(100 * (abs(V({so}) - V({sob})) - 0.8 * {{vdd}}) / {{vdd}}))"
                                 for so, sob in pairs])
        # its window eases in and out over 100 ps, so its own edges ask for no short steps
        lines += [f"BSTEPY stepy 0 V = {{vdd}} * 0.25 * {low(y)} * (1 - {resolved})",
                  "RSTEPF stepy stepf 100",
                  "CSTEPF stepf 0 1p",
                  *ripple("stepe", "V(stepf)", SENSE_EARLY_GHZ)]
    return lines


# ---- access: a far-end word read both ways, then FAST toggled over idle cycles ----
ACCESS_FAR = word_addr(15, 3)     # row 15, mux 3: bit 3 sits on column 15, the far end
ACCESS_NEAR = word_addr(14, 3)    # another row, same columns
ACCESS_Q_START = 0x0              # Q as an awake deck starts
STOP_BEFORE_EDGE_NS = 0.2         # a run can end here: Q is read 0.3 ns before the edge


def access_schedule(start=AWAKE_FIRST_EDGE):
    e = start
    acc = [Access(e, "r", ACCESS_FAR, 0xF, tag="measure"),         # every bit 0 -> 1
           Access(e + 1, "r", ACCESS_NEAR, 0x0, tag="measure")]    # every bit 1 -> 0
    # idle cycles: FAST flips to the other mode and back twice; Q must hold
    for i, f in enumerate((0, 1, 0, 1)):
        acc.append(Access(e + 2 + i, "n", fast=f, tag="hold"))
    return acc


# Step control over the measured reads.  At the default reltol the access
# came out 1.9% late (ss, 85 C, fast mode), because the steps from CLK to Q
# were too long: with steps held near 15 ps there it lands within 0.1% of
# reltol 1e-4, and the idle cycles keep the default steps.
ACCESS_RIPPLE_GHZ = 6.25
ACCESS_WINDOW_NS = (0.1, 3.5)     # from before each measured edge to after it


def access_steps(edges):
    """Lines of a bench-side ripple on a 1 pF probe, the same device as
    sense_steps(), switched on from ACCESS_WINDOW_NS[0] before each of the
    given CLK edges to ACCESS_WINDOW_NS[1] after it; it loads nothing."""
    before, after = ACCESS_WINDOW_NS
    points = ["0 0"]
    for e in edges:
        t0, t1 = edge_ns(e) - before, edge_ns(e) + after
        points += [f"{t0:.4f}n 0", f"{t0 + EDGE_NS:.4f}n 1", f"{t1:.4f}n 1", f"{t1 + EDGE_NS:.4f}n 0"]
    return ["* step control from CLK to Q over the measured reads",
            f"VSTEPA stepa 0 PWL({' '.join(points)})",
            *ripple("stepb", "V(stepa) * {vdd} / 2", ACCESS_RIPPLE_GHZ)]


def access_background():
    """bits[row][col] the access bench starts from: the far-end word 1111, every other cell 0."""
    bits = [[0] * 16 for _ in range(16)]
    for b in range(4):
        bits[ACCESS_FAR >> 2][4 * b + (ACCESS_FAR & 3)] = 1
    return bits


# ---- power: write word k, read it, over the first checker words ----
POWER_PAIRS = 8     # pairs averaged, after a first pair that is not


def power_schedule(start=AWAKE_FIRST_EDGE):
    """Write word k, read it, for the first POWER_PAIRS + 1 checker words,
    then the next word's write.  The pairs after the first are averaged (tag
    'power').  Each cycle carries the input change for the next access, so
    the last averaged cycle needs the write after it."""
    words = checker_words()
    acc, e = [], start
    for k in range(POWER_PAIRS + 1):
        tag = "power" if k else "lead"
        acc.append(Access(e, "w", words[k], checker_data(k), tag=tag)); e += 1
        acc.append(Access(e, "r", words[k], checker_data(k), tag=tag)); e += 1
    k = POWER_PAIRS + 1
    acc.append(Access(e, "w", words[k], checker_data(k), tag="next"))
    return acc


# ---- wake: two wakes, each with refused writes before READY ----
WAKE_WORD = word_addr(15, 3)
WAKE_RST_RELEASE_NS = 2.0  # RST_N rises before edge 0, so the synchroniser frees the sequencer at edge 1
WAKE_RST_EDGE = 1          # SLEEP released 0.5 ns after this edge (reset done)
WAKE_RELEASE_AFTER_NS = 0.5
WAKE_SLEEP_US = 2.0        # clock stopped this long in the second sleep
# Reads of each wake: a read at w + 4 starts 49.5 ns after the release, so
# its Q could not be valid within the 50 ns limit, and two reads time every
# wake that can pass.
WAKE_READS = 2
# latched state at the end of WEAK: input latches, precharge, sense and output latches
POWERUP_NODES = (["v(xdut.xcore.enl)", "v(xdut.xcore.cel)", "v(xdut.xcore.pre_n)"]
                 + [f"v(xdut.xcore.{n}{b})" for b in range(4) for n in ("dl", "dlb")]
                 + [f"v(xdut.xcore.xq{b}.{n})" for b in range(4) for n in ("m", "mb")])


def pattern_bit(row, col):
    """The pattern the array holds after a long sleep (a shifted checkerboard)."""
    return (row + col + col // 4) % 2


def pattern_word(addr):
    row, mux = addr >> 2, addr & 3
    return sum(pattern_bit(row, 4 * b + mux) << b for b in range(4))


def wake_plan():
    """Edges and expected data of the two wakes.  Returns (releases, accesses,
    sleep_edge, stop_edge, restart_edge): releases are (release time ns, the
    data the word must read)."""
    p1 = pattern_word(WAKE_WORD)
    acc = []
    rel1 = WAKE_RST_EDGE
    w = rel1 + 1                                 # edge w: first edge after the release
    acc += [Access(w, "w", WAKE_WORD, p1 ^ 0xF, tag="refused"),
            Access(w + 1, "w", WAKE_WORD, p1 ^ 0xF, tag="refused")]
    acc += [Access(w + 2 + i, "r", WAKE_WORD, p1, tag="wake1") for i in range(WAKE_READS)]
    # The edge that sees SLEEP enters DRAIN and completes its access, so the
    # data that the second wake must find is written there.
    sleep_edge = w + 2 + WAKE_READS
    p2 = p1 ^ 0xF
    acc.append(Access(sleep_edge, "w", WAKE_WORD, p2))
    stop_edge = sleep_edge + 1                   # OFF reached here; CLK stops after it
    acc.append(Access(stop_edge, "n"))
    restart_edge = stop_edge + int(round(WAKE_SLEEP_US * 1000 / PERIOD_NS))
    w2 = restart_edge + 1
    acc += [Access(w2, "w", WAKE_WORD, p2 ^ 0xF, tag="refused"),
            Access(w2 + 1, "w", WAKE_WORD, p2 ^ 0xF, tag="refused")]
    acc += [Access(w2 + 2 + i, "r", WAKE_WORD, p2, tag="wake2") for i in range(WAKE_READS)]
    releases = [(edge_ns(rel1) + WAKE_RELEASE_AFTER_NS, "wake1"),
                (edge_ns(restart_edge) + WAKE_RELEASE_AFTER_NS, "wake2")]
    return releases, acc, sleep_edge, stop_edge, restart_edge


# ---- sleep: write, sleep, stop the clock, wait for VDDP to settle ----
# The sleep bench starts awake: the edge that sees SLEEP takes a write, which
# completes in DRAIN, and OFF is reached at the next edge.  CLK stops one edge
# later: stopped at the OFF edge itself, the current in the window moved by
# 0.05%, because VDDP settles through leakage and still shows that edge.
SLEEP_AWAKE_EDGE = AWAKE_FIRST_EDGE
SLEEP_AWAKE_STOP_EDGE = SLEEP_AWAKE_EDGE + 2
# The sleep_parts deck starts from reset: SLEEP seen at SLEEP_EDGE, header off
# at the next edge.
SLEEP_EDGE = FIRST_ACCESS_EDGE + 1
SLEEP_STOP_EDGE = SLEEP_EDGE + 2       # last edge before CLK stops
# VDDP's decay time constant at ff, 1.32 V, 85 C after the header turns off:
# VDDP fell from 1.32 V to 1/e of the way to where it settles (46 mV) in about
# 800 ns, in a 30 us run of benches/sleep.sp at ff on the schematic (first cut;
# doc/failures.md).  It settles through leakage, not as one exponential.
SLEEP_TAU_NS = 800.0
SLEEP_WINDOW_NS = 500.0                # averaging window, after five time constants
SLEEP_MARGIN_NS = 20.0                 # the header turns off a little after its edge
# VSSA's ceiling in sleep: the vssa row's maximum (signoff/miyo.toml), the
# hold bench's VSSA and where the wake bench starts it.  The footer lets VSSA
# settle at 298 mV at ff, 85 C, its highest over the corners.
VSSA_CEILING_MV = 350


# ---- random: seeded background, addresses, data and modes ----
RANDOM_SEED = 2027
RANDOM_ACCESSES = 44
# The pins must change no sooner than the largest hold that make setuphold
# found (206.3 ps, CE and WE at ss, -40 C, the core behind its header) plus
# 50 ps after the CLK pin.  The CLK pin's buffer lags an input's by 25 to 45
# ps over the corners, so the sources change 45 ps later; random_reads prints
# the offset met at the pins.
RANDOM_HOLD_NS = 0.207
RANDOM_PIN_AFTER_NS = RANDOM_HOLD_NS + 0.05
RANDOM_CHANGE_AFTER_NS = RANDOM_PIN_AFTER_NS + 0.045
INPUT_PINS = ["CE", "WE"] + ADDR_PINS + DATA_PINS + ["FAST"]


def random_plan(seed=RANDOM_SEED, count=RANDOM_ACCESSES, start=FIRST_ACCESS_EDGE):
    """(background bits[row][col], accesses): random writes and reads, each
    with a random FAST level (1 = the bench's mode); half of the writes are
    read back at the very next edge.  Every read carries the word it expects."""
    import random
    rng = random.Random(seed)
    bits = [[rng.getrandbits(1) for _ in range(16)] for _ in range(16)]
    memory = [sum(bits[a >> 2][4 * b + (a & 3)] << b for b in range(4)) for a in range(64)]
    acc, e = [], start
    while len(acc) < count:
        addr, fast = rng.randrange(64), rng.getrandbits(1)
        if rng.random() < 0.5:
            data = rng.randrange(16)
            memory[addr] = data
            acc.append(Access(e, "w", addr, data, fast=fast)); e += 1
            if rng.random() < 0.5:
                acc.append(Access(e, "r", addr, data, fast=rng.getrandbits(1), tag="random")); e += 1
        else:
            acc.append(Access(e, "r", addr, memory[addr], fast=fast, tag="random")); e += 1
    return bits, acc


# ---- the reduced circuit's decks (benches/gen_reduced.py) ---------------------
# Accesses to row 15: (edge, op, mux position = column of bit 0, data).
REDUCED_SPLIT = [(0, "r", 0, 0), (1, "r", 3, 1)]   # reads of a stored 0, then a stored 1
REDUCED_ORDER = [(0, "w", 0, 1), (1, "r", 3, 1)]   # a write, then a read
# These decks start from an operating point with CLK low, which needs no
# settling before the first edge.
REDUCED_FIRST_EDGE_NS = 1.0


def reduced_edge_ns(k):
    """Time of rising CLK edge k in the reduced circuit's decks."""
    return REDUCED_FIRST_EDGE_NS + k * PERIOD_NS
