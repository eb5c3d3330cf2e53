* MIYO input latch
.subckt inlatch D LCK Q VDDP VSS
* local LCK complement, keeps LCK's load light
XCN lckb LCK VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XCP lckb LCK VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* input inverter, long channel
* It delays the data about as long as LCK takes to close the gate, which
* shortens the hold time at the cost of a little setup time.
XIN dn D VSS  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XIP dn D VDDP VDDP sg13_lv_pmos w=0.60u l=0.50u ng=1
* transmission gate, on while LCK is low
XTN x lckb dn VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XTP x LCK  dn VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* output inverter, drives a predecoder input
XON Q x VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XOP Q x VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* feedback, on while LCK is high
* minimum size, so the transmission gate never fights it
XFP1 f1 Q    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XFP2 x  lckb f1   VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XFN2 x  LCK  f2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XFN1 f2 Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends inlatch
