# MIYO: a 64 x 4 SRAM macro with a sleep header, in IHP SG13G2

MIYO stores 64 words of 4 bits in a 16 x 16 array of 6T cells, for the retimer buffers of an
optical-link chip that idles most of its life. It is built from sg13_lv devices for 1.08 to 1.32 V
and -40 to 85 C. A PMOS header cuts the periphery off in sleep while NMOS clamps hold every
wordline low and the array keeps its data on VDD; a SystemVerilog wake-up sequencer turns the
header on in two steps and raises READY. One pin selects fast or low-power mode. The write
driver's pull-downs are waffle transistors, so a wide driver hangs a small drain junction on the
data line it drives.

This is a first cut: every block is a hand-written SPICE subcircuit (spice/), the whole macro runs
on transistors in ngspice with the sequencer as the kit's standard cells, and no block is drawn yet.

## Block diagram

```
 A,D,WE,CE,FAST,EN --> [inlatch x14] --> [predec x3] --> [rowdec: 16 x wldrv NAND3+INV, leg 2 on FAST] --> WL[15:0]
 CLK --> [ctrl: clock buffer, CKD (replica wordline), WLEN, COLEN, PRE_N, WDEN, SAE = tap AND CK]  |  [wlclamp x16]
                                                                                                   v
                                                  [array 16 x 16 bitcell]  BL/BLB[15:0]
                                                            |
 one slice per bit (x4): [precharge x4] [colmux4 TG] -> DL/DLB -> [writedrv, waffle, leg 2 on FAST] [senseamp latch]
                                                                                          |
                                                                                 [dout latch + iso on VDD] --> Q[b]
 SLEEP,RST_N,CLK --> [miyo_wake sequencer, VDD] --> HW_N, HM_N --> [header: weak + main PMOS legs] VDD -> VDDP
                                                --> CLAMP (= ISO) --> wlclamp, dout;  EN --> inlatch/ctrl;  READY
```

Pins: CLK CE WE A[5:0] D[3:0] Q[3:0] FAST SLEEP RST_N READY VDD VSS (spice/miyo.sp). A[5:2] is
the row, A[1:0] the mux position; bit b sits on columns 4b..4b+3.

## Results

Every figure below is from the schematic (no block is drawn yet, so none is from an extracted
layout), made by one whole sign-off run, `signoff run signoff/miyo.toml` at commit b48a906
(2026-12-25, 8 cores, 61 minutes), which ended SIGNOFF FAIL only because signoff/pending was not
yet written; the rows it failed are exactly those listed there. "Worst" is the worst value over
the row's corners and conditions; the corners are tt (1.20 V, 25 C), ss (1.08 V, -40 C), ff
(1.32 V, 85 C), sf (1.08 V, -40 C) and fs (1.08 V, 85 C), and the access and split rows also run
ss at 85 C.

| row | limit | worst figure | where | status | from |
|---|---|---|---|---|---|
| access_fast | at most 4 ns | 1.936 ns (1.837 at -40 C) | ss, 85 C, fast mode | met | schematic |
| access_fast_stretch (stretch) | at most 2.5 ns | 1.936 ns | ss, 85 C, fast mode | met | schematic |
| access_lp | at most 8 ns | 2.609 ns (2.339 at -40 C) | ss, 85 C, low-power mode | met | schematic |
| function_typical | at least 32 reads | 32 reads | tt, fast mode | met | schematic |
| checker | at least 32 reads | 32 reads at all 10 points | every corner, both modes | met | schematic |
| split_lp | at least 100 mV | 501.0 mV (60 samples, 501 to 854 mV) | ss, -40 C, low-power mode | met | schematic (reduced circuit) |
| wake | at most 50 ns | 31.98 ns (30.97 to 31.98) | ss, low-power mode | met | schematic |
| sleep_current | at most 2 uA | 0.817 uA | ff | met | schematic |
| sleep_current_stretch (stretch) | at most 0.5 uA | 0.817 uA | ff | missed (a stretch row gates nothing) | schematic |
| power | at most 400 uW | 179.1 uW | tt, fast mode | met | schematic |
| model_fast, model_lp | within 10% | none: the model is not built | | pending | |
| seq_bench, seq_bench_scenarios, seq_reset | 0 failures, 6 scenarios, 0 unknown outputs | none: the sequencer's bench and reset test are not built | | pending | |
| seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast | 0 violations, no negative slack | none: the sequencer's flow is not built | | pending | |

The project's own rows (signoff/miyo.toml), from the same run:

| row | limit | worst figure | where | status | from |
|---|---|---|---|---|---|
| neighbours | 0 errors | 0 at all 10 points | every corner, both modes | met | schematic |
| decoder | 0 errors | 0 (48 reads of the unwritten words) | tt, fast mode | met | schematic |
| q_hold | 0 bits | 0 at all 4 points | ss, -40 and 85 C, both modes | met | schematic |
| order_precharge_off | at least 0 ps | 13.4 ps | ff, fast mode | met | schematic (reduced circuit) |
| order_ckd | at least 0 ps | 208.2 ps | ff, low-power mode | met | schematic (reduced circuit) |
| order_write_end | at least 0 ps | 487.2 ps | ff, low-power mode | met | schematic (reduced circuit) |
| order_sense_end | at least 0 ps | 356.7 ps | ff, low-power mode | met | schematic (reduced circuit) |

Rows still to come (the fast-mode split, stability) and every part not built yet are in
`signoff/pending`, which CI prints.

## Sign-off, and the tools this project needs

`signoff` is the project's sign-off; only a last line of **SIGNOFF PASS** from `signoff run
signoff/miyo.toml` is signed off. Until then a run ends SIGNOFF OPEN, and every open item is in
`signoff/pending` with its reason. The project also needs, on the machine: ngspice (45) with the
kit's OSDI models, Yosys with read_slang, python3, make, and the IHP SG13G2 kit under PDK_ROOT.
It installs pytest itself.

## Two commands

    make checker   # build, then the main job: the whole macro writes and reads the checker's pattern at tt, fast mode
    make test      # build, pytest, the whole sign-off run, then the pending list (what .ci/run calls)

`make all` builds everything from source: the sequencer (rtl/miyo_wake.sv through Yosys with the
kit's typical Liberty to kit cells, written as build/miyo_wake.sp), the array netlist and its .ic
background, and the bench decks. While designing, run one bench at one corner:
`signoff sim signoff/miyo.toml BENCH --corner tt`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | one block a file, hand-written: bitcell, inlatch, predec, wldrv, wlclamp, precharge, colmux4, writedrv, senseamp, dout, dly, ctrl, header; levels rowdec, slice, miyo, reduced (the split's circuit), miyo_top (the decks' include) |
| spice/array.sp, spice/array_ic.sp | typed out by scripts/gen_array.py: 256 bitcells with wire-load estimates, and the all-zero .ic background |
| rtl/miyo_wake.sv | the wake-up sequencer; scripts/synth_wake.tcl and scripts/netlist_spice.py make its kit-cell SPICE |
| layout/rules.py, layout/waffle.py | the rule table (width, space, overlap) and the waffle geometry function |
| benches/ | the decks (typed out by benches/gen_benches.py and benches/gen_reduced.py from benches/stim.py) and benches/measure.py, which turns each deck's waveform table into its figures |
| signoff/ | miyo.toml (cells, benches, own rows), miyo.limits.toml (the locked limits, an unchanged copy), pending |
| tests/ | pytest: the waffle function and the writer's numbers, the measurements, the schedules |
| docs/ | review.md (the review table), failures.md (each design failure, cause and fix) |

## Waffle write driver

The write driver's four pull-downs (leg 1 and leg 2 on DL and DLB, spice/writedrv.sp) are 2 x 2
waffles at L = 0.13 um. Their W, AS, AD, PS and PD come from one function, layout/waffle.py, of the
gate counts and the rule table layout/rules.py (grouped as width, space and overlap; the function
holds no numbers of its own):

    W = (vg-1)hg(dg+gc L) + (hg-1)vg(dg+gc L) + vg(2vw+gc L) + hg(2hw+gc L)

with dg = Cnt.a + 2 Cnt.f = 0.38 um, hw = vw = 0.34 um and gc = 0.5 (a choice, to be set against
extraction once the slice is drawn). The drain is the checkerboard's colour with the smaller
junction (the four edge-centre openings), on the data line; PD and PS include the gate edge, as
the kit's own folded formulas do. pytest checks the function against a hand-worked case and
checks that spice/writedrv.sp carries the function's numbers.

Drain junction of one pull-down against a folded sg13_lv_nmos of equal W (4.76 um), from
`python3 layout/waffle.py --compare 2 2 --ng N` (the folded figures by the kit's own formula for
`as = 0`):

| device | AD (um^2) | PD (um) | PD on field oxide (um) |
|---|---|---|---|
| waffle 2 x 2 | 0.517 | 6.28 | 1.52 |
| folded, ng = 1 | 1.618 | 10.20 | 5.44 |
| folded, ng = 2 | 0.904 | 5.52 | 0.76 |
| folded, ng = 4 | 0.904 | 6.28 | 1.52 |

The waffle's drain area is 0.57 of the best folded device's; its field-oxide edge is no smaller.
The drain capacitance against a folded device comes with the drawn slice, in the datasheet.

## Run times

Each bench's time at tt, one ngspice thread a run (schematic, gear, reltol 1e-4, KLU):

| bench | circuit | time of one run at tt | runs in a whole sign-off run |
|---|---|---|---|
| checker | whole macro, 87 cycles | 26 min (1555 s, fast mode; ss: 27-28 min) | 10 |
| decoder | whole macro | 22 min (1337 s) | 1 |
| access | whole macro | 5 min (about 300 s; tt by `signoff sim`, four runs side by side) | 4 (at ss) |
| power | whole macro | 12 min (739 s) | 1 |
| wake | whole macro, 2 us asleep | 6.5 min (393 s) | 5 |
| sleep | whole macro, asleep | 4.3 min (259 s by `signoff sim`; 220 s at ff) | 1 (at ff) |
| split | reduced circuit (754 devices) | 16 s (`signoff sim`, nominal) | 60 (at ss) |
| order | reduced circuit | 10-13 s | 10 |

The tt times come from the whole sign-off run at commit b48a906, except where `signoff sim` is
named (the access, sleep and split rows do not run at tt in sign-off; access and sleep ran by
`signoff sim` at commit b168bda, the same circuit, and split at b48a906). That whole run took 61
minutes on 8 cores, against the plan's aim of 30: the ten checker runs alone take about 27 minutes
each. This is listed in signoff/pending (ci-time).
