* MIYO delay stage for the sense-enable chain and CKD's margin: two inverters
* with long channels, non-inverting.  Long gates give delay per device without
* wire or capacitor, and track the periphery's own gates over the corners.
* Ports: A Z VDDP VSS
.subckt dly A Z VDDP VSS
XN1 m A VSS  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XP1 m A VDDP VDDP sg13_lv_pmos w=0.60u l=0.50u ng=1
XN2 Z m VSS  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XP2 Z m VDDP VDDP sg13_lv_pmos w=0.60u l=0.50u ng=1
.ends dly
