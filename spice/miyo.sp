* MIYO 64 x 4 SRAM macro, top level (a level, not a leaf).
* Pins: CLK CE WE A5..A0 D3..D0 Q3..Q0 FAST SLEEP RST_N READY VDD VSS.
* VDD feeds the array, the wake sequencer, the clamps, the output isolation and
* the header; VDDP, the periphery's supply behind the header, is internal.
* Needs: the leaf blocks, core.sp, rowdec.sp, slice.sp, array.sp, and the sequencer's
* netlist build/miyo_wake.sp (kit standard cells) with the kit's cell SPICE.
.subckt miyo CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 FAST SLEEP RST_N READY VDD VSS
* ---- wake sequencer on VDD, and the header ----
XSEQ CLK RST_N SLEEP HW_N HM_N CLAMP EN READY VDD VSS miyo_wake
XHDR HW_N HM_N VDD VDDP header
* ---- periphery, array, clamps and output isolation ----
XCORE CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 FAST CLAMP EN VDDP VDD VSS core
.ends miyo
