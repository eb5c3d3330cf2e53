# MIYO 64 x 4 SRAM macro, IHP SG13G2

MIYO stores 64 words of 4 bits. It is built from sg13_lv devices for a supply of 1.08 to 1.32 V
and a junction temperature of -40 to 85 C, and it is meant for buffers that sit idle most of the
time: in sleep a PMOS header cuts off the periphery, the array keeps its data on VDD, and clamps
hold every wordline low. A wake-up sequencer on VDD turns the header on in two steps and raises
READY. One pin selects fast mode or low-power mode for each access.

Figures in this datasheet come from three kinds of run, and each table says which:

- **extracted slice**: ngspice on the transistors, with the column slice (precharge, column mux,
  write driver, sense amplifier) as Magic extracted it from the drawn layout and every other block
  from its schematic with estimated wire loads. This is what `signoff` simulates.
- **schematic**: the same, for a block that has no layout.
- **model**: model/miyo_model.sv, the timed real-number model, with parameters from block
  simulations at the same corner.

The corners are tt (1.20 V, 25 C), ss (1.08 V, -40 C), ff (1.32 V, 85 C), sf (1.08 V, -40 C) and
fs (1.08 V, 85 C), with ss also run at 85 C where a row asks for both temperature ends.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | a rising edge starts an access; the periphery precharges while CLK is low |
| CE | in | access enable, taken at the rising edge |
| WE | in | 1 write, 0 read, taken at the rising edge |
| A[5:0] | in | word address; A[5:2] selects the row, A[1:0] the column of each bit |
| D[3:0] | in | write data |
| Q[3:0] | out | read data; holds the last word read, and is 0 while the macro sleeps or wakes |
| FAST | in | 1 fast mode, 0 low-power mode, taken at the rising edge with the other inputs |
| SLEEP | in | 1 requests sleep, 0 requests wake-up |
| RST_N | in | asynchronous reset of the sequencer, active low; the macro resets to sleep |
| READY | out | 1 while accesses are accepted |
| VDD, VSS | supply | one supply; the periphery's own supply VDDP is internal, behind the header |

Drive the inputs from flip-flops on CLK's rising edge. The setup figures below hold only in the
cases that their section names. Q drives 11.55 fF in every figure here: a kit flip-flop's D pin
(1.55 fF in its typical Liberty) and 10 fF of wire.

## Operation

An access is taken at a rising edge of CLK when CE is 1 and READY was 1 before that edge. A write
stores D at A. A read puts the word at A on Q within the access time; Q then holds it until the
next read, through writes and idle cycles. An access is refused when READY is 0: a refused write
leaves the array as it was and a refused read leaves Q as it was.

```
             edge k         edge k+1       edge k+2
CLK      ____/‾‾‾‾‾‾\______/‾‾‾‾‾‾\______/‾‾‾‾‾‾\______
CE, WE   ==X= CE=1 WE=1 =X= CE=1 WE=0 =X= CE=0 ========
A        ==X===== A0 ====X===== A0 =====X===============
D        ==X===== D0 ====X==============================
Q        ==========================X=== D0 =============
                                   |<- access time, from the edge k+1
```

Sleep and wake follow the sequencer's four states. SLEEP is sampled at rising edges of CLK.

```
CLK      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
SLEEP    ‾‾‾‾\____________________ ... ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
state      OFF  | WEAK | ON ...               | DRAIN | OFF
weak leg   off  |  on  | on ...               |  on   | off
main leg   off  |  off | on ...               |  on   | off
CLAMP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________ ... ______________/‾‾‾‾‾‾‾‾‾
READY    ______________/‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾\_____________________
              edge w   w+1    w+2 first access accepted
```

- From OFF, the first edge with SLEEP = 0 (edge w) turns on the weak header leg, which charges the
  periphery with a limited current. The edge after it (w + 1) turns on the main leg, releases the
  clamps and raises READY. The first access is accepted at edge w + 2.
- In ON, the edge that sees SLEEP = 1 (edge s) enters DRAIN: the access taken at edge s completes
  and shows on Q, READY falls, and the header turns off at edge s + 1. CLK may stop once OFF is
  reached.
- SLEEP = 1 seen in WEAK returns to OFF at that edge.
- RST_N low returns the sequencer to OFF at once, from any state. Its release is synchronised and
  takes effect two rising edges later.

Hold RST_N low while VDD ramps up, and release it with SLEEP at the level you want.

## Modes

FAST selects, for each access, how the read is timed. In fast mode the wordline driver uses both
legs and the sense amplifier fires one delay stage after the internal clock. In low-power mode
one driver leg lifts the wordline and the sense amplifier fires three stages after the clock, so
the bitlines develop a larger split. Writes work the same in both modes, with the write driver's
second leg on in fast mode. You can change FAST from one access to the next.

## Access time

CLK at 50% to the last Q bit within 10% of its final rail, the slower of a read that raises every
bit and a read that lowers every bit, on the far-end word (row 15, the column farthest from the
wordline driver).

The specification's rows, from the access bench (the whole macro with its sequencer, extracted
slice, CI run at commit 7b378af):

| mode | limit | ss, 1.08 V, -40 C | ss, 1.08 V, 85 C |
|---|---|---|---|
| fast | at most 4 ns | 2.051 ns | 2.129 ns |
| low-power | at most 8 ns | 2.546 ns | 2.729 ns |

Every corner, from the model bench (benches/model.py through `signoff sim signoff/miyo.toml model
--corner C`, in the CI run at commit 7b378af): the transistors' figure is the read of the far-end word
on the core circuit behind its header (the model bench's path decks, extracted slice), and the
model's comes from the same reads in Icarus with parameters from block simulations at that corner
(extracted slice). The split is the transistors' split at the sense amplifier's input as SAE
fires, on the same decks. At ss, -40 C the core's read is 46 ps (fast) and 71 ps (low-power)
slower than the whole macro's in the access bench above, whose array holds another background.

| corner | fast: transistors | fast: model | error | low-power: transistors | low-power: model | error | split at SAE, fast / low-power |
|---|---|---|---|---|---|---|---|
| tt (1.20 V, 25 C) | 1.364 ns | 1.344 ns | 1.5% | 1.796 ns | 1.819 ns | 1.3% | 248 / 698 mV |
| ss (1.08 V, -40 C) | 2.097 ns | 2.066 ns | 1.5% | 2.617 ns | 2.653 ns | 1.4% | 143 / 330 mV |
| ff (1.32 V, 85 C) | 1.018 ns | 1.007 ns | 1.1% | 1.481 ns | 1.489 ns | 0.5% | 372 / 1009 mV |
| sf (1.08 V, -40 C) | 1.676 ns | 1.655 ns | 1.3% | 2.126 ns | 2.182 ns | 2.7% | 162 / 370 mV |
| fs (1.08 V, 85 C) | 1.770 ns | 1.746 ns | 1.3% | 2.339 ns | 2.362 ns | 1.0% | 234 / 670 mV |

At every corner low-power mode is 0.4 to 0.6 ns slower than fast mode and leaves two to three
times the split, which is its margin against the sense amplifier's offset.

The stretch goal of 2.5 ns for fast mode is met, with 0.37 ns to spare at the worst corner (ss,
85 C). Low-power mode, at 2.729 ns there, would miss that goal by 0.23 ns.

The read of a 1 at ss, 1.08 V, -40 C, in both modes (the model bench's path deck on the core
circuit behind the header, extracted slice):

![read at ss](read_ss.png)

Access time at the tt process against supply and temperature, from the access bench on the whole
macro (`signoff sim signoff/miyo.toml access --corner tt --at vdd=... --at temp=...`, extracted
slice; the runs are listed in doc/plots/CAPTIONS.md). Access grows by 0.6 ns (fast) to 0.7 ns
(low-power) from 1.32 V to 1.08 V, and by 0.1 ns (fast) to 0.3 ns (low-power) from -40 C to 85 C.

![access against supply and temperature](access_vt.png)

## Setup and hold

At the pins against CLK at 50%, from `make setuphold` (benches/setuphold.py, the core circuit
behind its power header with both legs on, the wake sequencer loading the CLK pin, extracted
slice). CLK is driven by a kit sg13g2_buf_2 and every input by a kit sg13g2_buf_1. Each cell gives
setup / hold in ps. A setup figure is good to 62.5 ps and a hold figure to 37.5 ps, rounded up.

| input | ss, -40 C | ss, 85 C | ff | sf | fs |
|---|---|---|---|---|---|
| CE | 59 / 207 | 123 / 169 | 101 / 79 | 51 / 140 | 183 / 139 |
| WE | 59 / 207 | 123 / 169 | 101 / 79 | 51 / 140 | 118 / 139 |
| A[5:0] | 55 / 204 | 122 / 167 | 101 / 38 | 50 / 139 | 112 / 135 |
| D[3:0] | 55 / 203 | 122 / 167 | 101 / 38 | 50 / 138 | 112 / 135 |
| FAST | below -192 / below -206 | below -189 / below -204 | below -214 / below -187 | below -200 / below -199 | below -200 / below -200 |

The setup figures come from trials that change one input class at a time, try CE and the address
on writes only, and move the address bits both ways. They are too short for an address whose bits
all change the same way, which failed at ss, -40 C, and for all inputs changing together, which
failed at fs, each time with every input set up longer than its figure. A CE that arrives late for
a read delays the wordline but not the sense enable, which then fires on a small split. Change the
inputs early in the cycle, for example from flip-flops on CLK's rising edge.

FAST only changes timing, so a read is right whichever mode the search lands on; its figures are
bounds. The largest hold, 207 ps for CE and WE at ss, -40 C, is what you must guarantee after
the CLK pin. The hold depends on the CLK pin's edge: the sequencer's clock inputs slow it to
178 ps (10 to 90%) at ss, -40 C from the bench's buffer, and a faster edge shortens the hold.

A kit sg13g2_dfrbp_1 clocked from the same CLK pin, its Q loaded like one of MIYO's inputs, has a
shortest clock-to-Q of 393 ps (ss, -40 C), 384 ps (ss, 85 C), 165 ps (ff), 312 ps (sf) and 299
ps (fs). That exceeds every hold at the same condition by at least 86 ps (CE and WE at ff), so
kit flip-flops on CLK can drive MIYO without hold buffers.

## Wake-up

From the release of SLEEP with a 100 MHz clock, the first read of data written before sleep is
correct within 31.1 to 32.2 ns at the five corners, against the limit of 50 ns (wake bench, whole
macro with its sequencer, CI run at commit 7b378af, extracted slice); at ff, 1.32 V, -40 C it
is 30.5 ns (`signoff sim signoff/miyo.toml wake --corner ff --at temp=-40`, extracted slice). The
time is set by the sequencer: the release, then the edges w and w + 1, then the first accepted
access at w + 2 and its access time. The weak leg brings VDDP to 97.1% of VDD or more by the end
of WEAK at every corner (worst at ss), so the main leg closes the last few percent.

The two steps limit the inrush current. At ff, 1.32 V, -40 C, the corner of the largest drive, the
inrush bench turns the header on over the periphery from VDDP = 0 with CLK running and no access
(`make inrush`, benches/inrush.sp, extracted slice):

| turn-on | peak supply current | VDDP at 90% of VDD |
|---|---|---|
| two steps, as the sequencer does it | 1.21 mA | 3.15 ns after the weak leg turns on |
| one step, both legs at once | 5.64 mA | 0.39 ns |

The two-step peak falls on the CLK edge that turns on the main leg; a CLK edge alone draws
0.96 mA once VDDP is up, and the weak leg's own charging peak is 0.69 mA. On the whole macro the
largest current over the weak step and the first ON period is 1.78 mA at that corner, an edge
with the sequencer's and the input latches' switching added.

![wake at ff](wake_ff.png)

## Energy and power

Energy a cycle, drawn from VDD on the model bench's path decks (the core behind its header), and
the model's average power at 100 MHz with writes and reads alternating (the power bench's
pattern: eight write and read pairs over eight of the checker's words), from the model bench
(CI run at commit 7b378af; energies from the transistors with the extracted slice, the average from the
model):

| corner | read, fast | read, low-power | write, fast | write, low-power | idle cycle | 100 MHz write and read, fast | 100 MHz write and read, low-power |
|---|---|---|---|---|---|---|---|
| tt | 1.98 pJ | 1.98 pJ | 2.04 pJ | 1.87 pJ | 0.56 pJ | 201 uW | 192 uW |
| ss | 1.55 pJ | 1.55 pJ | 1.60 pJ | 1.48 pJ | 0.43 pJ | 158 uW | 152 uW |
| ff | 2.53 pJ | 2.55 pJ | 2.59 pJ | 2.40 pJ | 0.77 pJ | 256 uW | 247 uW |
| sf | 1.58 pJ | 1.58 pJ | 1.63 pJ | 1.51 pJ | 0.44 pJ | 161 uW | 154 uW |
| fs | 1.61 pJ | 1.61 pJ | 1.66 pJ | 1.52 pJ | 0.46 pJ | 163 uW | 156 uW |

At tt in fast mode the power bench measures 204.8 uW on the whole macro for the same pattern
(CI run at commit 7b378af, extracted slice), against the model's 201 uW and the limit of 400 uW.

Low-power mode saves little power. A write costs about 8% less, because the write driver's second
leg stays off, and a read costs the same as in fast mode, because the wordline stays up until the
later sense enable. At 100 MHz with writes and reads alternating that is a saving of about 4%
(192 uW against 201 uW at tt). Choose low-power mode for its larger read split, not for average
power. An idle cycle (CLK running, CE low) costs about 0.56 pJ at tt, over a quarter of an
access.

## Sleep and retention

In sleep the header cuts the periphery off and the array keeps its data on its own rails. Each
cell's pull-down sources sit on the array's ground VSSA, which the footer's switch ties to VSS
while MIYO is awake. When the sequencer raises CLAMP, the switch turns off and VSSA rises until
the array's leakage is balanced by the footer's clamp, a long diode-connected NMOS. At the raised
VSSA the cells' off pull-downs see less drain voltage and a reverse body bias. With the
pull-ups' longer channel as well, the array leaks 0.126 uA at ff against 0.423 uA before. At wake CLAMP falls at edge w + 1, and the
switch pulls VSSA back to VSS before the first access at w + 2. You need nothing beyond the wake
sequence: the data written before sleep reads back correctly (the wake bench starts from VSSA at
350 mV, above every corner's settled level).

Where VSSA settles at each corner, from the vssa deck (the core alone with its footer, the stored
checkerboard, VDDP held at 100 mV, a 100 ms transient), and the cell's hold margin in sleep (the
hold static noise margin of the smaller lobe, wordline low, bitlines at 60 mV, VSSA at 350 mV,
the most that the vssa row allows; 30 fixed-seed mismatch samples; runs of one bench each on the
tree of commit 7b378af, extracted slice):

| corner | VSSA in sleep | array's current from VDD | hold margin: mean | sigma | mean - 3 sigma |
|---|---|---|---|---|---|
| tt (1.20 V, 25 C) | 155 mV | 2.8 nA | 360.8 mV | 4.3 mV | 348.0 mV |
| ss (1.08 V, -40 C) | 200 mV | 0.14 nA | 320.5 mV | 6.5 mV | 301.0 mV |
| ff (1.32 V, 85 C) | 266 mV | 108 nA | 353.1 mV | 7.0 mV | 332.2 mV |
| sf (1.08 V, -40 C) | 196 mV | 0.46 nA | 292.6 mV | 9.0 mV | 265.7 mV |
| fs (1.08 V, 85 C) | 186 mV | 36 nA | 288.5 mV | 5.5 mV | 272.0 mV |

The margin is judged at three sigma. At four sigma, about what a 256-cell array at 99% yield
needs, the smallest is 257 mV (sf).

With SLEEP high and CLK stopped, MIYO draws 0.484 uA at ff, 1.32 V, 85 C, against the limit of
2 uA and the stretch goal of 0.5 uA, both met (sleep bench, whole macro). The current is averaged
over 0.5 us from 4 us after the header turns off, once VDDP (56 mV) and VSSA (262 mV) have
settled; the bench fails if either still moves by 1% over that window.

Where it enters from VDD, at the end of the same deck, from the terminal currents of each part's
transistors (`make sleep-parts`, extracted slice, on the tree of commit 7b378af):

| part | current | share |
|---|---|---|
| sequencer (15 kit cells, six flip-flops) | 0.179 uA | 37% |
| header, both legs off (what the periphery draws through VDDP) | 0.152 uA | 31% |
| array: off pull-downs | 0.063 uA | 13% |
| array: pass gates into the bitlines | 0.036 uA | 7% |
| array: off pull-ups | 0.029 uA | 6% |
| output isolation (the data outputs' stages on VDD) | 0.025 uA | 5% |
| wordline clamps and the footer's inverter | 0.004 uA | 1% |
| total | 0.484 uA | the parts leave 0.1% unaccounted |

The bitlines sit at 60 to 64 mV in sleep, held near VDDP by the precharge devices, so the cells'
pass gates leak into them from both storage nodes. The sequencer and the header are now the
largest parts.

At the other corners the model bench's sleep figure, from its sleep deck with VSSA solved by the
operating point, 0.0074 uA at tt, 0.0003 uA at ss, 0.0014 uA at sf and 0.061 uA at fs (CI run at commit
7b378af, extracted slice). At ff the same deck gives 0.473 uA, within 3% of the sleep bench.

## Stability

The array's cells were run with the kit's fixed-seed mismatch, 30 samples, on the reduced circuit
(the control block, one wordline driver with its full row, and bit 0's extracted slice with all
16 rows of its four columns). Each sample prints a margin, and the row is judged at the mean minus
three sigma (CI run at commit 7b378af, extracted slice):

| margin | corner, mode | mean | sigma | mean - 3 sigma | mean - 4 sigma | errors in 30 samples |
|---|---|---|---|---|---|---|
| read: smallest separation of a half-selected cell's nodes during the accesses | fs, fast | 981.3 mV | 3.0 mV | 972.2 mV | 969.2 mV | 0 |
| write: the written cell's flip to the wordline's fall | sf, low-power | 4754 ps | 12 ps | 4716 ps | 4704 ps | 0 |

A 256-cell array at 99% yield needs each cell to fail less often than about 4e-5, which is about
4 sigma of a normal spread; both margins stay positive at 4 sigma. Thirty samples estimate sigma
to about 13%, so the 4-sigma figures carry that uncertainty. The read margin is a dynamic
separation in this run, not a static noise margin.

## Waffle write driver

The write driver's four pull-downs are 2 x 2 waffle transistors, W = 4.16 um, L = 0.13 um. Under
the kit's rules each gate crossing sits in a hole in the active area, so the waffle's drain is
larger than that of a folded device of the same W. Drain capacitance at tt with the drain at 0.6 V
(`$PYTHON_EXE layout/drain_cap.py`, extracted by the project's KLayout extraction with the waffle
device rule):

| device | AD (um^2) | PD (um) | drain capacitance |
|---|---|---|---|
| waffle 2 x 2 | 1.037 | 8.76 | 3.40 fF |
| folded, 2 fingers | 0.790 | 4.92 | 2.71 fF |
| folded, 4 fingers | 0.790 | 5.68 | 2.52 fF |

Magic, which `signoff` uses to extract the slice, gives the waffle 1.555 um^2 of drain junction
(4.38 fF), so every simulated figure carries about 1 fF more on each write-driver drain than the
drawn device has.

## Area

Only the column slice is drawn. The other parts are estimated, and the table says which is which.

| part | count | area | basis |
|---|---|---|---|
| column slice (precharge x4, column mux, write driver, sense amplifier) | 4 | 4 x 339 = 1,356 um^2 | drawn: 12.4 um x 27.34 um at the four-column pitch (signoff reports 349.13 um^2 with the NWell's overhang) |
| array, 16 x 16 cells | 256 | 1,270 um^2 | estimated: a 3.1 um x 1.6 um cell under the kit's logic rules, before its pull-ups grew to 0.52 um, which may add up to 0.4 um to its height |
| periphery: control, input latches, predecoders, wordline drivers and clamps, data outputs | 723 devices | 1,950 um^2 | estimated: 2.7 um^2 a device, the density of the kit's sg13g2_inv_1 |
| header, 42 um of PMOS | 2 devices | 60 um^2 | estimated: 22 fingers of 1 to 2 um at the kit's gate pitch |
| wake-up sequencer | 15 kit cells | 379 um^2 | the cells' Liberty areas, as synthesised for the SPICE netlist |
| footer: 40 um switch, clamp, inverter | 4 devices | 65 um^2 | estimated: 20 fingers of 2 um at the kit's gate pitch, the clamp's 14 um gate and the inverter |
| total | | about 5,100 um^2 | before routing between blocks; allow about 30% more, about 0.0066 mm^2 |

The slice is 12.4 um wide, four columns of 3.1 um, so four slices abut under the array, 49.6 um in
all. The stock OpenROAD flow places the sequencer in a 65 um square core at about 11% density (its
own run, `python3 flow/seq_flow.py`); that floorplan is sized for routing and power straps, not for
density.

![the column slice](slice.png)

## Timed model

model/miyo_model.sv models the macro for your logic simulations: the array contents, both modes,
sleep and wake through the product sequencer (rtl/miyo_wake.sv), refused accesses, Q isolated to
0 while CLAMP is high, and access time built from the delays of the read path. Its parameters
default to the tt figures of an earlier model bench run (commit 227a1f2, within 14% of the table
below); the model bench writes each corner's set to parameters.txt in its run folder, and the
table gives them. Compile it with the sequencer, for example `iverilog -g2012 model/miyo_model.sv
rtl/miyo_wake.sv your_tb.sv`.

The read access of a bit is

    t_sae   = T_CLOCK + T_SHORT_TAP (fast) or T_LONG_TAP (low-power) + T_TAP_SAE
    t_wl    = T_CLOCK + T_WLEN + T_DRIVER + ln 2 * TAU_WORDLINE / legs      (legs: 2 fast, 1 low-power)
    split   = I_CELL / C_BITLINE * (t_sae - t_wl - T_ONSET)
    t_q     = t_sae + TAU_LATCH * ln(SWING / split) + T_OUT                 (split below FLIP)
    t_q     = t_sae + T_DIRECT                                              (split at or above FLIP)

with TAU_LATCH, SWING, T_OUT, FLIP and T_DIRECT taken separately for a bit that rises and one that
falls. The model charges E_READ, E_WRITE (each per mode) or E_IDLE at every rising edge while the
header is on, and I_SLEEP times VDD while it is off, so `energy_now_pj()` gives the energy of any
pattern.

The parameters at each corner, from the same runs:

| parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_CLOCK_NS | 0.2005 | 0.3179 | 0.1411 | 0.2517 | 0.2601 |
| T_SHORT_TAP_NS | 0.3346 | 0.392 | 0.3098 | 0.3346 | 0.4508 |
| T_LONG_TAP_NS | 0.9452 | 1.105 | 0.8715 | 0.9647 | 1.24 |
| T_TAP_SAE_NS | 0.3316 | 0.5136 | 0.2335 | 0.4215 | 0.4175 |
| T_WLEN_NS | 0.1518 | 0.2437 | 0.1134 | 0.1943 | 0.2014 |
| T_DRIVER_NS | 0.1449 | 0.2423 | 0.09841 | 0.1967 | 0.1792 |
| TAU_WORDLINE_NS | 0.1051 | 0.1616 | 0.08227 | 0.1145 | 0.1551 |
| I_CELL_UA | 41.95 | 21.04 | 65.22 | 25.42 | 30.48 |
| C_BITLINE_FF | 48.52 | 49.13 | 49.12 | 48.74 | 48.85 |
| T_ONSET_NS | 0.07397 | 0.1024 | 0.0463 | 0.08456 | 0.08563 |
| TAU_LATCH_RISE_NS | 0.05659 | 0.09871 | 0.04085 | 0.08043 | 0.07464 |
| SWING_RISE_MV | 3687 | 3658 | 3046 | 2898 | 3223 |
| T_OUT_RISE_NS | 0.3192 | 0.4959 | 0.2328 | 0.3896 | 0.4142 |
| FLIP_RISE_MV | 592.2 | 549.2 | 651.9 | 501.2 | 565.8 |
| T_DIRECT_RISE_NS | 0.3437 | 0.5487 | 0.2434 | 0.4276 | 0.4429 |
| TAU_LATCH_FALL_NS | 0.0538 | 0.09372 | 0.03864 | 0.07685 | 0.07113 |
| SWING_FALL_MV | 4044 | 4029 | 3335 | 3122 | 3502 |
| T_OUT_FALL_NS | 0.2557 | 0.4011 | 0.1877 | 0.3204 | 0.3236 |
| FLIP_FALL_MV | 592.2 | 549.3 | 651.9 | 501.2 | 565.8 |
| T_DIRECT_FALL_NS | 0.2808 | 0.4553 | 0.1976 | 0.3593 | 0.3534 |
| E_READ_FAST_PJ | 1.999 | 1.57 | 2.561 | 1.607 | 1.632 |
| E_READ_LOW_PJ | 2 | 1.569 | 2.578 | 1.605 | 1.629 |
| E_WRITE_FAST_PJ | 2.059 | 1.626 | 2.616 | 1.658 | 1.676 |
| E_WRITE_LOW_PJ | 1.892 | 1.505 | 2.425 | 1.53 | 1.537 |
| E_IDLE_PJ | 0.5783 | 0.4438 | 0.7981 | 0.4586 | 0.4737 |
| I_SLEEP_UA | 0.01131 | 0.0004748 | 0.8219 | 0.001868 | 0.1232 |
