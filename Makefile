# MIYO build. Needs PDK_ROOT (the kit root holding ihp-sg13g2), yosys with
# read_slang, and python3.

.PHONY: all netlists benches
all: seq netlists benches slice

# klayout's Python module: the machine's $PYTHON_EXE where it is set
PYTHON_EXE ?= python3
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# ---- generated netlists and bench decks (committed beside their generators) --
netlists: spice/array.sp spice/array_ic.sp
spice/array.sp spice/array_ic.sp: scripts/gen_array.py
	python3 scripts/gen_array.py

BENCH_DECKS = benches/checker.sp benches/access.sp \
              benches/power.sp benches/wake.sp benches/sleep.sp benches/random.sp
BENCH_DECKS += benches/inrush.sp benches/sleep_parts.sp benches/hold.sp benches/vssa.sp
REDUCED_DECKS = benches/split.sp benches/order.sp benches/disturb.sp benches/write.sp
benches: $(BENCH_DECKS) $(REDUCED_DECKS)
$(BENCH_DECKS): benches/gen_benches.py benches/stim.py scripts/gen_array.py build/miyo_wake.sp spice/bitcell.sp spice/core.sp spice/footer.sp
	python3 benches/gen_benches.py
$(REDUCED_DECKS): benches/gen_reduced.py benches/stim.py
	python3 benches/gen_reduced.py

# ---- slice: the drawn column slice, its own LVS and rule check -------------
LAYOUT_SRC = layout/slice.py layout/rules.py layout/waffle.py layout/waffle_cell.py
SLICE_SCHEMATIC = spice/slice.sp spice/precharge.sp spice/colmux4.sp spice/writedrv.sp spice/senseamp.sp
.PHONY: slice slice-check slice-png
slice: build/slice.gds
build/slice.gds: $(LAYOUT_SRC) $(SLICE_SCHEMATIC)
	@mkdir -p build
	$(PYTHON_EXE) layout/slice.py

# the project's own KLayout LVS (waffle device rule) and LU.b / wide-metal script
slice-check: build/slice.gds
	$(PYTHON_EXE) layout/lvs.py build/slice.gds $(SLICE_SCHEMATIC)
	$(PYTHON_EXE) layout/rulecheck.py build/slice.gds

# the datasheet's picture of the slice
slice-png: build/slice.gds
	$(PYTHON_EXE) layout/slice_png.py

# ---- seq: wake-up sequencer, RTL -> kit cells -> SPICE subcircuit ----------
SEQ_KIT   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB   = $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS = $(SEQ_KIT)/spice/sg13g2_stdcell.spice
# Subcircuit pin order, the contract with the macro netlist.
SEQ_PORTS = CLK RST_N SLEEP HW_N HM_N CLAMP EN READY

.PHONY: seq seq-clean
seq: build/miyo_wake.sp

build/miyo_wake.json: rtl/miyo_wake.sv scripts/synth_wake.tcl $(SEQ_LIB)
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/miyo_wake_synth.log \
	  -p "tcl scripts/synth_wake.tcl rtl/miyo_wake.sv $@"

build/miyo_wake.sp: build/miyo_wake.json scripts/netlist_spice.py $(SEQ_CELLS)
	python3 scripts/netlist_spice.py --json $< --cells $(SEQ_CELLS) \
	  --ports "$(SEQ_PORTS)" \
	  --note "Source rtl/miyo_wake.sv, synthesised by scripts/synth_wake.tcl" \
	  --note "with the typical Liberty sg13g2_stdcell_typ_1p20V_25C;" \
	  --note "make seq rebuilds it." \
	  -o $@

seq-clean:
	rm -f build/miyo_wake.json build/miyo_wake.sp build/miyo_wake_synth.log

# ---- sweeps outside CI: results in build/sweeps/, recorded in the README ----
SWEEPS = benches/sweeps.toml
.PHONY: random setuphold crossings inrush sleep-parts plots
# seeded random writes and reads through the whole macro, every corner, both modes
random: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) random --corner tt,ss,ff,sf,fs --at fast=1,0 -j 3 \
	  --out build/sweeps/random | tee build/sweeps/random.log

# setup and hold of each input class at the pins, on the core behind its header with
# the sequencer on CLK, and a kit flip-flop's clock-to-Q on the same CLK against each hold
setuphold: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) setuphold --corner ss --at temp=-40,85 -j 1 \
	  --out build/sweeps/setuphold_ss | tee build/sweeps/setuphold_ss.log
	signoff sim $(SWEEPS) setuphold --corner ff,sf,fs -j 1 \
	  --out build/sweeps/setuphold_fx | tee build/sweeps/setuphold_fx.log

# each block's shortest bench at slow and cold, and at fast and hot at 1.08 V
crossings: all
	@mkdir -p build/sweeps
	signoff sim signoff/miyo.toml order split access --corner ss --at temp=-40 --at fast=1,0 \
	  --samples 0 -j 2 --out build/sweeps/crossings_slow_cold | tee build/sweeps/crossings_slow_cold.log
	signoff sim signoff/miyo.toml order split access --corner ff --at vdd=1.08 --at fast=1,0 \
	  --samples 0 -j 2 --out build/sweeps/crossings_fast_hot | tee build/sweeps/crossings_fast_hot.log

# the header turned on from VDDP = 0 at fast and cold, as the sequencer does it
# (two steps) and with both legs at once
inrush: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) inrush --corner ff --at temp=-40 --at steps=1,2 -j 2 \
	  --out build/sweeps/inrush | tee build/sweeps/inrush.log

# the sleep current at ff split by where it enters from VDD
sleep-parts: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) sleep_parts --corner ff -j 1 \
	  --out build/sweeps/sleep_parts | tee build/sweeps/sleep_parts.log

# the datasheet's plots, from run folders made beforehand (doc/plots/CAPTIONS.md)
MODEL_RUN ?= build/sweeps/model_ss/spec/model/ss
WAKE_RUN ?= build/sweeps/wake_ff/spec/wake/ff_fast_1.0_temp_-40.0
ACCESS_RUNS ?= build/sweeps/access_vt build/sweeps/access_t25 build/sweeps/access_t25v
plots:
	python3 doc/plots/read.py $(MODEL_RUN) --out doc/read_ss.png
	python3 doc/plots/wake.py $(WAKE_RUN) --out doc/wake_ff.png
	python3 doc/plots/access.py $(ACCESS_RUNS) --out doc/access_vt.png

# ---- the two commands of the README ----------------------------------------
.PHONY: setup checker test
# pytest, the tests' runner, from PyPI; everything else is on the machine.
setup:
	python3 -m pytest --version >/dev/null 2>&1 || \
	  python3 -m pip install --quiet --disable-pip-version-check pytest

# The main job: the whole macro on transistors writes and reads the checker's
# pattern at the typical corner, fast mode.
checker: all
	signoff sim signoff/miyo.toml checker --corner tt --at fast=1

# The tests: pytest, then the whole sign-off run, then the pending list.
test: setup all
	python3 -m pytest -q tests
	$(MAKE) slice-check
	signoff run signoff/miyo_slice.toml
	signoff run signoff/miyo.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending
