# MIYO: a 64 x 4 SRAM macro with a sleep header, in IHP SG13G2

MIYO stores 64 words of 4 bits in a 16 x 16 array of 6T cells, for the retimer buffers of an
optical-link chip that idles most of its life. It is built from sg13_lv devices for 1.08 to 1.32 V
and -40 to 85 C. A PMOS header cuts the periphery off in sleep while NMOS clamps hold every
wordline low and the array keeps its data on VDD. In sleep a footer also lets the array's own
ground VSSA rise to a few hundred millivolts under a clamp, which cuts the cells' leakage while
they hold. A SystemVerilog wake-up sequencer turns the header on in two steps and raises READY. One pin selects fast or low-power mode. The write
driver's pull-downs are waffle transistors.

Every block is a hand-written SPICE subcircuit (spice/), and the whole macro runs on transistors
in ngspice with the sequencer as the kit's standard cells. One bit's column slice (precharge,
column mux, write driver and sense amplifier) is drawn by layout/slice.py, passes the kit's DRC
and LVS, and is simulated from its extracted netlist in every bench. A timed real-number model,
model/miyo_model.sv, takes its parameters from block simulations at each corner and agrees with
the transistors on read access within 4% at every corner. The sequencer has its own
self-checking testbench and reset test around the model, and goes through the kit's stock
OpenROAD flow. The datasheet, doc/datasheet.md, is the guide for using the macro.

## Block diagram

```
 A,D,WE,CE,FAST,EN --> [inlatch x14, on LCK] --> [predec x3] --> [rowdec: 16 x wldrv NAND3+INV, leg 2 on FAST] --> WL[15:0]
 CLK --> [ctrl: CK, CKW, LCK, CKD (replica wordline), WLEN, COLEN, PRE_N, WDEN, SAE = tap AND CKW]  |  [wlclamp x16]
                                                                                                    v
                                                  [array 16 x 16 bitcell]  BL/BLB[15:0]
                                                            |
 drawn slice per bit (x4): [precharge x4] [colmux4 TG] -> DL/DLB -> [writedrv, waffle, leg 2 on FAST] [senseamp latch]
                                                                                          |
                                                                                 [dout latch + iso on VDD] --> Q[b]
 SLEEP,RST_N,CLK --> [miyo_wake sequencer, VDD] --> HW_N, HM_N --> [header: weak + main PMOS legs] VDD -> VDDP
                                                --> CLAMP (= ISO) --> wlclamp, dout, ctrl, [footer: VSSA -> VSS, clamp];  EN --> inlatch/ctrl;  READY
```

| pin | direction | function |
|---|---|---|
| CLK | in | a rising edge starts an access; precharge while low |
| CE, WE | in | access enable and write enable, latched at CLK rise |
| A[5:0] | in | A[5:2] the row, A[1:0] the mux position; bit b sits on columns 4b..4b+3 |
| D[3:0], Q[3:0] | in, out | write data; read data, held until the next read, low while asleep |
| FAST | in | 1 fast mode, 0 low-power mode, latched like the other inputs |
| SLEEP, RST_N, READY | in, in, out | sleep request; asynchronous reset of the sequencer; an access is taken only if READY was 1 before its edge |
| VDD, VSS | supply | VDD feeds the array, the sequencer, the clamps, the output isolation and the header |

The clock buffer gives three clocks. CK, two gates after the pin, times precharge and CKD. CKW,
two inverters after CK, starts the wordline, the sense enable and the write enable, so precharge
is off before any wordline rises. LCK, the gate after the pin's first inverter, closes the input
latches and reopens them only when CKD falls, after the far-end wordline is down. While CLAMP is high (OFF and WEAK),
CKD and LCK are held low, so the input latches follow their pins, precharge is on and the output
latch is reset, whatever the phase of CLK.

## Results

Every figure below comes from the CI run on a clean clone of commit 7b378af (`bash .ci/run` with
an empty HOME, 2026-12-26, 8 cores of its own), which ran `signoff run` on both configurations and
ended SIGNOFF PASS for each. "Model" means the timed model (model/miyo_model.sv) with parameters
from the model bench's block simulations at the same corner. "Extracted slice" means that the run simulated the column slice as Magic
extracted it from build/slice.gds, with the rest of the macro from its schematic and its wire
estimates; "reduced circuit" means the split's circuit (spice/reduced.sp) around the same
extracted slice. The corners are tt (1.20 V, 25 C), ss (1.08 V, -40 C), ff (1.32 V, 85 C), sf (1.08
V, -40 C) and fs (1.08 V, 85 C); the access and split rows also run ss at 85 C. "Worst" is the worst
value over the row's corners, conditions and samples.

| row | limit | worst figure | where | status | from |
|---|---|---|---|---|---|
| access_fast | at most 4 ns | 2.129 ns (2.051 at -40 C) | ss, 85 C, fast mode | met | extracted slice |
| access_fast_stretch (stretch) | at most 2.5 ns | 2.129 ns | ss, 85 C, fast mode | met | extracted slice |
| access_lp | at most 8 ns | 2.729 ns (2.546 at -40 C) | ss, 85 C, low-power mode | met | extracted slice |
| function_typical | at least 32 reads | 32 reads | tt, fast mode | met | extracted slice |
| checker | at least 32 reads | 32 reads at all 10 points | every corner, both modes | met | extracted slice |
| split_lp | at least 100 mV | 288.7 mV (60 samples, 289 to 556 mV) | ss, -40 C, low-power mode | met | extracted slice, reduced circuit |
| slice_split_lp (miyo_slice) | at least 100 mV | 288.7 mV (60 samples, 289 to 556 mV) | ss, -40 C, low-power mode | met | extracted slice, reduced circuit |
| wake | at most 50 ns | 32.24 ns (31.05 to 32.24) | ss, low-power mode | met | extracted slice |
| sleep_current | at most 2 uA | 0.484 uA | ff | met | extracted slice |
| sleep_current_stretch (stretch) | at most 0.5 uA | 0.484 uA | ff | met | extracted slice |
| power | at most 400 uW | 204.8 uW | tt, fast mode | met | extracted slice |
| model_fast | within 10% | 1.48% (1.09 to 1.48%; 2.097 ns transistors, 2.066 ns model) | ss | met | model against the extracted slice |
| model_lp | within 10% | 2.66% (0.49 to 2.66%; 2.126 ns transistors, 2.182 ns model) | sf | met | model against the extracted slice |
| seq_bench, seq_bench_scenarios | 0 failures, at least 6 scenarios | 0 failures in 11 scenarios | Icarus, RTL and model | met | RTL and model |
| seq_reset | 0 unknown outputs | 0 in 79 samples | Icarus, RTL and model | met | RTL and model |
| seq_route | 0 violations | 0 after detailed routing | the stock OpenROAD flow, ihp-sg13g2 | met | placed and routed sequencer |
| seq_setup_slow, seq_hold_slow | no negative slack, 5% derate | 2.446 ns setup, 0.206 ns hold | slow Liberty, 1.08 V, 125 C | met | placed and routed sequencer |
| seq_setup_fast, seq_hold_fast | no negative slack, 5% derate | 2.710 ns setup, 0.114 ns hold | fast Liberty, 1.32 V, -40 C | met | placed and routed sequencer |

The project's own rows (signoff/miyo.toml), from the same run:

| row | limit | worst figure | where | status | from |
|---|---|---|---|---|---|
| neighbours | 0 cells | 0 of 256 at all 10 points | every corner, both modes | met | extracted slice |
| decoder | 0 cells | 0 of the 192 cells of the 48 unwritten words | tt, fast mode | met | extracted slice |
| q_hold | 0 bits | 0 at all 4 points | ss, -40 and 85 C, both modes | met | extracted slice |
| powerup_state | at most 10% of VDD | 0.081% | ss | met | extracted slice |
| order_precharge_off | at least 50 ps | 61.6 ps | ff, fast mode | met | extracted slice, reduced circuit |
| order_latch_open | at least 0 ps | 244.1 ps | ff, low-power mode | met | extracted slice, reduced circuit |
| order_write_end | at least 0 ps | 515.4 ps | ff, fast mode | met | extracted slice, reduced circuit |
| order_sense_end | at least 0 ps | 403.1 ps | ff, fast mode | met | extracted slice, reduced circuit |
| disturb | 0 errors, 30 samples | 0 in every sample | fs, fast mode | met | extracted slice, reduced circuit |
| read_margin | at least 0 mV at mean - 3 sigma | 972.2 mV (mean 981.3, sigma 3.0; worst sample 973.3) | fs, fast mode | met | extracted slice, reduced circuit |
| write | 0 errors, 30 samples | 0 in every sample | sf, low-power mode | met | extracted slice, reduced circuit |
| write_margin | at least 0 ps at mean - 3 sigma | 4716 ps (mean 4754, sigma 12; worst sample 4725) | sf, low-power mode | met | extracted slice, reduced circuit |
| split_fast | at least 60 mV, 30 samples | 127.9 mV (-40 C, 128 to 171 mV; 179 to 223 mV at 85 C) | ss | met | extracted slice, reduced circuit |
| split_fast_sf | at least 60 mV, 30 samples | 138.7 mV (139 to 187 mV) | sf | met | extracted slice, reduced circuit |
| vssa_sleep | 100 to 350 mV | 155 mV (tt) to 266 mV (ff) | every corner | met | vssa deck (the core alone) |
| vssa_cells | 0 cells | 0 of 256 at every corner | every corner | met | vssa deck |
| hold_margin | at least 0 mV at mean - 3 sigma | 265.7 mV (mean 292.6, sigma 9.0); 272 to 348 mV elsewhere | sf | met | the cell alone, VSSA at 350 mV |
| vssa_bounce | at most 30 mV | 23.0 mV (15.4 at fs) | ff, fast mode | met | extracted slice |

The five planted faults are caught, each a patch applied to a copy by `signoff run`:
footer_gate_on_clamp (the footer's switch gated by CLAMP instead of its complement) fails
vssa_sleep (VSSA within 0.005 mV of VSS at every corner, against the 100 mV floor);
ckd_from_wordline_clock (CKD's gate on the wordline clock) fails order_precharge_off (2.7 ps at ff
against 50); sense_taps_swapped (the sense-enable tap mux's inputs swapped) fails split_lp (71.0 mV
at ss, -40 C, against 100; 29 of its 60 runs below the limit, all at -40 C, 115 to 151 mV at 85 C),
and moves model_fast by 19.6 to 32.2% at every corner (CI run at commit 227a1f2, where it was aimed
at that row); ready_one_state_early (READY raised in WEAK) fails seq_bench (129 failures);
sense_pair_via (a forgotten via in the slice) fails the slice's LVS.

The read margin is the smallest separation of a half-selected cell's storage nodes during the
accesses, so it measures how far a cell is from flipping in this run, not a static noise margin.
The write margin is the time from the written cell's flip to the wordline's fall. The model bench
(benches/model.py) simulates the clock path, wordline, bitline and sense path in place on the core
circuit behind the header (its path decks, which start awake), the sense latch and output stage
alone, and the bitline's capacitance, writes the parameters, and runs the model in Icarus on the
path decks' own reads; the transistors' access that the model is held to comes from the same path
decks. doc/datasheet.md gives every corner's figures and parameters.

The checker starts awake (the sequencer's flip-flops in ON, VDDP up, the lines precharged, from
.ic lines), writes and reads its 64 accesses from edge 1, and then prints every cell's storage
nodes from the array at the last time point. The neighbours and decoder rows judge those 256 cells:
a write that strayed, for instance through a dead or stuck address bit, leaves a cell of another
word off its expected level. The wake bench alone judges the wake from reset and from sleep.

In sleep the array's ground VSSA rises behind the footer until its clamp holds it. At ss the
array draws about a tenth of a nanoampere there, so VSSA would take about a millisecond to settle,
far past any whole-macro run. The vssa deck therefore runs the core alone with its footer
(VDDP held at 100 mV, the stored checkerboard, a 100 ms transient with long steps) at every corner,
and the hold bench takes the cell alone with VSSA at 350 mV, the most that the vssa row allows, and
gives its hold static noise margin over 30 mismatch samples. In the CI run at commit 7b378af VSSA
settled at 155 mV (tt), 200 mV (ss), 266 mV (ff), 196 mV (sf) and 186 mV (fs), every cell holding,
and the hold margin at mean - 3 sigma was 348, 301, 332, 266 and 272 mV. The ff sleep bench, the only
whole-macro sleep run, finds VSSA at 262 mV against the vssa deck's 266 mV, whose array holds
another pattern and whose VDDP sits 44 mV higher. The wake bench starts from VSSA at 350 mV, as
after a long sleep.

## Sign-off, and the tools this project needs

`signoff` is the project's sign-off. It judges two configurations: signoff/miyo.toml (kind models,
every locked row of the macro and the project's own rows) and signoff/miyo_slice.toml (kind
analog, the drawn slice's DRC, LVS, extraction and its locked split row). Only a last line of
**SIGNOFF PASS** is signed off. A run whose every failure is listed in `signoff/pending` ends
SIGNOFF OPEN. The project also needs, on the machine: ngspice (45) with the kit's OSDI models,
KLayout with its Python module in `$PYTHON_EXE`, Magic and netgen (used by signoff), Yosys with
read_slang, Icarus Verilog (iverilog, vvp), OpenROAD with the stock OpenROAD flow under FLOW_HOME,
python3, make, and the IHP SG13G2 kit under PDK_ROOT. It installs pytest itself; `make plots` needs
matplotlib, which CI does not use.

## Commands

    make checker      # build, then the main job: the whole macro writes and reads the checker's pattern at tt, fast mode (about 11 minutes)
    make test         # build, pytest, the slice's own checks, both sign-off runs, the pending list (what .ci/run calls)
    make slice-check  # the project's KLayout LVS of the slice (waffle device rule) and its LU.b / wide-metal script
    make setuphold    # setup and hold of every input class, ss at both ends, ff, sf, fs (about 75 minutes on 6 cores)
    make random       # the seeded random sequence, every corner, both modes (about 90 minutes on 4 busy cores)
    make crossings    # each block's shortest bench at slow and cold, and at fast and hot at 1.08 V
    make inrush       # the header's turn-on at ff, 1.32 V, -40 C, in two steps and in one
    make sleep-parts  # the sleep current at ff split among array, sequencer, header, isolation, clamps
    make plots        # the datasheet's PNGs, from run folders made beforehand (doc/plots/CAPTIONS.md)

`make all` builds everything from source: the sequencer (rtl/miyo_wake.sv through Yosys with the
kit's typical Liberty to kit cells, build/miyo_wake.sp), the array netlist and its .ic background,
the bench decks, and build/slice.gds. While designing, run one bench at one corner:
`signoff sim signoff/miyo.toml BENCH --corner tt`. The sweeps' benches are in
benches/sweeps.toml, which includes signoff/miyo.toml and is never run by CI.

## Timing at the pins

The inputs are latched by LCK, which rises one gate after the CLK pin's first inverter and falls
only when CKD falls, after the far-end wordline is down. Each latch's input inverter has a long
channel so that the data arrives no earlier than LCK closes the gate. Setup and hold of each input
class, at the macro's pins against CLK at 50%, are in the table below. They come from `make
setuphold` (benches/setuphold.py through `signoff sim benches/sweeps.toml setuphold`), on the core
circuit behind its power header (both legs on, the periphery on VDDP from the header), with the
wake sequencer loading the CLK pin and the slice extracted, at the default reltol, one access a
trial. CLK is driven by a kit sg13g2_buf_2 and every input by a kit sg13g2_buf_1. A trial passes
when the intended access leaves every one of the 256 cells as expected (a write) or Q shows the
right word (a read), in both orders of the pair (for instance CE rising and CE falling). The
search halves its interval four times, so a setup figure is good to 62.5 ps and a hold figure to
37.5 ps, rounded up. A trial that stopped with 'timestep too small' (13 of them, all at a read's
sense, doc/failures.md item 20) is run once more at reltol 1e-4; each of the 11 reruns ran
through, and the other two stops ended the first ss, -40 C run, which predates the rerun.

| input class | ss, -40 C | ss, 85 C | ff | sf | fs |
|---|---|---|---|---|---|
| CE | 59 / 207 | 123 / 169 | 101 / 79 | 51 / 140 | 183 / 139 |
| WE | 59 / 207 | 123 / 169 | 101 / 79 | 51 / 140 | 118 / 139 |
| A[5:0] | 55 / 204 | 122 / 167 | 101 / 38 | 50 / 139 | 112 / 135 |
| D[3:0] | 55 / 203 | 122 / 167 | 101 / 38 | 50 / 138 | 112 / 135 |
| FAST | below -192 / below -206 | below -189 / below -204 | below -214 / below -187 | below -200 / below -199 | below -200 / below -200 |

These setup figures hold only in the cases that the datasheet's section "Setup and hold" names,
so drive the inputs from flip-flops on CLK's rising edge.

Each cell gives setup / hold in ps, both at the pins (extracted slice). The ss, -40 C column
comes from two runs on the same trial code: CE, WE, A and D from the whole run, FAST from a run of
that class alone, because the first run stopped on a FAST trial before the script reran stopped
trials. The largest hold is 207 ps (206.3), for CE and WE at ss, -40 C. FAST only picks the
sense-enable tap and the second driver legs, so a read comes out right in either mode: its search
passed at every offset it tried, and its figure is a bound, not a limit.

The holds are 60 to 70 ps longer than the search without the header and sequencer found (143 ps
at ss, -40 C). The sequencer's clock inputs slow the CLK pin's edge from 53 ps to 178 ps (10 to
90%, ss, -40 C), which closes the latches 56 ps later against the pin's 50% point, and the
header's droop adds about 11 ps. A faster CLK edge at the pin shortens the hold.

A kit sg13g2_dfrbp_1 clocked from the same CLK pin, its Q loaded like an input pin (a kit
buffer's input and 10 fF), has a shortest clock-to-Q (either edge) of 393 ps at ss, -40 C, 384 ps
at ss, 85 C, 165 ps at ff, 312 ps at sf and 299 ps at fs, from the same `make setuphold`. Every
hold is shorter than that at its condition, by 86 ps at least (CE and WE at ff), so kit flip-flops
on the macro's clock can drive its inputs without hold buffers. tests/test_setuphold.py checks
the search, the offset and the clock-to-Q measurement on tables with known answers.

## Runs outside CI

`make random` writes and reads a seeded random sequence through the whole macro (seed 2027, 44
accesses, 27 reads, every read checked on all four bits): a random .ic background for all 256
cells, random addresses, data and FAST levels, writes followed at once by a read of the same word,
and every input source changing 0.302 ns after the CLK source's rise, so that the pins change
about 50 ps after the largest hold (207 ps, CE and WE at ss, -40 C).

| corner | fast mode: wrong reads of 27 | low-power mode: wrong reads of 27 | soonest pin change after the CLK pin, fast / low-power |
|---|---|---|---|
| tt | 0 | 0 | 272 / 272 ps |
| ss | 0 | 0 | 259 / 256 ps |
| ff | 0 | 0 | 279 / 277 ps |
| sf | 0 | 0 | 264 / 264 ps |
| fs | 0 | 0 | 261 / 257 ps |

The last `make random` (its command with six runs at a time, on commit 5ee5537, extracted slice,
whole macro with its sequencer) read every word right at every corner in both modes. The first
run of the sweep read 23 and 24 of 27 words wrong at ss, because the bench then changed its inputs
only about 130 ps after the CLK pin, inside the measured hold; doc/failures.md (item 14) has the
cause and the fix.

`make crossings` runs each block's shortest bench (order and split on the reduced circuit, access
on the whole macro) at slow and cold (ss, 1.08 V, -40 C) and at fast and hot at low supply (ff
process, 1.08 V, 85 C), both modes, extracted slice. Every block worked at both crossings:

| bench (blocks it covers) | figure | ss, 1.08 V, -40 C | ff, 1.08 V, 85 C (and -40 C for access) |
|---|---|---|---|
| access (whole macro) | t_access_ns fast / low-power, q_hold_errors | 2.057 / 2.555, 0 | 1.398 / 1.916 (1.331 / 1.670 at -40 C), 0 |
| order (control, wordline driver, slice) | precharge off before the wordline, ps, fast / low-power | 180.6 / 194.6 | 102.1 / 119.3 |
| split (slice, cells), nominal devices | dv_mv fast / low-power | 152.7 / 354.6 | 256.5 / 707.9 |

Every other order margin stayed above 320 ps. MIYO holds no passive component of the kit, so the
crossing of passives against transistors does not apply.

`make inrush` turns the header on over the core at ff, 1.32 V, -40 C: 1.21 mA peak in the
sequencer's two steps against 5.64 mA with both legs at once (on the tree committed as 227a1f2,
with the extracted slice). `make sleep-parts` splits the 0.484 uA sleep current at ff: sequencer
0.179 uA, header 0.152, array 0.126 (off pull-downs 0.063, pass gates into the bitlines 0.036, off
pull-ups 0.029), output isolation 0.025, clamps and the footer's inverter 0.004, 0.1% unaccounted
(on the tree of commit 7b378af, with the extracted slice); doc/datasheet.md has the tables, and
doc/plots/CAPTIONS.md the runs behind each plot.

## The drawn column slice

layout/slice.py draws one bit's column periphery (precharge x4, colmux4, the write driver and the
sense amplifier) at the four-column pitch, 12.4 um wide and 27.34 um tall, with the kit's PCells
for the ordinary devices and layout/waffle_cell.py for the four waffle pull-downs. Every number
comes from layout/rules.py, grouped as width, space and overlap. The bitlines leave the top edge on
Metal2 (column i: BL at 3.1 i + 1.295 um, BLB at 3.1 i + 1.805 um), where the array's cells abut.
D, SO and SOB leave at the bottom on Metal2, and PRE_N, SAE, WDEN, FAST, Y0..3, YB0..3, VDDP and
VSS run across the full width, so four slices abut. The sense amplifier's NMOS pair is
common-centroid (ABBA), its PMOS pair and the precharge pairs are mirrored with dummies.

![the column slice](doc/slice.png)

| check | by | result |
|---|---|---|
| DRC | the kit's KLayout deck, in `signoff run signoff/miyo_slice.toml` | 0 errors |
| LVS | Magic and netgen, in the same run | match (each waffle: 12 pieces summing to 4.16 um) |
| LVS | the project's KLayout LVS, layout/lvs.py (waffle device rule) | match |
| LU.b and wide-metal spacing | the project's script, layout/rulecheck.py | 0 violations |
| extraction | Magic, capacitance only | 105.7 fF of wiring (signoff's slice.wiring_fF) |

signoff reports the slice's area as 349.13 um^2 (12.77 um x 27.34 um, the kit's NWell reaching
0.185 um past each side); at the 12.4 um pitch the four slices take 4 x 339 um^2. Every whole-macro
and reduced bench simulates the extracted slice (the `slice` cell of signoff/miyo.toml has its
layout key), and the wire estimates that the slice now carries left spice/core.sp and
spice/reduced.sp.

## Waffle write driver

The write driver's four pull-downs are 2 x 2 waffles at L = 0.13 um. The kit's maximal rule deck
forbids a non-rectangular gate over active (Gat.f), so each gate crossing sits over field oxide in
a 0.39 um square Activ hole (Act.e), and every gate piece over active is a rectangle. W, AS, AD, PS
and PD come from one function, layout/waffle.py, which the schematic, the generator and the
project's LVS all use:

    W = (vg-1)hg(dg+gc L) + (hg-1)vg(dg+gc L) + vg(2vw+gc L) + hg(2hw+gc L)

with gc = 0, dg = 0.37 um and hw = vw = 0.335 um, the lengths of the drawn gate pieces, so W =
4.16 um, the sum of the twelve pieces that Magic extracts. AD and PD count the holes. pytest checks
the function against hand-worked cases with and without holes, and that spice/writedrv.sp carries
its numbers.

Drain capacitance of one pull-down against folded sg13_lv_nmos of equal W, at tt with the drain at
0.6 V (`$PYTHON_EXE layout/drain_cap.py`, AC at 1 MHz on each extracted netlist):

| device | netlist | AD (um^2) | PD (um) | drain capacitance (fF) |
|---|---|---|---|---|
| waffle 2 x 2 | drawn (the function, and layout/lvs.py) | 1.037 | 8.76 | 3.40 |
| waffle 2 x 2 | Magic (`signoff extract`) | 1.555 | 13.14 | 4.38 |
| folded, ng = 2 | the kit's formula | 0.790 | 4.92 | 2.71 |
| folded, ng = 2 | Magic, with its wiring | 0.790 | 4.92 | 3.40 |
| folded, ng = 4 | the kit's formula | 0.790 | 5.68 | 2.52 |
| folded, ng = 4 | Magic, with its wiring | 0.790 | 5.68 | 3.62 |

Under the kit's rules the waffle does not keep its promise: the holes and the 45-degree Metal1
rules on the drain lines set the gate pitch, so its drain junction is 1.31 times the area and 1.54
times the perimeter of the four-finger folded device, and its drain capacitance is 3.40 fF against
2.52 fF. Magic overstates the waffle's drain junction by half (signoff/pending, waffle-junctions).

## Run times

The last run of `.ci/run` (a clean clone of commit 7f74a8d, with an empty HOME, the 8-core machine
otherwise idle) ended SIGNOFF PASS for both miyo_slice and miyo and exited 0 after 2,622 s (43.7
minutes). Its runs came to 318 core-minutes of simulation, against the budget of 200, and the
longest, a checker, took 19.5 minutes against the 15 allowed. It simulated the same decks as the CI
run at commit 7b378af, which had taken 30.5 minutes and 223 core-minutes with a longest run of 13.1
minutes on an 8-core machine. The machine's user CPU time over the whole run, 314 minutes, matches
the core-minutes, so each run needed more CPU on this machine rather than waiting for a core. The
CI run at commit 2cea9bd, before the retention sleep, had taken 29.5 minutes and 214 core-minutes,
the one at commit 5ee5537 35.3 minutes and 254, and the one at commit af4f929 61.6 minutes and
about 423. The table gives each bench's runs from the last CI run, timed from each run folder's
command line to its last file under CI's own load (`python3 scripts/ci_times.py
build/signoff/miyo_slice build/signoff/miyo` after `make test`). The model bench runs two ngspice
jobs at once, so its core-minutes are the CPU time that it reports.

| bench | circuit | runs in CI | slowest run | core-minutes |
|---|---|---|---|---|
| checker | whole macro, awake, 64 accesses | 10 | 19.5 min | 176.4 |
| split | reduced circuit, two reads | 150 in miyo, 60 in miyo_slice, 60 for the planted fault | 0.5 min | 62.0 |
| disturb | reduced circuit, 12 accesses | 30 (at fs) | 0.8 min | 20.9 |
| wake | whole macro, from reset and after 2 us asleep | 5 | 3.5 min | 15.3 |
| model | path decks on the core, four block decks, the model in Icarus | 5 | 2.5 min | 12.0 |
| access | whole macro, awake, two measured reads | 4 (at ss) | 2.4 min | 9.3 |
| write | reduced circuit, 4 accesses | 30 (at sf) | 0.3 min | 7.2 |
| power | whole macro, awake, nine write and read pairs | 1 | 4.8 min | 4.8 |
| order | reduced circuit, a write and a read | 10, and 10 for the planted fault | 0.3 min | 4.9 |
| vssa | the core alone, asleep, 100 ms | 5, and 5 for the planted fault | 0.2 min | 1.6 |
| sleep | whole macro, asleep | 1 (at ff) | 1.4 min | 1.4 |
| seq_flow | the stock OpenROAD flow | 1 | 1.0 min | 1.0 |
| hold | the cell alone, two DC sweeps | 150 (30 samples at every corner) | under 0.1 min | 1.0 |
| seq_bench, seq_reset | Icarus | 1 each, and 1 for the planted fault | under 1 s | 0 |
| whole | | 541 | 19.5 min | 317.9 |

The budget is not met, and ci-time stays in signoff/pending. The ten checker runs alone take 176
core-minutes in the last CI run (122 at commit 7b378af): a whole-macro access cycle costs about 105
time points at the default tolerances (about 90 for a write, 125 for a read, whose two sense
ripples hold the steps near 30 ps from the read's CKW until every bit has resolved), a point about
4.4 Newton iterations, and an iteration about 14 ms at the speed of the run at commit 7b378af,
almost all of it in the PSP devices' evaluation (about 3,070 devices, 1,536 of them in the array).
Every looser setting tried on the checker stopped some corner with 'timestep too small', and trtol
15, which cut the points by a third, cut the iterations by only a seventh (doc/failures.md, item
22). The retention sleep's circuit needed the checker's second ripple to run through at every
corner (item 28), which costs about 7% of its points. A 2-core machine would need about as many
core-minutes, so CI there would take about 115 minutes of its 120-minute stop at the speed of the
run at commit 7b378af, and about 160 minutes, past the stop, at the speed of the last run.

The cut from commit 5ee5537 to 2cea9bd: the whole-macro decks' longest step went from 0.5 to 2 ns
and the reduced decks' from 0.2 to 1 ns (the quiet parts of each cycle had been held to those
steps), the model's path decks' from 0.2 to 1 ns, and each Q pin is loaded by the kit flip-flop's
D-pin capacitance instead of the flip-flop itself (136 devices fewer in every whole-macro deck).
Each figure before (CI run at commit 5ee5537) and after (runs of one bench at a time on commit
2cea9bd, the same figures as its CI run):

| deck | figure before | figure after |
|---|---|---|
| access, ss, -40 C, fast / low-power | 2.0514 / 2.5462 ns | 2.0543 / 2.5489 ns |
| access, ss, 85 C, fast / low-power | 2.1310 / 2.7256 ns | 2.1326 / 2.7272 ns |
| split, ss, -40 C, low-power / fast, nominal | 352.51 / 152.64 mV | 352.50 / 152.64 mV |
| split, ss, 85 C, low-power / fast, nominal | 539.19 / 205.65 mV | 539.19 / 205.64 mV |
| wake, tt | 31.403 ns | 31.403 ns |
| power, tt, fast | 206.77 uW | 206.69 uW |
| order, worst of 10 points (four margins) | 61.6 / 244.2 / 515.7 / 402.9 ps | 61.6 / 244.2 / 515.4 / 403.1 ps |
| disturb, fs, read margin, samples 1 to 5 | 941.08 to 951.41 mV | within 0.03 mV of before, each sample |
| write, sf, time margin, samples 1 to 5 | 4730.22 to 4770.44 ps | within 0.8 ps of before, each sample |
| model, tt, transistors' access fast / low-power | 1.3625 / 1.7948 ns | 1.3672 / 1.7986 ns |
| checker, tt, fast | 32 reads, 0 cell errors, 7,165 points | 32 reads, 0 cell errors, 6,794 points |

The access moved by at most 0.15% and the model's transistors' access by 0.35%, both from the
lighter Q load and well within the 1% that the access allows; the split, wake, power, order,
disturb and write figures moved within their noise.

The earlier cut, from commit af4f929 to 5ee5537 (solver settings and deck changes, each figure
before and after from runs on the same tree, the before runs on the decks of commit af4f929):

| deck | before | after | figure before | figure after |
|---|---|---|---|---|
| checker, tt, fast | 86 cycles from reset, 17.6 min alone | awake, 64 accesses, inputs with CLK's fall, 12.2 min beside five other runs | 32 reads, 0 neighbour errors | 32 reads, 0 cell errors |
| access, ss, -40 C, fast / low-power | reltol 1e-4 | default reltol, 15 ps steps over the measured reads | 2.0517 / 2.5477 ns | 2.0514 / 2.5462 ns |
| access, ss, 85 C, fast / low-power | reltol 1e-4 | as above | 2.1292 / 2.7239 ns | 2.1310 / 2.7256 ns |
| split, ss, -40 C, low-power / fast, nominal | reltol 1e-4 | default reltol, 15 ps steps while the split builds | 353.73 / 152.95 mV | 352.51 / 152.64 mV |
| split, ss, 85 C, low-power / fast, nominal | reltol 1e-4 | as above | 541.92 / 205.17 mV | 539.19 / 205.65 mV |
| wake, tt / ss | from reset, six cycles to the first wake | reset released before edge 0 | 31.401 / 32.248 ns | 31.403 / 32.248 ns |
| power, tt, fast | 16 pairs from reset | awake, 8 pairs averaged | 206.70 uW | 206.77 uW |

The access moved by at most 0.1% and the wake by 2 ps. The low-power split moved by up to 2.7 mV
nominal (up to 3.3 mV in five mismatch samples at each condition), more than the 2 mV that the
split's run-to-run noise allows: against runs at reltol 1e-5 with steps of at most 20 ps, the old
figures at reltol 1e-4 sat 1.3 to 2.9 mV high and the new ones lie within 0.7 mV, so the move is the
old setting's error. The fast-mode split moved by at most 0.5 mV.

`make checker` on a fresh clone of commit 2cea9bd with an empty HOME took 10 minutes 57 s of wall
time on one core (657 s of CPU and 295 MB, the build and one checker run at tt, fast mode), with
three or four other simulations on the machine's other cores, against the 10 minutes it should
take; this is not met either, for the reason above (13 minutes 38 s at commit 5ee5537). It was
not timed again after the retention sleep, whose checker deck runs about 7% more time points.

## Layout of the repository

| path | what |
|---|---|
| spice/ | one block a file, hand-written: bitcell, inlatch, predec, wldrv, wlclamp, precharge, colmux4, writedrv, senseamp, dout, dly, ctrl, header, footer; levels rowdec, slice, core, miyo, reduced (the split's and stability benches' circuit), miyo_top (the decks' include) |
| spice/array.sp, spice/array_ic.sp | typed out by scripts/gen_array.py: 256 bitcells with wire-load estimates, and the all-zero .ic background |
| rtl/miyo_wake.sv | the wake-up sequencer; scripts/synth_wake.tcl and scripts/netlist_spice.py make its kit-cell SPICE |
| scripts/ci_times.py | each bench's runs and core-minutes from the sign-off run folders |
| model/ | miyo_model.sv (the timed model), tb_access.sv (the model bench's testbench), tb_seq.sv (the sequencer's self-checking testbench), tb_reset.sv (the reset test) |
| flow/ | seq_flow.py and miyo_wake/ (config.mk, constraint.sdc): the sequencer through the stock OpenROAD flow |
| layout/ | rules.py (the rule table: width, space, overlap), waffle.py (the waffle function), waffle_cell.py (the waffle generator), slice.py (the slice), lvs.py (the project's LVS), rulecheck.py (LU.b and wide metal), drain_cap.py (waffle against folded), slice_png.py |
| benches/ | the decks (typed out by gen_benches.py and gen_reduced.py from stim.py), measure.py (each deck's figures), model.py (the model bench), core_deck.py (the core circuit's deck for the model bench and the setup and hold search), seq_logic.py (the sequencer's Icarus benches), setuphold.py and sweeps.toml (the sweeps outside CI) |
| signoff/ | miyo.toml and miyo_slice.toml (cells, benches, own rows, faults), the two locked limits files (unchanged copies), pending |
| tests/ | pytest; tests/cases/ the project's own inputs (a lone waffle, its configurations), tests/faults/ the planted faults |
| doc/ | datasheet.md (the user's guide and figures), design_review.rst (the review table), failures.md (each design failure, cause and fix), the PNGs and plots/ (the scripts that draw them) |
