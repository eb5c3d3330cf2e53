* MIYO 64 x 4 SRAM macro, top level (a level, not a leaf).
* Pins: CLK CE WE A5..A0 D3..D0 Q3..Q0 FAST SLEEP RST_N READY VDD VSS.
* VDD feeds the array, the wake sequencer, the clamps, the output isolation and
* the header; VDDP, the periphery's supply behind the header, is internal.
* Needs: the leaf blocks, rowdec.sp, slice.sp, array.sp, and the sequencer's
* netlist build/miyo_wake.sp (kit standard cells) with the kit's cell SPICE.
.subckt miyo CLK CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 FAST SLEEP RST_N READY VDD VSS
* ---- wake sequencer on VDD, and the header ----
XSEQ CLK RST_N SLEEP HW_N HM_N CLAMP EN READY VDD VSS miyo_wake
XHDR HW_N HM_N VDD VDDP header
* ---- input latches, closed from CLK rise until CKD falls ----
XLCE CE   CKD CEL   VDDP VSS inlatch
XLWE WE   CKD WEL   VDDP VSS inlatch
XLA0 A0   CKD AL0   VDDP VSS inlatch
XLA1 A1   CKD AL1   VDDP VSS inlatch
XLA2 A2   CKD AL2   VDDP VSS inlatch
XLA3 A3   CKD AL3   VDDP VSS inlatch
XLA4 A4   CKD AL4   VDDP VSS inlatch
XLA5 A5   CKD AL5   VDDP VSS inlatch
XLD0 D0   CKD DIN0   VDDP VSS inlatch
XLD1 D1   CKD DIN1   VDDP VSS inlatch
XLD2 D2   CKD DIN2   VDDP VSS inlatch
XLD3 D3   CKD DIN3   VDDP VSS inlatch
XLF  FAST CKD FASTL VDDP VSS inlatch
XLEN EN   CKD ENL   VDDP VSS inlatch
* ---- control ----
XCTL CLK CEL WEL ENL EN FASTL CKD WLEN COLEN PRE_N WDEN SAE VDDP VSS ctrl
* ---- row decoder, wordline clamps, array ----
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
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array
* ---- column predecoder (enabled by COLEN) and the four slices ----
XCOL AL0 AL1 COLEN Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 VDDP VSS predec
XS0 BL0  BL1  BL2  BL3  BLB0  BLB1  BLB2  BLB3  Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN0 WDEN FASTL SAE SO0 SOB0 DL0 DLB0 VDDP VSS slice
XS1 BL4  BL5  BL6  BL7  BLB4  BLB5  BLB6  BLB7  Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN1 WDEN FASTL SAE SO1 SOB1 DL1 DLB1 VDDP VSS slice
XS2 BL8  BL9  BL10 BL11 BLB8  BLB9  BLB10 BLB11 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN2 WDEN FASTL SAE SO2 SOB2 DL2 DLB2 VDDP VSS slice
XS3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N DIN3 WDEN FASTL SAE SO3 SOB3 DL3 DLB3 VDDP VSS slice
* ---- data outputs, isolated by CLAMP while the periphery is off ----
XQ0 SO0 SOB0 SAE CLAMP Q0 VDDP VDD VSS dout
XQ1 SO1 SOB1 SAE CLAMP Q1 VDDP VDD VSS dout
XQ2 SO2 SOB2 SAE CLAMP Q2 VDDP VDD VSS dout
XQ3 SO3 SOB3 SAE CLAMP Q3 VDDP VDD VSS dout
* ---- wire-load estimates of the global lines at 0.2 fF/um ----
* PRE_N and SAE run across the 50 um of four slices and their sense amplifiers,
* Y/YB across the same 50 um, WLEN down 26 um of drivers, CKD to 14 latches.
CWPRE PRE_N VSS 12f
CWSAE SAE   VSS 10f
CWWLE WLEN  VSS 5f
CWCKD CKD   VSS 20f
CWY0 Y0 VSS 10f
CWY1 Y1 VSS 10f
CWY2 Y2 VSS 10f
CWY3 Y3 VSS 10f
CWYB0 YB0 VSS 10f
CWYB1 YB1 VSS 10f
CWYB2 YB2 VSS 10f
CWYB3 YB3 VSS 10f
.ends miyo
