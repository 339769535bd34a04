* Netlist with another subckt name
.subckt active_inductor_v2 inp inn vg vctrl vl vdd vss
XM1 inp g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends
