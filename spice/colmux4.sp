* MIYO 4:1 column mux
.subckt colmux4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL DLB VDDP VSS
* 1u NMOS passes the write driver's low, 1u PMOS the read near VDDP
XN0  DL  Y0  BL0  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP0  DL  YB0 BL0  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN0B DLB Y0  BLB0 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP0B DLB YB0 BLB0 VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN1  DL  Y1  BL1  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP1  DL  YB1 BL1  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN1B DLB Y1  BLB1 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP1B DLB YB1 BLB1 VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN2  DL  Y2  BL2  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP2  DL  YB2 BL2  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN2B DLB Y2  BLB2 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP2B DLB YB2 BLB2 VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN3  DL  Y3  BL3  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP3  DL  YB3 BL3  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XN3B DLB Y3  BLB3 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP3B DLB YB3 BLB3 VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends colmux4
