* MIYO 6T bitcell, sg13_lv, drawn under logic rules (about 3.1 um x 1.6 um).
* Cell ratio pull-down/pass = 0.42/0.30 = 1.4 for read stability at fs;
* pull-up minimum width so the pass gate overpowers it on a write at sf.
* Ports: BL BLB WL VDD VSS.  Storage nodes: Q (true side, on BL), QB.
.subckt bitcell BL BLB WL VDD VSS
* pass gates: minimum-ish width, sets the read current (bitline slope)
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* pull-downs: 1.4 x the pass gate so a read cannot flip the cell
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* pull-ups: the kit's minimum width; weak against the pass gate on a write
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends bitcell
