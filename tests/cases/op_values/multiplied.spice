* Block with an m=2 MOS instance
.subckt active_inductor inp inn vg vctrl vl vdd vss
XM1 inp g1 s1 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=2
.ends
