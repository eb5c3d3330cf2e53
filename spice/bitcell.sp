* MIYO 6T bitcell, logic rules
.subckt bitcell BL BLB WL VDD VSSA VSS
* pass gates, 0.30u: they set the read current
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* pull-downs at 1.4 x the pass gate, so a read at fs cannot flip the cell
* Their sources sit on the array's own ground VSSA, their bodies on the
* substrate, so a raised VSSA in sleep back-biases them.
XPD1 Q  QB VSSA VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPD2 QB Q  VSSA VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* pull-ups at the kit's minimum width, so the pass gate wins a write at sf
* Four times the minimum length: the off pull-ups were the array's largest
* sleep path (0.146 uA at ff, 85 C), and the write had 4.7 ns to spare.
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.52u ng=1
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.52u ng=1
.ends bitcell
