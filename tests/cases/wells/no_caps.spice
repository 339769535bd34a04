* No PMOS capacitor
.subckt block inp inn vdd vss
XMS1 inp vp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
.ends
