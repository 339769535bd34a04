v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_m3r: replica diode M3R of the balind bias (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/mirror_m3r.spice from it. Port order (sim_pinnumber): vb3 vss.} -300 -300 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vb3}
N 20 -30 20 -50 {lab=vb3}
N 20 30 20 50 {lab=vss}
N 20 0 80 0 {lab=vss}
N -300 -30 -240 -30 {lab=vb3}
N -300 30 -240 30 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3R
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -300 -30 0 1 {name=p1 lab=vb3 sim_pinnumber=1}
C {iopin.sym} -300 30 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -30 2 0 {name=l5 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -240 30 2 0 {name=l6 sig_type=std_logic lab=vss}
