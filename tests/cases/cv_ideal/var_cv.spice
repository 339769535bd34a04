* Varactor cell with ideal capacitors of 100 fF in place of the devices
.subckt var_cv s1 s2 vctrl vss
C1 s1 vctrl 100f
C2 s2 vctrl 100f
.ends
