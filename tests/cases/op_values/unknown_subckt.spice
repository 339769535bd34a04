* Block calling a subckt it does not define
.subckt active_inductor inp inn vg vctrl vl vdd vss
XM1 inp g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XB1 s1 vss bias_cell
.ends
