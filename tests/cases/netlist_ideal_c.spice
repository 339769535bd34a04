* Active inductor with an ideal capacitor in place of CC1
.subckt active_inductor inp inn vg vctrl vl vdd vss
XMS1 inp vp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XMS2 inn vp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM1 inp g1 s1 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM2 inn g2 s2 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM3 s1 g3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XM4 s2 g4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
CC1 inn g1 200f
XCC2 inp g2 inp inp sg13_lv_pmos w=40u l=2u ng=8 m=1
XM3R vb3 vb3 vss vss sg13_lv_nmos w=8.0u l=0.13u ng=2 m=1
XRS1 inp vss cm vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1
.ends
