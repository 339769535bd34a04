* Two PMOS capacitors, one with its well on a port
.subckt block inp inn vg vdd vss
XCC1 g1 inn g1 g1 sg13_lv_pmos w=24u l=4u ng=2 m=1
XCC2 inp g2 inp inp sg13_lv_pmos w=10u l=1u ng=1 m=1
XMS1 inp vp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM1 inp g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends
