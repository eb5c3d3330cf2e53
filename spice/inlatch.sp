* MIYO input latch: transparent while CKD is low, holds while CKD is high.
* CKD rises with CK (so the latch closes at CLK rise) and falls only after the
* far-end wordline is low, so new inputs never reach a wordline still high.
* One per input: CE, WE, A[5:0], D[3:0], FAST and the sequencer's EN.
* Ports: D (from the pin, VDD level) CKD Q (latched, same sense as D) VDDP VSS
.subckt inlatch D CKD Q VDDP VSS
* local CKD complement: one small inverter per latch keeps CKD's load light
XCN ckdb CKD VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XCP ckdb CKD VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* input inverter: presents one small gate to the pin's driver
XIN dn D VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XIP dn D VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* transmission gate, on while CKD is low
XTN x ckdb dn VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XTP x CKD  dn VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* output inverter: drives a predecoder input (three gates and a short wire)
XON Q x VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XOP Q x VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* feedback clocked inverter, on while CKD is high; minimum size so the
* transmission gate never fights it (it is off while the gate is on)
XFP1 f1 Q    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XFP2 x  ckdb f1   VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XFN2 x  CKD  f2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XFN1 f2 Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends inlatch
