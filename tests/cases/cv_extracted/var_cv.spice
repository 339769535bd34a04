* var_cv in the form that signoff extract writes, cut down to one device and one dummy a side
.subckt var_cv s1 s2 vctrl vss
X0 s1__label0xt0 vctrl__label2xt0 s1__label0xt0 vss__label3xt0 sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=1u pre_layout=0
X1 s1__label0xt1 s1__label0xt2 s1__label0xt1 vss__label3xt0 sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=1u pre_layout=0
X2 s2__label1xt0 vctrl__label2xt0 s2__label1xt0 vss__label3xt0 sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=1u pre_layout=0
Rw0 s1 s1__label0xt0 20
Rw1 s1 s1__label0xt1 20
Rw2 s1__label0xt1 s1__label0xt2 5
Rw3 s2 s2__label1xt0 20
Rw4 vctrl vctrl__label2xt0 10
Rw5 vss vss__label3xt0 2
Cw0 s1__label0xt0 vctrl__label2xt0 2e-15
Cw1 s1__label0xt0 vss 1e-15
.ends var_cv
