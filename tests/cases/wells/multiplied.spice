* A PMOS capacitor with m=2
.subckt block inp inn vdd vss
XCC1 g1 inn g1 g1 sg13_lv_pmos w=24u l=4u ng=2 m=2
.ends
