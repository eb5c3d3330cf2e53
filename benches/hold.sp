* MIYO hold: the bitcell's hold noise margin in sleep
* Typed out by benches/gen_benches.py from spice/bitcell.sp: do not edit.
* Each of the cell's devices once, with the loop broken: the Q side is
* driven from QB at vin, the QB side from Q at vin, wordline low.
VDD vdd 0 {vdd}
VVSSA vssa 0 350m
VWL wl 0 0
VBL bl 0 60m
VBLB blb 0 60m
VSWEEP sweep 0 0
BIN vin 0 V = {vdd} * V(sweep)
* Q side
XPG1 bl wl qa 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XPD1 qa vin vssa 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
XPU1 qa vin vdd vdd sg13_lv_pmos w=0.15u l=0.52u ng=1
* QB side
XPG2 blb wl qb 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XPD2 qb vin vssa 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
XPU2 qb vin vdd vdd sg13_lv_pmos w=0.15u l=0.52u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VSWEEP 0 1 0.002
wrdata hold.dat v(vin) v(qa) v(qb) v(vdd)
.endc
.end
