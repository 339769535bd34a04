v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_tail: tail device OT of the balind common-mode OTA (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/mirror_tail.spice from it. Port order (sim_pinnumber): tail vb3 vss.} -300 -300 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vb3}
N 20 -30 20 -50 {lab=tail}
N 20 30 20 50 {lab=vss}
N 20 0 80 0 {lab=vss}
N -300 -60 -240 -60 {lab=tail}
N -300 0 -240 0 {lab=vb3}
N -300 60 -240 60 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=OT
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -300 -60 0 1 {name=p1 lab=tail sim_pinnumber=1}
C {iopin.sym} -300 0 0 1 {name=p2 lab=vb3 sim_pinnumber=2}
C {iopin.sym} -300 60 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -60 2 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -240 0 2 0 {name=l6 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -240 60 2 0 {name=l7 sig_type=std_logic lab=vss}
