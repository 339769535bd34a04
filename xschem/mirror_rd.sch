v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_rd: port loss resistors RD1/RD2 of balind (IHP SG13G2).
Reads the kit symbols sg13g2_pr/sg13_lv_pmos.sym; xschem/netlist.sh writes
cells/mirror_rd.spice from it. Port order (sim_pinnumber): inp inn dmid vb3 vdd.} -300 -340 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=vb3}
N 20 -30 20 -50 {lab=dmid}
N 20 30 20 50 {lab=inp}
N 20 0 80 0 {lab=vdd}
N 340 0 360 0 {lab=vb3}
N 300 -30 300 -50 {lab=dmid}
N 300 30 300 50 {lab=inn}
N 300 0 240 0 {lab=vdd}
N -300 -120 -240 -120 {lab=inp}
N -300 -60 -240 -60 {lab=inn}
N -300 0 -240 0 {lab=dmid}
N -300 60 -240 60 {lab=vb3}
N -300 120 -240 120 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=RD1
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=RD2
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -300 0 0 1 {name=p3 lab=dmid sim_pinnumber=3}
C {iopin.sym} -300 60 0 1 {name=p4 lab=vb3 sim_pinnumber=4}
C {iopin.sym} -300 120 0 1 {name=p5 lab=vdd sim_pinnumber=5}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 2 0 {name=l5 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 300 -50 0 0 {name=l6 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 300 50 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -120 2 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 -60 2 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} -240 0 2 0 {name=l11 sig_type=std_logic lab=dmid}
C {lab_pin.sym} -240 60 2 0 {name=l12 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -240 120 2 0 {name=l13 sig_type=std_logic lab=vdd}
