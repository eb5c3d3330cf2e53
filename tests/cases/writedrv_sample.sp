* Test fixture for tests/test_waffle.py: the netlist form that
* spice/writedrv.sp uses for its waffle devices.  The numbers were typed
* out by layout/waffle.py (python3 layout/waffle.py HG VG 0.13u).
.subckt waffle_sample dl dlb we vss
* waffle pull-downs below; this line is prose, not a marker
* waffle hg=4 vg=4
XMdl dl we vss vss sg13_lv_nmos w=16.64u l=0.13u as=1.7012p ad=1.6112p ps=20.88u pd=19.68u
* waffle hg=2 vg=4
XMdlb dlb we vss vss sg13_lv_nmos
+ w=8.92u l=0.13u
+ as=1.0096p ad=0.9196p ps=12.4u pd=11.2u $ drain on dlb
* waffle hg=3 vg=3
XMx dl dlb vss vss sg13_lv_nmos w = 9.81u l = 0.13u as=1.0368p ad=1.0368p ps=12.69u pd=12.69u
XMtie vss vss vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends waffle_sample
