* MIYO array footer
.subckt footer VSSA CLAMP VDD VSS
* gate inverter on VDD, so the switch follows CLAMP while VDDP is off
* Sized for its leakage (1.6 nA at ff, 85 C in sleep): the switch's gate
* moves only on entry to sleep and at wake, which the wake bench runs from
* VSSA at 350 mV.
XIP FON CLAMP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XIN FON CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* switch, on while CLAMP is low
* 32u gave 21 ohm at ff and 27 ohm at fs, and a read of the whole row lifted
* VSSA by 28.4 mV at ff in the checker; 40u leaves room under 30 mV. Minimum
* length leaks least here: 0.83 nA/um at 0.3 V, ff, 85 C, against 2.0 at 0.18u.
XSW VSSA FON VSS VSS sg13_lv_nmos w=40.0u l=0.13u ng=20
* clamp, diode-connected, sets VSSA in sleep
* Off, the switch passes under half of the array's current (12% at ff),
* so VSSA rises until this device takes the rest. A long channel tracks the
* corners best: VSSA settles near 0.26 V at ff, 85 C but near 0.20 V at ss
* and sf, 1.08 V, -40 C, where the cell's hold voltage is smallest, and its
* area keeps the clamp's own mismatch small.
XCL VSSA VSSA VSS VSS sg13_lv_nmos w=0.15u l=14.0u ng=1
.ends footer
