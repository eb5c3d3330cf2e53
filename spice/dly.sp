* MIYO delay stage
.subckt dly A Z VDDP VSS
* Long channels give the delay without wire or capacitor, and track the
* periphery's own gates over the corners.
XN1 m A VSS  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XP1 m A VDDP VDDP sg13_lv_pmos w=0.60u l=0.50u ng=1
XN2 Z m VSS  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XP2 Z m VDDP VDDP sg13_lv_pmos w=0.60u l=0.50u ng=1
.ends dly
