* MIYO sense amplifier
.subckt senseamp DL DLB SAE PRE_N SO SOB VDDP VSS
* latch pair, untrimmed
* The 2u x 0.15u NMOS (0.3 um^2) give about 7 mV of offset sigma at the kit's
* 3.9 mV um, so 5 sigma stays under the 60 mV fast-mode split. L = 0.15u still
* regenerates in 0.15 ns.
XN1 DL  DLB tail VSS  sg13_lv_nmos w=2.00u l=0.15u ng=2
XN2 DLB DL  tail VSS  sg13_lv_nmos w=2.00u l=0.15u ng=2
XP1 DL  DLB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XP2 DLB DL  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* tail, as wide as one side of the pair so regeneration is not starved
XT  tail SAE VSS VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2
* own precharge of DL/DLB, since the mux is off while CK is low
XPC1 DL  PRE_N VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XPC2 DLB PRE_N VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XPEQ DL  PRE_N DLB  VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
* output inverters, equal so DL and DLB see the same load
* SO and SOB both stay low until the latch resolves, so the output latch sees a
* set or a reset and never a false value.
XSON SOB DL  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XSOP SOB DL  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XSBN SO  DLB VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XSBP SO  DLB VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends senseamp
