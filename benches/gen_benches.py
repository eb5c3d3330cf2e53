#!/usr/bin/env python3
"""Type out MIYO's whole-macro bench decks from benches/stim.py.

Run from the project root: python3 benches/gen_benches.py
Writes benches/checker.sp, decoder.sp, access.sp, power.sp, wake.sp and
sleep.sp.  Each deck writes a waveform table that benches/measure.py reads.
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))
import stim  # noqa: E402
import gen_array  # noqa: E402

Q_SAVE = ["v(vdd)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "v(clk)", "v(ready)"]


def schedule_bench(title, sched, name, save=Q_SAVE, **kw):
    last = sched[-1].edge + 1
    b = stim.Bench(title, tstop_ns=stim.edge_ns(last) + 1.0, **kw)
    b.run_clock(0, last)
    b.apply(sched)
    b.apply([stim.Access(last, "n")])
    return b.deck([], [], [f"{name}.dat"] + save)


def checker():
    return schedule_bench("MIYO checker: checkerboard and inverse on 16 words, then one other word of each row",
                          stim.checker_schedule(), "checker")


def decoder():
    return schedule_bench("MIYO decoder: 16 words written, then all three other words of every row read",
                          stim.decoder_schedule(), "decoder")


def access():
    return schedule_bench("MIYO access: far-end word read 0 to 1 and 1 to 0, then FAST toggled while idle",
                          stim.access_schedule(), "access")


def power():
    return schedule_bench("MIYO power: write word k, read it, 16 words, 100 MHz",
                          stim.power_schedule(), "power", save=Q_SAVE + ["i(vdd)"])


def wake():
    releases, acc, sleep_edge, stop_edge, restart_edge = stim.wake_plan()
    last = acc[-1].edge + 1
    b = stim.Bench("MIYO wake: first correct read after sleep release, from power-up and after 2 us asleep",
                   tstop_ns=stim.edge_ns(last) + 1.0)
    b.run_clock(0, stop_edge)
    b.run_clock(restart_edge, last)
    b.set_pin("SLEEP", 0.0, 1)
    b.pins["SLEEP"] = stim.Pwl(1)
    b.set_pin("SLEEP", releases[0][0], 0)
    b.set_pin("SLEEP", stim.edge_ns(sleep_edge) - stim.SETUP_NS, 1)
    b.set_pin("SLEEP", releases[1][0], 0)
    b.apply(acc)
    b.apply([stim.Access(last, "n")])
    bits = [[stim.pattern_bit(r, c) for c in range(16)] for r in range(16)]
    ic = ["* the state after a long sleep: the array holds its pattern, VDDP and the",
          "* bitlines and data lines have discharged"]
    ic += gen_array.ic_lines(bits)
    nodes = [f"xdut.xcore.bl{c}" for c in range(16)] + [f"xdut.xcore.blb{c}" for c in range(16)]
    nodes += [f"xdut.xcore.{n}{b}" for b in range(4) for n in ("dl", "dlb")]
    ic.append(".ic " + " ".join(f"v({n})=0" for n in nodes))
    save = Q_SAVE + ["v(sleep)", "v(xdut.vddp)", "v(xdut.hm_n)", "i(vdd)"] + stim.POWERUP_NODES
    return b.deck(ic, [], ["wake.dat"] + save, tmax_ns=1.0, includes=())


def sleep():
    b = stim.Bench("MIYO sleep: idle current with the periphery off and CLK stopped",
                   tstop_ns=stim.edge_ns(stim.SLEEP_EDGE + 1) + 5 * stim.SLEEP_TAU_NS + stim.SLEEP_WINDOW_NS
                   + stim.SLEEP_MARGIN_NS,
                   fast_param=False)
    b.run_clock(0, stim.SLEEP_STOP_EDGE)
    b.apply([stim.Access(stim.FIRST_ACCESS_EDGE, "w", stim.checker_words()[0], 0b0101),
             stim.Access(stim.SLEEP_EDGE, "n")])
    b.set_pin("SLEEP", stim.edge_ns(stim.SLEEP_EDGE) - stim.SETUP_NS, 1)
    save = ["v(vdd)", "v(xdut.vddp)", "v(xdut.hm_n)", "i(vdd)"]
    return b.deck([], [], ["sleep.dat"] + save, tmax_ns=2.0)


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


DECKS = {"checker": checker, "decoder": decoder, "access": access, "power": power,
         "wake": wake, "sleep": sleep, "random": random_deck}


def main():
    for name, fn in DECKS.items():
        (HERE / f"{name}.sp").write_text(fn())


if __name__ == "__main__":
    main()
