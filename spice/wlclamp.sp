* MIYO wordline clamp: holds WL at VSS while CLAMP (VDD domain, from the wake
* sequencer) is high, i.e. while the header is off or VDDP is still too low for
* logic.  It only fights leakage and the collapsing driver, so it is small;
* its drain adds about 0.5 fF to the wordline.
* Ports: WL CLAMP VSS
.subckt wlclamp WL CLAMP VSS
XC WL CLAMP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends wlclamp
