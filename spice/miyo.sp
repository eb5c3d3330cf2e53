* MIYO 64 x 4 SRAM macro
.subckt miyo CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 FAST SLEEP RST_N READY VDD VSS
* wake sequencer and header, on VDD
XSEQ CLK RST_N SLEEP HW_N HM_N CLAMP EN READY VDD VSS miyo_wake
XHDR HW_N HM_N VDD VDDP header
* periphery, array, clamps and output isolation
XCORE CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 FAST CLAMP EN VDDP VDD VSS core
.ends miyo
