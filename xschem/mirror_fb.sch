v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_fb: level-shift follower FB on vl of balind (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/mirror_fb.spice from it. Port order (sim_pinnumber): vdd vl vl_shift vss.} -300 -300 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vl}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=vl_shift}
N 20 0 80 0 {lab=vss}
N -300 -90 -240 -90 {lab=vdd}
N -300 -30 -240 -30 {lab=vl}
N -300 30 -240 30 {lab=vl_shift}
N -300 90 -240 90 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=FB
l=4u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -300 -90 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -300 -30 0 1 {name=p2 lab=vl sim_pinnumber=2}
C {iopin.sym} -300 30 0 1 {name=p3 lab=vl_shift sim_pinnumber=3}
C {iopin.sym} -300 90 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vl}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -90 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -30 2 0 {name=l6 sig_type=std_logic lab=vl}
C {lab_pin.sym} -240 30 2 0 {name=l7 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} -240 90 2 0 {name=l8 sig_type=std_logic lab=vss}
