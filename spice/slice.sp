* MIYO column slice
.subckt slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N D WDEN FAST SAE SO SOB DL DLB VDDP VSS
* Devices only, so the drawn slice can be matched against this netlist; its
* extraction carries the wires. DL and DLB are ports so that a bench can
* probe the split.
* precharge, one per column
XP0 BL0 BLB0 PRE_N VDDP precharge
XP1 BL1 BLB1 PRE_N VDDP precharge
XP2 BL2 BLB2 PRE_N VDDP precharge
XP3 BL3 BLB3 PRE_N VDDP precharge
* column mux, write driver and sense amplifier
XM BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL DLB VDDP VSS colmux4
XW DL DLB D WDEN FAST VSS VDDP writedrv
XS DL DLB SAE PRE_N SO SOB VDDP VSS senseamp
.ends slice
