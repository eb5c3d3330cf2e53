* MIYO input latch: transparent while LCK is low, holds while LCK is high.
* LCK rises two gates after the CLK pin (so the latch closes at CLK rise with a
* short hold) and falls with CKD, only after the far-end wordline is low, so
* new inputs never reach a wordline still high.  LCK is low while CLAMP is
* high, so the latch follows its pin through power-up.
* One per input: CE, WE, A[5:0], D[3:0], FAST and the sequencer's EN.
* Ports: D (from the pin, VDD level) LCK Q (latched, same sense as D) VDDP VSS
.subckt inlatch D LCK Q VDDP VSS
* local LCK complement: one small inverter per latch keeps LCK's load light
XCN lckb LCK VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XCP lckb LCK VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* input inverter, long channel: it delays the data by about as much as LCK
* takes to close the gate, so an input may change at the pin soon after CLK
* rises (short hold) at the cost of a little setup time
XIN dn D VSS  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XIP dn D VDDP VDDP sg13_lv_pmos w=0.60u l=0.50u ng=1
* transmission gate, on while LCK is low
XTN x lckb dn VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XTP x LCK  dn VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* output inverter: drives a predecoder input (three gates and a short wire)
XON Q x VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XOP Q x VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* feedback clocked inverter, on while LCK is high; minimum size so the
* transmission gate never fights it (it is off while the gate is on)
XFP1 f1 Q    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XFP2 x  lckb f1   VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XFN2 x  LCK  f2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XFN1 f2 Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends inlatch
