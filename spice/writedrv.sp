* MIYO write driver
.subckt writedrv DL DLB D WDEN FAST VSS VDDP
* input complements
XI1N wdenb WDEN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1P wdenb WDEN VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XI2N dn    D    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XI2P dn    D    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XI3N fastb FAST VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XI3P fastb FAST VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
* g1 = WDEN & D, pulls DLB low to write a 1
XG1NA g1 wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG1NB g1 dn    VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG1PA g1a wdenb VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
XG1PB g1  dn    g1a  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
* g0 = WDEN & !D, pulls DL low to write a 0
XG0NA g0 wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG0NB g0 D     VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG0PA g0a wdenb VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
XG0PB g0  D     g0a  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
* g1f = WDEN & D & FAST, leg 2
XH1NA g1f wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH1NB g1f dn    VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH1NC g1f fastb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH1PA h1a wdenb VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH1PB h1b dn    h1a  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH1PC g1f fastb h1b  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
* g0f = WDEN & !D & FAST, leg 2
XH0NA g0f wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH0NB g0f D     VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH0NC g0f fastb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH0PA h0a wdenb VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH0PB h0b D     h0a  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH0PC g0f fastb h0b  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
* waffle pull-downs
* 2 x 2 segments (W = 4.16u), the smallest true waffle, pull a data line and its
* bitline (about 40 fF) low well inside a write at ss. Waffles are drawn for a
* small drain junction on DL and DLB, the sense amplifier's inputs, but at this
* size the Activ holes at the crossings (no bent gate over Activ) leave the
* drain 1.3 times the area of a folded ng = 4 device.
* The drain is the checkerboard colour with the smaller junction (the four
* edge-centre openings). AS, AD, PS and PD come from layout/waffle.py, and
* pytest checks them against the gate counts in each marker.
* waffle hg=2 vg=2
XW1  DLB g1  VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
* waffle hg=2 vg=2
XW0  DL  g0  VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
* waffle hg=2 vg=2
XW1F DLB g1f VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
* waffle hg=2 vg=2
XW0F DL  g0f VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
.ends writedrv
