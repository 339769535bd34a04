v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {var_cb: PMOS capacitors CB1/CB2 (C_B) of balind (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_pmos.sym; xschem/netlist.sh writes
cells/var_cb.spice from it. Port order (sim_pinnumber): s1 s2 g3 g4 vss.} -300 -340 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=g3}
N 20 -30 20 -50 {lab=s2}
N 20 30 20 50 {lab=s2}
N 20 0 80 0 {lab=s2}
N 340 0 360 0 {lab=g4}
N 300 -30 300 -50 {lab=s1}
N 300 30 300 50 {lab=s1}
N 300 0 240 0 {lab=s1}
N -300 -120 -240 -120 {lab=s1}
N -300 -60 -240 -60 {lab=s2}
N -300 0 -240 0 {lab=g3}
N -300 60 -240 60 {lab=g4}
N -300 120 -240 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=CB1
l=3u
w=64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=CB2
l=3u
w=64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=s1 sim_pinnumber=1}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=s2 sim_pinnumber=2}
C {iopin.sym} -300 0 0 1 {name=p3 lab=g3 sim_pinnumber=3}
C {iopin.sym} -300 60 0 1 {name=p4 lab=g4 sim_pinnumber=4}
C {iopin.sym} -300 120 0 1 {name=p5 lab=vss sim_pinnumber=5}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=g3}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=s2}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=s2}
C {lab_pin.sym} 360 0 2 0 {name=l5 sig_type=std_logic lab=g4}
C {lab_pin.sym} 300 -50 0 0 {name=l6 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 50 0 0 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=s1}
C {lab_pin.sym} -240 -120 2 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} -240 -60 2 0 {name=l10 sig_type=std_logic lab=s2}
C {lab_pin.sym} -240 0 2 0 {name=l11 sig_type=std_logic lab=g3}
C {lab_pin.sym} -240 60 2 0 {name=l12 sig_type=std_logic lab=g4}
