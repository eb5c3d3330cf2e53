* MIYO bitline precharge
.subckt precharge BL BLB PRE_N VDDP
* 0.6u restores a written bitline (about 12 fF) well inside the 5 ns low phase at ss
XPB  BL  PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XPBB BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
* equaliser, removes what remains
XEQ  BL  PRE_N BLB  VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
.ends precharge
