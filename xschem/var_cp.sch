v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {var_cp: compensation capacitor CP on vp of balind (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_pmos.sym; xschem/netlist.sh writes
cells/var_cp.spice from it. Port order (sim_pinnumber): vp vdd.} -300 -300 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vp}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=vdd}
N 20 0 80 0 {lab=vdd}
N -300 -30 -240 -30 {lab=vp}
N -300 30 -240 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=CP
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} -300 -30 0 1 {name=p1 lab=vp sim_pinnumber=1}
C {iopin.sym} -300 30 0 1 {name=p2 lab=vdd sim_pinnumber=2}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -30 2 0 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} -240 30 2 0 {name=l6 sig_type=std_logic lab=vdd}
