* MIYO data output
.subckt dout SO SOB SAE ISO Q VDDP VDD VSS
* set and reset gates, NAND2(SO, SAE) and NAND2(SOB, SAE)
XSNA sn SO  s1  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSNB s1 SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSPA sn SO  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XSPB sn SAE VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XRNA rn SOB r1  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XRNB r1 SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XRPA rn SOB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XRPB rn SAE VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
* isob = not ISO
XIN isob ISO VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XIP isob ISO VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* latch, m = NAND2(sn, mb) and mb = NAND3(rn, m, isob)
* ISO resets it (m low), so it leaves power-up resolved and Q stays low until
* the first read.
XMNA m  sn m1  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMNB m1 mb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMPA m  sn VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPB m  mb VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XBNA mb rn   b1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XBNB b1 m    b2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XBNC b2 isob VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XBPA mb rn   VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XBPB mb m    VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XBPC mb isob VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
* Q = NOR2(mb, ISO), on VDD so Q stays low while VDDP is down
* 2 x 2u series PMOS rise in about 0.15 ns into a flip-flop's D and 10 fF
XQNA Q mb  VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XQNB Q ISO VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XQPA q1 ISO VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XQPB Q  mb  q1  VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends dout
