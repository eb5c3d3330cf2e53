* MIYO reduced circuit
.subckt reduced CLK CEL WEL ENL EN FASTL AL0 AL1 D SAE DL DLB SO SOB VDDP VSS
* It holds only what sets the bitline split at sense enable, for the split and stability benches.
* The latched levels (CEL, WEL, ENL, FASTL, AL0, AL1, D) are ports: in the
* macro they change only while CK is low and never during a sense, so kit
* buffers driving them give the same access. One supply VDDP feeds the
* periphery and the array, which leaves out the header's droop (budgeted at
* 5% of VDD).
* control, whole
* CLAMP low: the macro is on (ON state) throughout
XCTL CLK CEL WEL ENL EN FASTL VSS LCK WLEN COLEN PRE_N WDEN SAE VDDP VSS ctrl
* row 15's driver, PA and PB at the level the latched address holds
XWD VDDP VDDP WLEN FASTL WL15 VDDP VSS wldrv
* the accessed row's clamp is off (CLAMP low in ON) but hangs its drain on WL15
XK15 WL15 VSS VSS wlclamp
* one lumped wordline load as in the array, so every cell sees the far end
CWL15 WL15 VSS 9.920f
* rows 0..14, held low by their clamps as their drivers would hold them
XK0  WL0  VDDP VSS wlclamp
XK1  WL1  VDDP VSS wlclamp
XK2  WL2  VDDP VSS wlclamp
XK3  WL3  VDDP VSS wlclamp
XK4  WL4  VDDP VSS wlclamp
XK5  WL5  VDDP VSS wlclamp
XK6  WL6  VDDP VSS wlclamp
XK7  WL7  VDDP VSS wlclamp
XK8  WL8  VDDP VSS wlclamp
XK9  WL9  VDDP VSS wlclamp
XK10 WL10 VDDP VSS wlclamp
XK11 WL11 VDDP VSS wlclamp
XK12 WL12 VDDP VSS wlclamp
XK13 WL13 VDDP VSS wlclamp
XK14 WL14 VDDP VSS wlclamp
* the array's footer, whole: row 15's 16 cells pull the read current through it
XFT VSSA VSS VDDP VSS footer
* column predecoder on the latched A[1:0]
XCOL AL0 AL1 COLEN Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 VDDP VSS predec
* bit 0's column slice
XS BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 PRE_N D WDEN FASTL SAE SO SOB DL DLB VDDP VSS slice
* bitline wire loads as in the array, 26 um at 0.2 fF/um
CBL0  BL0  VSS 5.120f
CBLB0 BLB0 VSS 5.120f
CBL1  BL1  VSS 5.120f
CBLB1 BLB1 VSS 5.120f
CBL2  BL2  VSS 5.120f
CBLB2 BLB2 VSS 5.120f
CBL3  BL3  VSS 5.120f
CBLB3 BLB3 VSS 5.120f
* bit 0's columns, all 16 rows (xcR_C is row R, column C)
xc0_0 BL0 BLB0 WL0 VDDP VSSA VSS bitcell
xc0_1 BL1 BLB1 WL0 VDDP VSSA VSS bitcell
xc0_2 BL2 BLB2 WL0 VDDP VSSA VSS bitcell
xc0_3 BL3 BLB3 WL0 VDDP VSSA VSS bitcell
xc1_0 BL0 BLB0 WL1 VDDP VSSA VSS bitcell
xc1_1 BL1 BLB1 WL1 VDDP VSSA VSS bitcell
xc1_2 BL2 BLB2 WL1 VDDP VSSA VSS bitcell
xc1_3 BL3 BLB3 WL1 VDDP VSSA VSS bitcell
xc2_0 BL0 BLB0 WL2 VDDP VSSA VSS bitcell
xc2_1 BL1 BLB1 WL2 VDDP VSSA VSS bitcell
xc2_2 BL2 BLB2 WL2 VDDP VSSA VSS bitcell
xc2_3 BL3 BLB3 WL2 VDDP VSSA VSS bitcell
xc3_0 BL0 BLB0 WL3 VDDP VSSA VSS bitcell
xc3_1 BL1 BLB1 WL3 VDDP VSSA VSS bitcell
xc3_2 BL2 BLB2 WL3 VDDP VSSA VSS bitcell
xc3_3 BL3 BLB3 WL3 VDDP VSSA VSS bitcell
xc4_0 BL0 BLB0 WL4 VDDP VSSA VSS bitcell
xc4_1 BL1 BLB1 WL4 VDDP VSSA VSS bitcell
xc4_2 BL2 BLB2 WL4 VDDP VSSA VSS bitcell
xc4_3 BL3 BLB3 WL4 VDDP VSSA VSS bitcell
xc5_0 BL0 BLB0 WL5 VDDP VSSA VSS bitcell
xc5_1 BL1 BLB1 WL5 VDDP VSSA VSS bitcell
xc5_2 BL2 BLB2 WL5 VDDP VSSA VSS bitcell
xc5_3 BL3 BLB3 WL5 VDDP VSSA VSS bitcell
xc6_0 BL0 BLB0 WL6 VDDP VSSA VSS bitcell
xc6_1 BL1 BLB1 WL6 VDDP VSSA VSS bitcell
xc6_2 BL2 BLB2 WL6 VDDP VSSA VSS bitcell
xc6_3 BL3 BLB3 WL6 VDDP VSSA VSS bitcell
xc7_0 BL0 BLB0 WL7 VDDP VSSA VSS bitcell
xc7_1 BL1 BLB1 WL7 VDDP VSSA VSS bitcell
xc7_2 BL2 BLB2 WL7 VDDP VSSA VSS bitcell
xc7_3 BL3 BLB3 WL7 VDDP VSSA VSS bitcell
xc8_0 BL0 BLB0 WL8 VDDP VSSA VSS bitcell
xc8_1 BL1 BLB1 WL8 VDDP VSSA VSS bitcell
xc8_2 BL2 BLB2 WL8 VDDP VSSA VSS bitcell
xc8_3 BL3 BLB3 WL8 VDDP VSSA VSS bitcell
xc9_0 BL0 BLB0 WL9 VDDP VSSA VSS bitcell
xc9_1 BL1 BLB1 WL9 VDDP VSSA VSS bitcell
xc9_2 BL2 BLB2 WL9 VDDP VSSA VSS bitcell
xc9_3 BL3 BLB3 WL9 VDDP VSSA VSS bitcell
xc10_0 BL0 BLB0 WL10 VDDP VSSA VSS bitcell
xc10_1 BL1 BLB1 WL10 VDDP VSSA VSS bitcell
xc10_2 BL2 BLB2 WL10 VDDP VSSA VSS bitcell
xc10_3 BL3 BLB3 WL10 VDDP VSSA VSS bitcell
xc11_0 BL0 BLB0 WL11 VDDP VSSA VSS bitcell
xc11_1 BL1 BLB1 WL11 VDDP VSSA VSS bitcell
xc11_2 BL2 BLB2 WL11 VDDP VSSA VSS bitcell
xc11_3 BL3 BLB3 WL11 VDDP VSSA VSS bitcell
xc12_0 BL0 BLB0 WL12 VDDP VSSA VSS bitcell
xc12_1 BL1 BLB1 WL12 VDDP VSSA VSS bitcell
xc12_2 BL2 BLB2 WL12 VDDP VSSA VSS bitcell
xc12_3 BL3 BLB3 WL12 VDDP VSSA VSS bitcell
xc13_0 BL0 BLB0 WL13 VDDP VSSA VSS bitcell
xc13_1 BL1 BLB1 WL13 VDDP VSSA VSS bitcell
xc13_2 BL2 BLB2 WL13 VDDP VSSA VSS bitcell
xc13_3 BL3 BLB3 WL13 VDDP VSSA VSS bitcell
xc14_0 BL0 BLB0 WL14 VDDP VSSA VSS bitcell
xc14_1 BL1 BLB1 WL14 VDDP VSSA VSS bitcell
xc14_2 BL2 BLB2 WL14 VDDP VSSA VSS bitcell
xc14_3 BL3 BLB3 WL14 VDDP VSSA VSS bitcell
xc15_0 BL0 BLB0 WL15 VDDP VSSA VSS bitcell
xc15_1 BL1 BLB1 WL15 VDDP VSSA VSS bitcell
xc15_2 BL2 BLB2 WL15 VDDP VSSA VSS bitcell
xc15_3 BL3 BLB3 WL15 VDDP VSSA VSS bitcell
* rest of row 15, half-selected
* Each cell has its own bitline pair, precharge and bitline estimate, so it
* loads the wordline and draws its half-selected current. The other cells of
* these columns are left out, since no sense amplifier here reads them.
xc15_4  BL4  BLB4  WL15 VDDP VSSA VSS bitcell
xc15_5  BL5  BLB5  WL15 VDDP VSSA VSS bitcell
xc15_6  BL6  BLB6  WL15 VDDP VSSA VSS bitcell
xc15_7  BL7  BLB7  WL15 VDDP VSSA VSS bitcell
xc15_8  BL8  BLB8  WL15 VDDP VSSA VSS bitcell
xc15_9  BL9  BLB9  WL15 VDDP VSSA VSS bitcell
xc15_10 BL10 BLB10 WL15 VDDP VSSA VSS bitcell
xc15_11 BL11 BLB11 WL15 VDDP VSSA VSS bitcell
xc15_12 BL12 BLB12 WL15 VDDP VSSA VSS bitcell
xc15_13 BL13 BLB13 WL15 VDDP VSSA VSS bitcell
xc15_14 BL14 BLB14 WL15 VDDP VSSA VSS bitcell
xc15_15 BL15 BLB15 WL15 VDDP VSSA VSS bitcell
XP4  BL4  BLB4  PRE_N VDDP precharge
XP5  BL5  BLB5  PRE_N VDDP precharge
XP6  BL6  BLB6  PRE_N VDDP precharge
XP7  BL7  BLB7  PRE_N VDDP precharge
XP8  BL8  BLB8  PRE_N VDDP precharge
XP9  BL9  BLB9  PRE_N VDDP precharge
XP10 BL10 BLB10 PRE_N VDDP precharge
XP11 BL11 BLB11 PRE_N VDDP precharge
XP12 BL12 BLB12 PRE_N VDDP precharge
XP13 BL13 BLB13 PRE_N VDDP precharge
XP14 BL14 BLB14 PRE_N VDDP precharge
XP15 BL15 BLB15 PRE_N VDDP precharge
CBL4   BL4   VSS 5.120f
CBLB4  BLB4  VSS 5.120f
CBL5   BL5   VSS 5.120f
CBLB5  BLB5  VSS 5.120f
CBL6   BL6   VSS 5.120f
CBLB6  BLB6  VSS 5.120f
CBL7   BL7   VSS 5.120f
CBLB7  BLB7  VSS 5.120f
CBL8   BL8   VSS 5.120f
CBLB8  BLB8  VSS 5.120f
CBL9   BL9   VSS 5.120f
CBLB9  BLB9  VSS 5.120f
CBL10  BL10  VSS 5.120f
CBLB10 BLB10 VSS 5.120f
CBL11  BL11  VSS 5.120f
CBLB11 BLB11 VSS 5.120f
CBL12  BL12  VSS 5.120f
CBLB12 BLB12 VSS 5.120f
CBL13  BL13  VSS 5.120f
CBLB13 BLB13 VSS 5.120f
CBL14  BL14  VSS 5.120f
CBLB14 BLB14 VSS 5.120f
CBL15  BL15  VSS 5.120f
CBLB15 BLB15 VSS 5.120f
* stand-in gate loads
* Each is one device of the summed gate width of what the macro hangs on the
* line beyond this circuit, with drain and source on its own rail, so the
* global lines keep their slopes (SAE's 10% point, WLEN's rise).
* WLEN: the NAND3 inputs of the other 15 wordline drivers, 15 x (1.2u N + 0.8u P)
XLWLN VSS  WLEN VSS  VSS  sg13_lv_nmos w=18.0u l=0.13u ng=8
XLWLP VDDP WLEN VDDP VDDP sg13_lv_pmos w=12.0u l=0.13u ng=6
* SAE: the tails of slices 1..3 (3 x 2u) and the set/reset gates of four data
* outputs, 4 x (2 x 0.6u N + 2 x 0.5u P)
XLSAN VSS  SAE VSS  VSS  sg13_lv_nmos w=10.8u l=0.13u ng=6
XLSAP VDDP SAE VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2
* PRE_N: the own precharge of slices 1..3's sense amplifiers, 3 x 2.5u
XLPRP VDDP PRE_N VDDP VDDP sg13_lv_pmos w=7.50u l=0.13u ng=4
* Y/YB: the mux gates of slices 1..3, 3 x 2 x 1u on each line
XLY0 VSS Y0 VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=3
XLY1 VSS Y1 VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=3
XLY2 VSS Y2 VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=3
XLY3 VSS Y3 VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=3
XLYB0 VDDP YB0 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3
XLYB1 VDDP YB1 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3
XLYB2 VDDP YB2 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3
XLYB3 VDDP YB3 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3
* LCK: the fourteen input latches, 14 x (0.3u N + 0.9u P)
XLCKN VSS  LCK VSS  VSS  sg13_lv_nmos w=4.20u l=0.13u ng=2
XLCKP VDDP LCK VDDP VDDP sg13_lv_pmos w=12.6u l=0.13u ng=6
* global wire loads at 0.2 fF/um
* The drawn slice carries its own 12.4 um of PRE_N, SAE and Y/YB, and the other
* three slices' 37 um stand in here as capacitance.
CWPRE PRE_N VSS 9f
CWSAE SAE   VSS 7.5f
CWWLE WLEN  VSS 5f
CWLCK LCK   VSS 20f
CWY0 Y0 VSS 7.5f
CWY1 Y1 VSS 7.5f
CWY2 Y2 VSS 7.5f
CWY3 Y3 VSS 7.5f
CWYB0 YB0 VSS 7.5f
CWYB1 YB1 VSS 7.5f
CWYB2 YB2 VSS 7.5f
CWYB3 YB3 VSS 7.5f
.ends reduced
