* MIYO row decoder
.subckt rowdec A2 A3 A4 A5 WLEN FAST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS
* predecoders, PA = A[3:2] and PB = A[5:4]
XPA A2 A3 VDDP PA0 PA1 PA2 PA3 PAB0 PAB1 PAB2 PAB3 VDDP VSS predec
XPB A4 A5 VDDP PB0 PB1 PB2 PB3 PBB0 PBB1 PBB2 PBB3 VDDP VSS predec
* wordline drivers, row = 4 x PB + PA
* PA and PB run past four rows each (6 um, about 1 fF): no wire estimate
XW0  PA0 PB0 WLEN FAST WL0  VDDP VSS wldrv
XW1  PA1 PB0 WLEN FAST WL1  VDDP VSS wldrv
XW2  PA2 PB0 WLEN FAST WL2  VDDP VSS wldrv
XW3  PA3 PB0 WLEN FAST WL3  VDDP VSS wldrv
XW4  PA0 PB1 WLEN FAST WL4  VDDP VSS wldrv
XW5  PA1 PB1 WLEN FAST WL5  VDDP VSS wldrv
XW6  PA2 PB1 WLEN FAST WL6  VDDP VSS wldrv
XW7  PA3 PB1 WLEN FAST WL7  VDDP VSS wldrv
XW8  PA0 PB2 WLEN FAST WL8  VDDP VSS wldrv
XW9  PA1 PB2 WLEN FAST WL9  VDDP VSS wldrv
XW10 PA2 PB2 WLEN FAST WL10 VDDP VSS wldrv
XW11 PA3 PB2 WLEN FAST WL11 VDDP VSS wldrv
XW12 PA0 PB3 WLEN FAST WL12 VDDP VSS wldrv
XW13 PA1 PB3 WLEN FAST WL13 VDDP VSS wldrv
XW14 PA2 PB3 WLEN FAST WL14 VDDP VSS wldrv
XW15 PA3 PB3 WLEN FAST WL15 VDDP VSS wldrv
.ends rowdec
