* MIYO levels for the benches
* Signoff supplies the leaf blocks and the kit's cells from signoff/miyo.toml.
.include spice/rowdec.sp
.include spice/slice.sp
.include spice/array.sp
.include spice/core.sp
.include spice/miyo.sp
* sequencer netlist, written by make from rtl/miyo_wake.sv
.include build/miyo_wake.sp
