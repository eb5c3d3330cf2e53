* MIYO write driver, one per bit: NMOS pull-downs on DL and DLB, drawn as
* waffle transistors so that the large driver hangs a small drain junction on
* the data line it drives (the data line is also the sense amplifier's input).
* Leg 1 writes in both modes; leg 2 (gate = WDEN & data & FAST) adds the same
* again in fast mode.  W, AS, AD, PS and PD of each waffle device come from the
* waffle function (layout/waffle.py) with the rule table (layout/rules.py):
* the line above each device names its gate counts; pytest checks the numbers.
* Drain = the openings of the checkerboard's colour with the smaller junction
* (for 2 x 2: the four edge-centre openings), on DL/DLB; source on VSS.
* Ports: DL DLB D WDEN FAST VSS VDDP
.subckt writedrv DL DLB D WDEN FAST VSS VDDP
* complements of WDEN, D and FAST for the NOR gates
XI1N wdenb WDEN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1P wdenb WDEN VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XI2N dn    D    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XI2P dn    D    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XI3N fastb FAST VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XI3P fastb FAST VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
* g1 = NOR2(wdenb, dn) = WDEN & D: pulls DLB low to write a 1
XG1NA g1 wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG1NB g1 dn    VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG1PA g1a wdenb VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
XG1PB g1  dn    g1a  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
* g0 = NOR2(wdenb, D) = WDEN & !D: pulls DL low to write a 0
XG0NA g0 wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG0NB g0 D     VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XG0PA g0a wdenb VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
XG0PB g0  D     g0a  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
* g1f = NOR3(wdenb, dn, fastb) = WDEN & D & FAST (leg 2)
XH1NA g1f wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH1NB g1f dn    VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH1NC g1f fastb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH1PA h1a wdenb VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH1PB h1b dn    h1a  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH1PC g1f fastb h1b  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
* g0f = NOR3(wdenb, D, fastb) = WDEN & !D & FAST (leg 2)
XH0NA g0f wdenb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH0NB g0f D     VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH0NC g0f fastb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XH0PA h0a wdenb VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH0PB h0b D     h0a  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XH0PC g0f fastb h0b  VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
* waffle pull-downs, 2 x 2 gate segments each: W = 4.16u, the smallest true
* waffle, enough to pull a data line and its bitline (about 40 fF) low well
* inside a write at ss.  Each gate crossing sits in an Activ hole (no bent gate
* over active), which makes the drain junction larger than a folded device's
* of equal W (1.3 times the area of ng = 4).
* waffle hg=2 vg=2
XW1  DLB g1  VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
* waffle hg=2 vg=2
XW0  DL  g0  VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
* waffle hg=2 vg=2
XW1F DLB g1f VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
* waffle hg=2 vg=2
XW0F DL  g0f VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
.ends writedrv
