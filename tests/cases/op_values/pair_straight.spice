* Active inductor with M1 and M2 in two ng=1 halves, none swapped
.subckt active_inductor inp inn vg vctrl vl vdd vss
XM1A inp g1 s1 vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XM1B inp g1 s1 vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XM2A inn g2 s2 vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XM2B inn g2 s2 vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMS1 inp vp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XMS2 inn vp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM3 s1 g3 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 m=1
XM4 s2 g4 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 m=1
XCC1 g1 inn g1 g1 sg13_lv_pmos w=24u l=4u ng=2 m=1
XCC2 g2 inp g2 g2 sg13_lv_pmos w=24u l=4u ng=2 m=1
XRG1 g1 vss vg vg sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XRG2 g2 vss vg vg sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XCB1 s2 g3 s2 s2 sg13_lv_pmos w=24u l=3u ng=2 m=1
XCB2 s1 g4 s1 s1 sg13_lv_pmos w=24u l=3u ng=2 m=1
XRB1 g3 vb3 vb3 vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XRB2 g4 vb3 vb3 vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCV1 s1 vctrl s1 vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XCV2 s2 vctrl s2 vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM1R vdd vg vb3 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM3R vb3 vb3 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1
XRS1 inp vss cm vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1
XRS2 inn vss cm vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1
XFA vdd cm cm_shift vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XFB vdd vl vl_shift vss sg13_lv_nmos w=4u l=0.7u ng=1 m=1
XSA cm_shift vb3 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XSB vl_shift vb3 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XOA mirror cm_shift tail vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XOB vp vl_shift tail vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XLA mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XLB vp mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XOT tail vb3 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XCP vss vp vss vss sg13_lv_nmos w=10u l=2u ng=1 m=1
.ends
