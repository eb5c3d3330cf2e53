* MIYO core
.subckt core CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 FAST CLAMP EN VDDP VDD VSS
* input latches, closed from CLK rise until CKD falls
XLCE CE   LCK CEL   VDDP VSS inlatch
XLWE WE   LCK WEL   VDDP VSS inlatch
XLA0 A0   LCK AL0   VDDP VSS inlatch
XLA1 A1   LCK AL1   VDDP VSS inlatch
XLA2 A2   LCK AL2   VDDP VSS inlatch
XLA3 A3   LCK AL3   VDDP VSS inlatch
XLA4 A4   LCK AL4   VDDP VSS inlatch
XLA5 A5   LCK AL5   VDDP VSS inlatch
XLD0 D0   LCK DIN0   VDDP VSS inlatch
XLD1 D1   LCK DIN1   VDDP VSS inlatch
XLD2 D2   LCK DIN2   VDDP VSS inlatch
XLD3 D3   LCK DIN3   VDDP VSS inlatch
XLF  FAST LCK FASTL VDDP VSS inlatch
XLEN EN   LCK ENL   VDDP VSS inlatch
* control
XCTL CLK CEL WEL ENL EN FASTL CLAMP LCK WLEN COLEN PRE_N WDEN SAE VDDP VSS ctrl
* row decoder, wordline clamps and array
XROW AL2 AL3 AL4 AL5 WLEN FASTL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS rowdec
XK0  WL0  CLAMP VSS wlclamp
XK1  WL1  CLAMP VSS wlclamp
XK2  WL2  CLAMP VSS wlclamp
XK3  WL3  CLAMP VSS wlclamp
XK4  WL4  CLAMP VSS wlclamp
XK5  WL5  CLAMP VSS wlclamp
XK6  WL6  CLAMP VSS wlclamp
XK7  WL7  CLAMP VSS wlclamp
XK8  WL8  CLAMP VSS wlclamp
XK9  WL9  CLAMP VSS wlclamp
XK10 WL10 CLAMP VSS wlclamp
XK11 WL11 CLAMP VSS wlclamp
XK12 WL12 CLAMP VSS wlclamp
XK13 WL13 CLAMP VSS wlclamp
XK14 WL14 CLAMP VSS wlclamp
XK15 WL15 CLAMP VSS wlclamp
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSSA VSS array
* array footer: VSSA to VSS while CLAMP is low, clamped in sleep
XFT VSSA CLAMP VDD VSS footer
* column predecoder and slices
XCOL AL0 AL1 COLEN Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 VDDP VSS predec
XS0 BL0  BL1  BL2  BL3  BLB0  BLB1  BLB2  BLB3  Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN0 WDEN FASTL SAE SO0 SOB0 DL0 DLB0 VDDP VSS slice
XS1 BL4  BL5  BL6  BL7  BLB4  BLB5  BLB6  BLB7  Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN1 WDEN FASTL SAE SO1 SOB1 DL1 DLB1 VDDP VSS slice
XS2 BL8  BL9  BL10 BL11 BLB8  BLB9  BLB10 BLB11 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN2 WDEN FASTL SAE SO2 SOB2 DL2 DLB2 VDDP VSS slice
XS3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN3 WDEN FASTL SAE SO3 SOB3 DL3 DLB3 VDDP VSS slice
* data outputs, isolated by CLAMP
XQ0 SO0 SOB0 SAE CLAMP Q0 VDDP VDD VSS dout
XQ1 SO1 SOB1 SAE CLAMP Q1 VDDP VDD VSS dout
XQ2 SO2 SOB2 SAE CLAMP Q2 VDDP VDD VSS dout
XQ3 SO3 SOB3 SAE CLAMP Q3 VDDP VDD VSS dout
* wire loads at 0.2 fF/um
* Only WLEN (26 um of drivers) and LCK (14 latches) get one here. The lines
* inside the slices take theirs from the drawn slice's extraction.
CWWLE WLEN  VSS 5f
CWLCK LCK   VSS 20f
.ends core
