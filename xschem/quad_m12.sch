v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_m12: input pair M1/M2 of the balind active inductor quad (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/quad_m12.spice from it. Port order (sim_pinnumber): inp inn g1 g2 s1 s2 vss.} -100 -180 0 0 0.2 0.2 {}
N 20 -80 20 -30 {lab=inp}
N -60 -80 20 -80 {lab=inp}
N 220 -80 220 -30 {lab=inn}
N 220 -80 300 -80 {lab=inn}
N -60 0 -20 0 {lab=g1}
N 260 0 300 0 {lab=g2}
N 20 30 20 80 {lab=s1}
N -60 80 20 80 {lab=s1}
N 220 30 220 80 {lab=s2}
N 220 80 300 80 {lab=s2}
N 20 0 120 0 {lab=vss}
N 120 0 220 0 {lab=vss}
N 120 0 120 120 {lab=vss}
N -60 120 120 120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 1 {name=M2
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -60 -80 0 1 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} 300 -80 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -60 0 0 1 {name=p3 lab=g1 sim_pinnumber=3}
C {iopin.sym} 300 0 0 0 {name=p4 lab=g2 sim_pinnumber=4}
C {iopin.sym} -60 80 0 1 {name=p5 lab=s1 sim_pinnumber=5}
C {iopin.sym} 300 80 0 0 {name=p6 lab=s2 sim_pinnumber=6}
C {iopin.sym} -60 120 0 1 {name=p7 lab=vss sim_pinnumber=7}
