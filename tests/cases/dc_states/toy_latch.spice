* Toy latch: two cross-coupled NMOS with 10 kOhm loads
.subckt toy_latch vdd vss
XMA s1 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RA vdd s1 10k
RB vdd s2 10k
.ends
