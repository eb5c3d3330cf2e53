* Test fixture for tests/test_waffle.py: the netlist form that
* spice/writedrv.sp uses for its waffle devices.  The numbers were typed
* out by layout/waffle.py (python3 layout/waffle.py HG VG 0.13u).
.subckt waffle_sample dl dlb we vss
* waffle pull-downs below; this line is prose, not a marker
* waffle hg=4 vg=4
XMdl dl we vss vss sg13_lv_nmos w=14.24u l=0.13u as=3.4804p ad=3.3904p ps=28.8u pd=27.6u
* waffle hg=2 vg=4
XMdlb dlb we vss vss sg13_lv_nmos
+ w=7.72u l=0.13u
+ as=1.9742p ad=1.8842p ps=16.86u pd=15.66u $ drain on dlb
* waffle hg=3 vg=3
XMx dl dlb vss vss sg13_lv_nmos w = 8.46u l = 0.13u as=2.09385p ad=2.09385p ps=17.52u pd=17.52u
XMtie vss vss vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends waffle_sample
