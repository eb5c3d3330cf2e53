* MIYO levels for the benches: the macro and the levels between it and the
* leaf blocks.  The leaf blocks themselves and the kit's cells are supplied by
* signoff from signoff/miyo.toml; the sequencer is the netlist that `make`
* writes from rtl/miyo_wake.sv.
.include spice/rowdec.sp
.include spice/slice.sp
.include spice/array.sp
.include spice/core.sp
.include spice/miyo.sp
.include build/miyo_wake.sp
