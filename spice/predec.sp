* MIYO 2-to-4 predecoder
.subckt predec A B E Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 VDDP VSS
* input complements, each drives two NAND3s
XIAN ab A VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XIAP ab A VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XIBN bb B VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XIBP bb B VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
* output 0: ab bb E
* The NAND3 node is brought out as YB because the column mux needs both
* senses. Its 3 x 1.2u stack falls like a 0.4u inverter into 8 x 1u mux PMOS gates.
XN0A YB0 ab n0a VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN0B n0a bb n0b VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN0C n0b E  VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XP0A YB0 ab VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP0B YB0 bb VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP0C YB0 E  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
* inverter, drives four wordline-driver NAND3s or 8 x 1u mux NMOS gates
XI0N Y0 YB0 VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XI0P Y0 YB0 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
* output 1: A bb E
XN1A YB1 A  n1a VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN1B n1a bb n1b VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN1C n1b E  VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XP1A YB1 A  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP1B YB1 bb VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP1C YB1 E  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XI1N Y1 YB1 VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XI1P Y1 YB1 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
* output 2: ab B E
XN2A YB2 ab n2a VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN2B n2a B  n2b VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN2C n2b E  VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XP2A YB2 ab VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP2B YB2 B  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP2C YB2 E  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XI2N Y2 YB2 VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XI2P Y2 YB2 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
* output 3: A B E
XN3A YB3 A  n3a VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN3B n3a B  n3b VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN3C n3b E  VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XP3A YB3 A  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP3B YB3 B  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XP3C YB3 E  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XI3N Y3 YB3 VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XI3P Y3 YB3 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends predec
