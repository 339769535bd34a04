* Cross-coupled pair with 8 kOhm source degeneration, a loop gain below one and one state
.subckt toy_latch vdd vss
XMA s1 s2 sa vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB s2 s1 sb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RA vdd s1 10k
RB vdd s2 10k
RSA sa vss 8k
RSB sb vss 8k
.ends
