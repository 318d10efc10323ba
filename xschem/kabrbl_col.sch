v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kabrbl column: write drivers and RBL precharge} -300 -760 0 0 0.5 0.5 {}
T {Tri-state drivers: BL and BLB float while WE is low,
and hold the written word after WL falls while WE is high} -300 -690 0 0 0.25 0.25 {}
T {Stacked drivers leak little when WE parks high;
NMOS wide enough to hold BL low against a PG and the 127 other rows} 380 -560 0 0 0.2 0.2 {}
T {NMOS at L 0.26: at ss_cold it carries 3.6 times the
current of L 0.13, so a lone cell's BL falls early in the write} 380 -500 0 0 0.2 0.2 {}
T {Precharge restores 150 fF of RBL within the low phase at ss_cold.
L 0.2 carries more and leaks less than L 0.13} 980 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=P_DB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -500 -160 -500 {lab=VDD}
C {lab_pin.sym} -180 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -470 0 1 {name=l2 sig_type=std_logic lab=DB}
C {lab_pin.sym} -220 -500 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} -160 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -350 0 0 {name=N_DB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -350 -160 -350 {lab=VSS}
C {lab_pin.sym} -180 -380 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} -180 -320 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -350 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} -160 -350 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=P_WEB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -200 -160 -200 {lab=VDD}
C {lab_pin.sym} -180 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -170 0 1 {name=l10 sig_type=std_logic lab=WEB}
C {lab_pin.sym} -220 -200 0 0 {name=l11 sig_type=std_logic lab=WE}
C {lab_pin.sym} -160 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -50 0 0 {name=N_WEB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -50 -160 -50 {lab=VSS}
C {lab_pin.sym} -180 -80 0 1 {name=l13 sig_type=std_logic lab=WEB}
C {lab_pin.sym} -180 -20 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -50 0 0 {name=l15 sig_type=std_logic lab=WE}
C {lab_pin.sym} -160 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=P_BL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -500 240 -500 {lab=VDD}
C {lab_pin.sym} 220 -530 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -470 0 1 {name=l18 sig_type=std_logic lab=BL_P}
C {lab_pin.sym} 180 -500 0 0 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=P_BL_EN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -400 240 -400 {lab=VDD}
C {lab_pin.sym} 220 -430 0 1 {name=l21 sig_type=std_logic lab=BL_P}
C {lab_pin.sym} 220 -370 0 1 {name=l22 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 -400 0 0 {name=l23 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 240 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=N_BL_EN
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -250 240 -250 {lab=VSS}
C {lab_pin.sym} 220 -280 0 1 {name=l25 sig_type=std_logic lab=BL}
C {lab_pin.sym} 220 -220 0 1 {name=l26 sig_type=std_logic lab=BL_N}
C {lab_pin.sym} 180 -250 0 0 {name=l27 sig_type=std_logic lab=WE}
C {lab_pin.sym} 240 -250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=N_BL
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -150 240 -150 {lab=VSS}
C {lab_pin.sym} 220 -180 0 1 {name=l29 sig_type=std_logic lab=BL_N}
C {lab_pin.sym} 220 -120 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -150 0 0 {name=l31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -500 0 0 {name=P_BLB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 570 -500 590 -500 {lab=VDD}
C {lab_pin.sym} 570 -530 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -470 0 1 {name=l34 sig_type=std_logic lab=BLB_P}
C {lab_pin.sym} 530 -500 0 0 {name=l35 sig_type=std_logic lab=D}
C {lab_pin.sym} 590 -500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=P_BLB_EN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 570 -400 590 -400 {lab=VDD}
C {lab_pin.sym} 570 -430 0 1 {name=l37 sig_type=std_logic lab=BLB_P}
C {lab_pin.sym} 570 -370 0 1 {name=l38 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 530 -400 0 0 {name=l39 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 590 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -250 0 0 {name=N_BLB_EN
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 -250 590 -250 {lab=VSS}
C {lab_pin.sym} 570 -280 0 1 {name=l41 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 570 -220 0 1 {name=l42 sig_type=std_logic lab=BLB_N}
C {lab_pin.sym} 530 -250 0 0 {name=l43 sig_type=std_logic lab=WE}
C {lab_pin.sym} 590 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -150 0 0 {name=N_BLB
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 -150 590 -150 {lab=VSS}
C {lab_pin.sym} 570 -180 0 1 {name=l45 sig_type=std_logic lab=BLB_N}
C {lab_pin.sym} 570 -120 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 -150 0 0 {name=l47 sig_type=std_logic lab=D}
C {lab_pin.sym} 590 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=P_PRE
l=0.2u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -450 1040 -450 {lab=VDD}
C {lab_pin.sym} 1020 -480 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -420 0 1 {name=l50 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 980 -450 0 0 {name=l51 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1040 -450 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {ipin.sym} -500 -500 0 0 {name=p1 lab=D}
C {ipin.sym} -500 -470 0 0 {name=p2 lab=WE}
C {ipin.sym} -500 -440 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -500 -410 0 0 {name=p4 lab=BL}
C {iopin.sym} -500 -380 0 0 {name=p5 lab=BLB}
C {iopin.sym} -500 -350 0 0 {name=p6 lab=RBL}
C {iopin.sym} -500 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -290 0 0 {name=p8 lab=VSS}
