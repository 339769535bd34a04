* Block with an m=2 capacitor
.subckt active_inductor inp inn vg vctrl vl vdd vss
XM1 inp g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
C1 s1 vss 10f m=2
.ends
