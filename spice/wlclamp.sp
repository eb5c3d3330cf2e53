* MIYO wordline clamp
.subckt wlclamp WL CLAMP VSS
* CLAMP comes from VDD, so WL stays low while VDDP is off or too low for logic.
* Small: it only fights leakage and the collapsing driver, and adds about 0.5 fF to WL.
XC WL CLAMP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends wlclamp
