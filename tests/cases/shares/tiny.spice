* Three devices for the shift tests
.subckt tiny a b vg vdd vss
XN1 a vg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XD1 b b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 a b vdd vdd sg13_lv_pmos w=4u
+ l=0.2u ng=2 m=1
.ends
