* Deliberately wrong copy of waffle_2x2.sp (w=4.00u, not 4.16u): the mismatch
* case of tests/test_lvs.py, which layout/lvs.py must refuse.  The rest is
* the lone 2 x 2 waffle NMOS for DRC and LVS of
* the waffle generator (layout/waffle_cell.py).  Hand-written; the numbers
* are waffle(2, 2) of layout/waffle.py, and tests/test_waffle.py checks them.
.subckt waffle_2x2 D G S
XM D G S S sg13_lv_nmos w=4.00u l=0.13u ng=1 as=1.1266p ad=1.0366p ps=9.96u pd=8.76u
.ends waffle_2x2
