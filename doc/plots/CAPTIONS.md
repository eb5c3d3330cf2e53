# Datasheet plots

The plots in `doc/` are drawn by the scripts in this folder from signoff's run folders. Every run
simulates the schematic netlists of the macro with the extracted column slice (`build/slice.gds`,
extracted by Magic), which is what signoff simulates for MIYO. Each script takes its run folder on
the command line and prints the files it read.

`make plots` redraws the three PNGs from existing run folders and runs no simulation. The folders
are set by `MODEL_RUN`, `WAKE_RUN` and `ACCESS_RUNS` (see the Makefile), so you can point them at
your own runs, for example `make plots MODEL_RUN=DIR/spec/model/ss`.

## read_ss.png

The first read of the model bench's path deck at ss (1.08 V, -40 C), in fast mode and in low-power
mode. The deck holds the core behind the header, without the sequencer, and reads the far-end word
(row 15, mux 3) as 1111 at the CLK edge at 5 ns. Each signal is drawn in its own lane: CLK, the
wordline WL15, the data lines DL3 and DLB3 of bit 3, SAE and Q3. The dotted line marks Q3 within
10% of VDD, 2.08 ns after CLK in fast mode and 2.58 ns in low-power mode.

| | |
|---|---|
| Run | `signoff sim signoff/miyo.toml model --corner ss`, on the tree of commit 6fb9541, its folder kept as build/sweeps/model_ss |
| Plot | `python3 doc/plots/read.py build/sweeps/model_ss/spec/model/ss --out doc/read_ss.png` |
| Tables | `path_fast/path.dat`, `path_low/path.dat` |

## wake_ff.png

The first wake from power-up on the wake bench at ff, 1.32 V, -40 C, fast mode. SLEEP is released
at 35.5 ns. The weak leg turns on at the CLK edge at 45 ns (HW_N, not saved by the bench). The main
leg (HM_N) turns on and the clamps are released at the edge at 55 ns, when READY rises. VDDP reaches 90%
of VDD 3.6 ns after the 45 ns edge. The supply current is the current drawn from VDD by the whole
macro. Its spikes sit on the CLK edges, and the largest over the weak step and the first ON period
is 1.78 mA (the bench's `inrush_ma`). The first correct read follows the release by 30.5 ns.

| | |
|---|---|
| Run | `signoff sim signoff/miyo.toml wake --corner ff --at temp=-40 --at fast=1 -j 1 --out build/sweeps/wake_ff` |
| Plot | `python3 doc/plots/wake.py build/sweeps/wake_ff/spec/wake/ff_fast_1.0_temp_-40.0 --out doc/wake_ff.png` |
| Table | `wake.dat` |

The inrush bench (`make inrush`) turns the header on over the core alone at the same corner, with
CLK running and no access. In the sequencer's two steps the peak current is 1.21 mA, and VDDP reaches
90% 3.15 ns after HW_N falls. With both legs at once the peak is 5.64 mA, and VDDP reaches 90% in
0.39 ns. The two-step peak falls on the CLK edge that turns the main leg on. A CLK edge draws
0.96 mA once VDDP is up (`idle_peak_ma`), and the weak leg's own charging peak is 0.69 mA.

## access_vt.png

Read access (`access.t_access_ns`, CLK at 50% to the last Q bit within 10% of VDD, the slower of
the 0-to-1 and the 1-to-0 read) of the whole macro on the access bench at tt, against supply and
temperature, in both modes. The script reads each run's `spec/values.csv`.

| | |
|---|---|
| Run, -40 C and 85 C | `signoff sim signoff/miyo.toml access --corner tt --at vdd=1.08,1.2,1.32 --at temp=-40,85 --at fast=1,0 -j 2 --out build/sweeps/access_vt` |
| Run, 25 C at 1.2 V (the tt corner) | `signoff sim signoff/miyo.toml access --corner tt --at temp=25 --at fast=1,0 -j 1 --out build/sweeps/access_t25` |
| Run, 25 C at 1.08 V and 1.32 V | `signoff sim signoff/miyo.toml access --corner tt --at vdd=1.08,1.32 --at temp=25 --at fast=1,0 -j 2 --out build/sweeps/access_t25v` |
| Plot | `python3 doc/plots/access.py build/sweeps/access_vt build/sweeps/access_t25 build/sweeps/access_t25v --out doc/access_vt.png` |

Note that the access rows carry their own temperatures (-40 C and 85 C), so a run at 25 C must
give `--at temp=25`.

The plotted access times, in ns:

| VDD | FAST | -40 C | 25 C | 85 C |
|---|---|---|---|---|
| 1.08 V | 1 | 1.66 | 1.69 | 1.72 |
| 1.20 V | 1 | 1.29 | 1.35 | 1.40 |
| 1.32 V | 1 | 1.06 | 1.12 | 1.19 |
| 1.08 V | 0 | 2.08 | 2.15 | 2.27 |
| 1.20 V | 0 | 1.63 | 1.76 | 1.90 |
| 1.32 V | 0 | 1.36 | 1.51 | 1.65 |
