* MIYO power header: PMOS from VDD to the periphery's VDDP, in two legs that the
* wake sequencer turns on one after the other to limit the inrush.
* Weak leg (HW_N, step 1): must bring VDDP, about 1 pF with the 32 bitlines and
* the DL nodes that precharge ties to it, within 10% of VDD in one 10 ns period
* at ss and fs, hot: about 2 um.
* Main leg (HM_N, step 2): holds VDDP's droop under 5% of VDD during an access;
* 40 um, its off-leakage the largest part of the sleep current.
* Ports: HW_N HM_N VDD VDDP
.subckt header HW_N HM_N VDD VDDP
XW VDDP HW_N VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XM VDDP HM_N VDD VDD sg13_lv_pmos w=40.0u l=0.13u ng=20
.ends header
