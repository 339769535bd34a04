* A PMOS capacitor with a garbled width
.subckt block inp inn vdd vss
XCC1 g1 inn g1 g1 sg13_lv_pmos w=2x4u l=4u ng=2 m=1
.ends
