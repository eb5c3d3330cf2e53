* MIYO power header
.subckt header HW_N HM_N VDD VDDP
* weak leg, on first to limit the inrush
* 2u brings VDDP (about 1 pF) within 10% of VDD in one 10 ns period at ss and fs, hot
XW VDDP HW_N VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
* main leg, holds the droop under 5% of VDD during an access
* Its off-leakage is about a fifth of the sleep current, behind the array's
* and the sequencer's.
XM VDDP HM_N VDD VDD sg13_lv_pmos w=40.0u l=0.13u ng=20
.ends header
