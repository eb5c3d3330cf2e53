* MIYO bitline precharge and equalise, one per column, on the periphery supply.
* PRE_N low precharges.  0.6u restores a fully written bitline (about 12 fF)
* in well under the 5 ns low phase at ss; the equaliser removes what remains.
* Ports: BL BLB PRE_N VDDP
.subckt precharge BL BLB PRE_N VDDP
XPB  BL  PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XPBB BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XEQ  BL  PRE_N BLB  VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
.ends precharge
