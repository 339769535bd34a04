v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_ota: OTA input pair OA/OB of the balind common-mode loop (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_nmos.sym; xschem/netlist.sh writes
cells/quad_ota.spice from it. Port order (sim_pinnumber): mirror vp cm_shift vl_shift tail vss.} -300 -380 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=cm_shift}
N 20 -30 20 -50 {lab=mirror}
N 20 30 20 50 {lab=tail}
N 20 0 80 0 {lab=vss}
N 340 0 360 0 {lab=vl_shift}
N 300 -30 300 -50 {lab=vp}
N 300 30 300 50 {lab=tail}
N 300 0 240 0 {lab=vss}
N -300 -150 -240 -150 {lab=mirror}
N -300 -90 -240 -90 {lab=vp}
N -300 -30 -240 -30 {lab=cm_shift}
N -300 30 -240 30 {lab=vl_shift}
N -300 90 -240 90 {lab=tail}
N -300 150 -240 150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=OA
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 1 {name=OB
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -300 -150 0 1 {name=p1 lab=mirror sim_pinnumber=1}
C {iopin.sym} -300 -90 0 1 {name=p2 lab=vp sim_pinnumber=2}
C {iopin.sym} -300 -30 0 1 {name=p3 lab=cm_shift sim_pinnumber=3}
C {iopin.sym} -300 30 0 1 {name=p4 lab=vl_shift sim_pinnumber=4}
C {iopin.sym} -300 90 0 1 {name=p5 lab=tail sim_pinnumber=5}
C {iopin.sym} -300 150 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=cm_shift}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 2 0 {name=l5 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} 300 -50 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} 300 50 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -150 2 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -240 -90 2 0 {name=l10 sig_type=std_logic lab=vp}
C {lab_pin.sym} -240 -30 2 0 {name=l11 sig_type=std_logic lab=cm_shift}
C {lab_pin.sym} -240 30 2 0 {name=l12 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} -240 90 2 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -240 150 2 0 {name=l14 sig_type=std_logic lab=vss}
