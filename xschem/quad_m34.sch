v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_m34: cross-coupled pair M3/M4 of the balind active inductor quad (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/quad_m34.spice from it. Port order (sim_pinnumber): s1 s2 vss.} -100 -180 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=s1}
N 20 -80 20 -60 {lab=s1}
N -100 -80 20 -80 {lab=s1}
N 220 -50 220 -30 {lab=s2}
N 220 -80 220 -50 {lab=s2}
N 220 -80 340 -80 {lab=s2}
N 60 0 100 0 {lab=s2}
N 100 -50 100 0 {lab=s2}
N 100 -50 220 -50 {lab=s2}
N 140 0 180 0 {lab=s1}
N 140 -60 140 0 {lab=s1}
N 20 -60 140 -60 {lab=s1}
N 20 30 20 120 {lab=vss}
N 220 30 220 120 {lab=vss}
N -100 120 -60 120 {lab=vss}
N -60 0 20 0 {lab=vss}
N -60 0 -60 120 {lab=vss}
N 220 0 300 0 {lab=vss}
N 300 0 300 120 {lab=vss}
N -60 120 20 120 {lab=vss}
N 20 120 220 120 {lab=vss}
N 220 120 300 120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 1 {name=M3
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=s1 sim_pinnumber=1}
C {iopin.sym} 340 -80 0 0 {name=p2 lab=s2 sim_pinnumber=2}
C {iopin.sym} -100 120 0 1 {name=p3 lab=vss sim_pinnumber=3}
