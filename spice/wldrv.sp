* MIYO wordline driver
.subckt wldrv PA PB WLEN FAST WL VDDP VSS
* NAND3, drives both legs' gates (about 6 um)
XNA wlb PA   na  VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XNB na  PB   nb  VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XNC nb  WLEN VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XPA wlb PA   VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XPB wlb PB   VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XPC wlb WLEN VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
* leg 1, on in both modes
* The load is 16 cells' pass gates and 50 um of wire, some 30 fF. The 1.6u PMOS
* lifts it to 90% in about 0.3 ns at ss, 1.08 V, against a low-power budget of
* 0.40 ns; the NMOS only has to beat the fall of CKD's replica.
XL1N WL wlb VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1
XL1P WL wlb VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1
* FAST complement
XFN fastb FAST VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XFP fastb FAST VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* leg 2, fast mode only
* stacked at twice leg 1's width for about the same drive again
XL2P1 l2p fastb VDDP VDDP sg13_lv_pmos w=3.20u l=0.13u ng=2
XL2P2 WL  wlb   l2p  VDDP sg13_lv_pmos w=3.20u l=0.13u ng=2
XL2N2 WL  wlb   l2n  VSS  sg13_lv_nmos w=1.60u l=0.13u ng=1
XL2N1 l2n FAST  VSS  VSS  sg13_lv_nmos w=1.60u l=0.13u ng=1
.ends wldrv
