* Block with a wire resistor
.subckt active_inductor inp inn vg vctrl vl vdd vss
XM1 inp g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
RW1 s1 s1_wire 2.5
.ends
