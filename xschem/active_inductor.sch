v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {active_inductor: transistor-only differential active inductor of balind (IHP SG13G2).
R_S (RS1, RS2) senses the common mode at cm; R_D (RD1, RD2) is the port loss, its midpoint dmid tied to nothing else.
xschem/netlist.sh writes cells/active_inductor.spice from it. Port order (sim_pinnumber): inp inn vg vctrl vl vdd vss.} -520 -760 0 0 0.3 0.3 {}
T {Gyrator pair} -60 -600 0 0 0.25 0.25 {}
T {C_C, R_G and varactors} 640 -600 0 0 0.25 0.25 {}
T {C_B and R_B} 1340 -600 0 0 0.25 0.25 {}
T {Port loss} 2040 -600 0 0 0.25 0.25 {}
T {Sense and level shift} 640 230 0 0 0.25 0.25 {}
T {OTA} 1340 230 0 0 0.25 0.25 {}
T {Compensation} 2040 430 0 0 0.25 0.25 {}
T {Ports} -520 -600 0 0 0.4 0.4 {}
T {Core} -60 -660 0 0 0.4 0.4 {}
T {Bias reference} -60 160 0 0 0.4 0.4 {}
T {Common-mode loop} 640 160 0 0 0.4 0.4 {}
N -20 -500 -40 -500 {lab=vp}
N 20 -470 20 -450 {lab=inp}
N 20 -530 20 -550 {lab=vdd}
N 20 -500 80 -500 {lab=vdd}
N 340 -500 360 -500 {lab=vp}
N 300 -470 300 -450 {lab=inn}
N 300 -530 300 -550 {lab=vdd}
N 300 -500 240 -500 {lab=vdd}
N -20 -300 -40 -300 {lab=g1}
N 20 -330 20 -350 {lab=inp}
N 20 -270 20 -250 {lab=s1}
N 20 -300 80 -300 {lab=vss}
N 340 -300 360 -300 {lab=g2}
N 300 -330 300 -350 {lab=inn}
N 300 -270 300 -250 {lab=s2}
N 300 -300 240 -300 {lab=vss}
N -20 -100 -40 -100 {lab=g3}
N 20 -130 20 -150 {lab=s1}
N 20 -70 20 -50 {lab=vss}
N 20 -100 80 -100 {lab=vss}
N 340 -100 360 -100 {lab=g4}
N 300 -130 300 -150 {lab=s2}
N 300 -70 300 -50 {lab=vss}
N 300 -100 240 -100 {lab=vss}
N 680 -500 660 -500 {lab=inn}
N 720 -470 720 -450 {lab=g1}
N 720 -530 720 -550 {lab=g1}
N 720 -500 780 -500 {lab=g1}
N 1040 -500 1060 -500 {lab=inp}
N 1000 -470 1000 -450 {lab=g2}
N 1000 -530 1000 -550 {lab=g2}
N 1000 -500 940 -500 {lab=g2}
N 680 -300 660 -300 {lab=vss}
N 720 -270 720 -250 {lab=g1}
N 720 -330 720 -350 {lab=vg}
N 720 -300 780 -300 {lab=vg}
N 1040 -300 1060 -300 {lab=vss}
N 1000 -270 1000 -250 {lab=g2}
N 1000 -330 1000 -350 {lab=vg}
N 1000 -300 940 -300 {lab=vg}
N 1380 -500 1360 -500 {lab=g3}
N 1420 -470 1420 -450 {lab=s2}
N 1420 -530 1420 -550 {lab=s2}
N 1420 -500 1480 -500 {lab=s2}
N 1740 -500 1760 -500 {lab=g4}
N 1700 -470 1700 -450 {lab=s1}
N 1700 -530 1700 -550 {lab=s1}
N 1700 -500 1640 -500 {lab=s1}
N 1380 -300 1360 -300 {lab=vbr}
N 1420 -330 1420 -350 {lab=g3}
N 1420 -270 1420 -250 {lab=vb3}
N 1420 -300 1480 -300 {lab=vss}
N 1740 -300 1760 -300 {lab=vbr}
N 1700 -330 1700 -350 {lab=g4}
N 1700 -270 1700 -250 {lab=vb3}
N 1700 -300 1640 -300 {lab=vss}
N 680 -100 660 -100 {lab=vctrl}
N 720 -130 720 -150 {lab=s1}
N 720 -70 720 -50 {lab=s1}
N 720 -100 780 -100 {lab=vss}
N 1040 -100 1060 -100 {lab=vctrl}
N 1000 -130 1000 -150 {lab=s2}
N 1000 -70 1000 -50 {lab=s2}
N 1000 -100 940 -100 {lab=vss}
N -20 300 -40 300 {lab=vg}
N 20 270 20 250 {lab=nref}
N 20 330 20 350 {lab=vss}
N 20 300 80 300 {lab=vss}
N -20 500 -40 500 {lab=vb3}
N 20 470 20 450 {lab=vb3}
N 20 530 20 550 {lab=vss}
N 20 500 80 500 {lab=vss}
N 680 300 660 300 {lab=vss}
N 720 330 720 350 {lab=inp}
N 720 270 720 250 {lab=cm}
N 720 300 780 300 {lab=vdd}
N 1040 300 1060 300 {lab=vss}
N 1000 330 1000 350 {lab=inn}
N 1000 270 1000 250 {lab=cm}
N 1000 300 940 300 {lab=vdd}
N 680 500 660 500 {lab=cm}
N 720 470 720 450 {lab=vdd}
N 720 530 720 550 {lab=cm_shift}
N 720 500 780 500 {lab=vss}
N 1040 500 1060 500 {lab=vl}
N 1000 470 1000 450 {lab=vdd}
N 1000 530 1000 550 {lab=vl_shift}
N 1000 500 940 500 {lab=vss}
N 680 700 660 700 {lab=vb3}
N 720 670 720 650 {lab=cm_shift}
N 720 730 720 750 {lab=vss}
N 720 700 780 700 {lab=vss}
N 1040 700 1060 700 {lab=vb3}
N 1000 670 1000 650 {lab=vl_shift}
N 1000 730 1000 750 {lab=vss}
N 1000 700 940 700 {lab=vss}
N 1380 500 1360 500 {lab=cm_shift}
N 1420 470 1420 450 {lab=mirror}
N 1420 530 1420 550 {lab=tail}
N 1420 500 1480 500 {lab=vss}
N 1740 500 1760 500 {lab=vl_shift}
N 1700 470 1700 450 {lab=vp}
N 1700 530 1700 550 {lab=tail}
N 1700 500 1640 500 {lab=vss}
N 1380 300 1360 300 {lab=mirror}
N 1420 330 1420 350 {lab=mirror}
N 1420 270 1420 250 {lab=vdd}
N 1420 300 1480 300 {lab=vdd}
N 1740 300 1760 300 {lab=mirror}
N 1700 330 1700 350 {lab=vp}
N 1700 270 1700 250 {lab=vdd}
N 1700 300 1640 300 {lab=vdd}
N 1540 700 1520 700 {lab=vb3}
N 1580 670 1580 650 {lab=tail}
N 1580 730 1580 750 {lab=vss}
N 1580 700 1640 700 {lab=vss}
N 2080 500 2060 500 {lab=vp}
N 2120 470 2120 450 {lab=vdd}
N 2120 530 2120 550 {lab=vdd}
N 2120 500 2180 500 {lab=vdd}
N -500 -500 -440 -500 {lab=inp}
N -500 -440 -440 -440 {lab=inn}
N -500 -380 -440 -380 {lab=vg}
N -500 -320 -440 -320 {lab=vctrl}
N -500 -260 -440 -260 {lab=vl}
N -500 -200 -440 -200 {lab=vdd}
N -500 -140 -440 -140 {lab=vss}
N 180 300 160 300 {lab=vg}
N 220 270 220 250 {lab=nref}
N 220 330 220 350 {lab=vss}
N 220 300 280 300 {lab=vss}
N -20 700 -40 700 {lab=nref}
N 20 670 20 650 {lab=vdd}
N 20 730 20 750 {lab=nref}
N 20 700 80 700 {lab=vdd}
N 180 700 160 700 {lab=nref}
N 220 670 220 650 {lab=vdd}
N 220 730 220 750 {lab=vb3}
N 220 700 280 700 {lab=vdd}
N 380 700 360 700 {lab=nref}
N 420 670 420 650 {lab=vdd}
N 420 730 420 750 {lab=vbr}
N 420 700 480 700 {lab=vdd}
N 380 500 360 500 {lab=vbr}
N 420 470 420 450 {lab=vbr}
N 420 530 420 550 {lab=vb3}
N 420 500 480 500 {lab=vss}
N 2080 -500 2060 -500 {lab=vb3}
N 2120 -470 2120 -450 {lab=inp}
N 2120 -530 2120 -550 {lab=dmid}
N 2120 -500 2180 -500 {lab=vdd}
N 2440 -500 2460 -500 {lab=vb3}
N 2400 -470 2400 -450 {lab=inn}
N 2400 -530 2400 -550 {lab=dmid}
N 2400 -500 2340 -500 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MS1
l=0.13u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -500 0 1 {name=MS2
l=0.13u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 1 {name=M2
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3
l=0.13u
w=56u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 1 {name=M4
l=0.13u
w=56u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=CC1
l=4u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -500 0 1 {name=CC2
l=4u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=RG1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -300 0 1 {name=RG2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=CB1
l=3u
w=52u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -500 0 1 {name=CB2
l=3u
w=52u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=RB1
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -300 0 1 {name=RB2
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=CV1
l=1u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -100 0 1 {name=CV2
l=1u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M3R
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=RS1
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 300 0 1 {name=RS2
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=RD1
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -500 0 1 {name=RD2
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=FA
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 500 0 1 {name=FB
l=4u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=SA
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 700 0 1 {name=SB
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=OA
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 500 0 1 {name=OB
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=LA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 300 0 1 {name=LB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=OT
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=CP
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -500 0 0 {name=l1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -450 2 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -550 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -500 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -500 2 0 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 300 -450 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -550 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -300 0 0 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -350 2 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -250 2 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 -300 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -300 2 0 {name=l13 sig_type=std_logic lab=g2}
C {lab_pin.sym} 300 -350 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -250 0 0 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 240 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -100 0 0 {name=l17 sig_type=std_logic lab=g3}
C {lab_pin.sym} 20 -150 2 0 {name=l18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -50 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -100 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -100 2 0 {name=l21 sig_type=std_logic lab=g4}
C {lab_pin.sym} 300 -150 0 0 {name=l22 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 -50 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -500 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 -450 2 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 720 -550 2 0 {name=l27 sig_type=std_logic lab=g1}
C {lab_pin.sym} 780 -500 2 0 {name=l28 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 -500 2 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 -450 0 0 {name=l30 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1000 -550 0 0 {name=l31 sig_type=std_logic lab=g2}
C {lab_pin.sym} 940 -500 0 0 {name=l32 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -250 2 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 720 -350 2 0 {name=l35 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 -300 2 0 {name=l36 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1060 -300 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -250 0 0 {name=l38 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1000 -350 0 0 {name=l39 sig_type=std_logic lab=vg}
C {lab_pin.sym} 940 -300 0 0 {name=l40 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1360 -500 0 0 {name=l41 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1420 -450 2 0 {name=l42 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 -550 2 0 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 -500 2 0 {name=l44 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1760 -500 2 0 {name=l45 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1700 -450 0 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1700 -550 0 0 {name=l47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1640 -500 0 0 {name=l48 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1360 -300 0 0 {name=l49 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1420 -350 2 0 {name=l50 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1420 -250 2 0 {name=l51 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1480 -300 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -300 2 0 {name=l53 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1700 -350 0 0 {name=l54 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1700 -250 0 0 {name=l55 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1640 -300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -100 0 0 {name=l57 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 -150 2 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 -50 2 0 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 780 -100 2 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -100 2 0 {name=l61 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1000 -150 0 0 {name=l62 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1000 -50 0 0 {name=l63 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 300 0 0 {name=l65 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 250 2 0 {name=l66 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 350 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 500 0 0 {name=l69 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 450 2 0 {name=l70 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 550 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 500 2 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 350 2 0 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 250 2 0 {name=l75 sig_type=std_logic lab=cm}
C {lab_pin.sym} 780 300 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 350 0 0 {name=l78 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 250 0 0 {name=l79 sig_type=std_logic lab=cm}
C {lab_pin.sym} 940 300 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 500 0 0 {name=l81 sig_type=std_logic lab=cm}
C {lab_pin.sym} 720 450 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 550 2 0 {name=l83 sig_type=std_logic lab=cm_shift}
C {lab_pin.sym} 780 500 2 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 500 2 0 {name=l85 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1000 450 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 550 0 0 {name=l87 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} 940 500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 700 0 0 {name=l89 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 720 650 2 0 {name=l90 sig_type=std_logic lab=cm_shift}
C {lab_pin.sym} 720 750 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 700 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 700 2 0 {name=l93 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1000 650 0 0 {name=l94 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} 1000 750 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 500 0 0 {name=l97 sig_type=std_logic lab=cm_shift}
C {lab_pin.sym} 1420 450 2 0 {name=l98 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 550 2 0 {name=l99 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 500 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 500 2 0 {name=l101 sig_type=std_logic lab=vl_shift}
C {lab_pin.sym} 1700 450 0 0 {name=l102 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1700 550 0 0 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1640 500 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 300 0 0 {name=l105 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 350 2 0 {name=l106 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 250 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 300 2 0 {name=l109 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1700 350 0 0 {name=l110 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1700 250 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 300 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l113 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1580 650 2 0 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 750 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 700 2 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 500 0 0 {name=l117 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2120 450 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 550 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 500 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -500 2 0 {name=l121 sig_type=std_logic lab=inp}
C {lab_pin.sym} -440 -440 2 0 {name=l122 sig_type=std_logic lab=inn}
C {lab_pin.sym} -440 -380 2 0 {name=l123 sig_type=std_logic lab=vg}
C {lab_pin.sym} -440 -320 2 0 {name=l124 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -440 -260 2 0 {name=l125 sig_type=std_logic lab=vl}
C {lab_pin.sym} -440 -200 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -140 2 0 {name=l127 sig_type=std_logic lab=vss}
C {iopin.sym} -500 -500 0 1 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} -500 -440 0 1 {name=p2 lab=inn sim_pinnumber=2}
C {ipin.sym} -500 -380 0 0 {name=p3 lab=vg sim_pinnumber=3}
C {ipin.sym} -500 -320 0 0 {name=p4 lab=vctrl sim_pinnumber=4}
C {ipin.sym} -500 -260 0 0 {name=p5 lab=vl sim_pinnumber=5}
C {iopin.sym} -500 -200 0 1 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -500 -140 0 1 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MRL
l=2u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP0
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MP1
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MP2
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MX
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 300 0 0 {name=l200 sig_type=std_logic lab=vg}
C {lab_pin.sym} 220 250 2 0 {name=l201 sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 350 2 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 700 0 0 {name=l204 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 650 2 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 750 2 0 {name=l206 sig_type=std_logic lab=nref}
C {lab_pin.sym} 80 700 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 700 0 0 {name=l208 sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 650 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 750 2 0 {name=l210 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 280 700 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 700 0 0 {name=l212 sig_type=std_logic lab=nref}
C {lab_pin.sym} 420 650 2 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 750 2 0 {name=l214 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 480 700 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 500 0 0 {name=l216 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 420 450 2 0 {name=l217 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 420 550 2 0 {name=l218 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 480 500 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 -500 0 0 {name=l220 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2120 -450 2 0 {name=l221 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 -550 2 0 {name=l222 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 2180 -500 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 -500 2 0 {name=l224 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2400 -450 0 0 {name=l225 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2400 -550 0 0 {name=l226 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 2340 -500 0 0 {name=l227 sig_type=std_logic lab=vdd}
