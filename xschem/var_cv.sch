v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {var_cv: varactors CV1/CV2 on s1/s2 of balind (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/var_cv.spice from it. Port order (sim_pinnumber): s1 s2 vctrl vss.} -300 -300 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vctrl}
N 20 -30 20 -50 {lab=s1}
N 20 30 20 50 {lab=s1}
N 20 0 80 0 {lab=vss}
N 340 0 360 0 {lab=vctrl}
N 300 -30 300 -50 {lab=s2}
N 300 30 300 50 {lab=s2}
N 300 0 240 0 {lab=vss}
N -300 -90 -240 -90 {lab=s1}
N -300 -30 -240 -30 {lab=s2}
N -300 30 -240 30 {lab=vctrl}
N -300 90 -240 90 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=CV1
l=1u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 1 {name=CV2
l=1u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -300 -90 0 1 {name=p1 lab=s1 sim_pinnumber=1}
C {iopin.sym} -300 -30 0 1 {name=p2 lab=s2 sim_pinnumber=2}
C {iopin.sym} -300 30 0 1 {name=p3 lab=vctrl sim_pinnumber=3}
C {iopin.sym} -300 90 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 2 0 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 -50 0 0 {name=l6 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 50 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -90 2 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} -240 -30 2 0 {name=l10 sig_type=std_logic lab=s2}
C {lab_pin.sym} -240 30 2 0 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -240 90 2 0 {name=l12 sig_type=std_logic lab=vss}
