v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_m1r: replica device M1R of the balind bias (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/mirror_m1r.spice from it. Port order (sim_pinnumber): vdd vg vb3 vss.} -300 -300 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vg}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=vb3}
N 20 0 80 0 {lab=vss}
N -300 -90 -240 -90 {lab=vdd}
N -300 -30 -240 -30 {lab=vg}
N -300 30 -240 30 {lab=vb3}
N -300 90 -240 90 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1R
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -300 -90 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -300 -30 0 1 {name=p2 lab=vg sim_pinnumber=2}
C {iopin.sym} -300 30 0 1 {name=p3 lab=vb3 sim_pinnumber=3}
C {iopin.sym} -300 90 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -90 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -30 2 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} -240 30 2 0 {name=l7 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -240 90 2 0 {name=l8 sig_type=std_logic lab=vss}
