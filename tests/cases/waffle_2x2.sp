* Lone 2 x 2 waffle NMOS, the write driver's pull-down, for DRC and LVS of
* the waffle generator (layout/waffle_cell.py).  Hand-written; the numbers
* are waffle(2, 2) of layout/waffle.py, and tests/test_waffle.py checks them.
.subckt waffle_2x2 D G S
* waffle hg=2 vg=2
XM D G S S sg13_lv_nmos w=4.16u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
.ends waffle_2x2
