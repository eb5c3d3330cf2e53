* MIYO column slice (a level, not a leaf): one bit's column periphery at four
* columns' pitch (12.4 um): precharge x4, the 4:1 mux, the write driver and the
* sense amplifier.  This is the part that is drawn.
* Devices only: the DL/DLB wire estimate sits beside each instance in the
* level above, so the drawn slice can be matched against this netlist.
* DL/DLB, the sense amplifier's inputs, are ports so that a bench can probe the
* split at the level that the drawn slice will replace.
* Ports: BL0..3 BLB0..3 Y0..3 YB0..3 PRE_N D WDEN FAST SAE SO SOB DL DLB VDDP VSS
.subckt slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N D WDEN FAST SAE SO SOB DL DLB VDDP VSS
XP0 BL0 BLB0 PRE_N VDDP precharge
XP1 BL1 BLB1 PRE_N VDDP precharge
XP2 BL2 BLB2 PRE_N VDDP precharge
XP3 BL3 BLB3 PRE_N VDDP precharge
XM BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL DLB VDDP VSS colmux4
XW DL DLB D WDEN FAST VSS VDDP writedrv
XS DL DLB SAE PRE_N SO SOB VDDP VSS senseamp
.ends slice
