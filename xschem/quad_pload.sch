v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_pload: PMOS loads M5/M6 of the balind active inductor quad (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_pmos.sym; xschem/netlist.sh writes
cells/quad_pload.spice from it. Port order (sim_pinnumber): inp inn gp1 gp2 vdd.} -100 -180 0 0 0.2 0.2 {}
N -60 -80 20 -80 {lab=vdd}
N 20 -80 120 -80 {lab=vdd}
N 120 -80 220 -80 {lab=vdd}
N 20 -80 20 -30 {lab=vdd}
N 220 -80 220 -30 {lab=vdd}
N 20 0 120 0 {lab=vdd}
N 120 0 220 0 {lab=vdd}
N 120 -80 120 0 {lab=vdd}
N -60 0 -20 0 {lab=gp1}
N 260 0 300 0 {lab=gp2}
N 20 30 20 80 {lab=inp}
N -60 80 20 80 {lab=inp}
N 220 30 220 80 {lab=inn}
N 220 80 300 80 {lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 1 {name=M6
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} -60 80 0 1 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} 300 80 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -60 0 0 1 {name=p3 lab=gp1 sim_pinnumber=3}
C {iopin.sym} 300 0 0 0 {name=p4 lab=gp2 sim_pinnumber=4}
C {iopin.sym} -60 -80 0 1 {name=p5 lab=vdd sim_pinnumber=5}
