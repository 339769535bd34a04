* Devices that the shift must refuse
.subckt bad a b vg vdd vss
XTWICE a vg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XTWICE b vg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XNOGATE a sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XGARBLED a vg vss vss sg13_lv_nmos w=2u l=about0.5u ng=1 m=1
.ends
