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

RESULTS_TABLE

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

RUNTIME_TEXT
