v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kabrbl 10T bit cell} -240 -560 0 0 0.5 0.5 {}
T {Cross-coupled pair on the row supply VDDC} -240 -480 0 0 0.3 0.3 {}
T {Read buffer with RBL leakage neutralisation} 760 -480 0 0 0.3 0.3 {}
T {PU long and narrow: weak against PG,
low PMOS leakage} 20 -420 0 0 0.2 0.2 {}
T {PD short: lv NMOS leaks less at short L.
W 0.2 um leaks less than 0.15 um (narrow-width effect)} 20 -80 0 0 0.2 0.2 {}
T {PG short and 0.2 um wide: least standby
leakage into BL and BLB on this kit} -260 -110 0 0 0.2 0.2 {}
T {RP holds A at VDD while RWL is low,
so RA has no VDS on a precharged RBL} 980 -420 0 0 0.2 0.2 {}
T {RA, RD long: the lv threshold falls with L,
and their leakage is neutralised. RA narrow:
128 drains load the RBL, and RF limits the stack} 1180 -230 0 0 0.2 0.2 {}
T {RF short and wide: the only read device that leaks
in standby (QB high), 0.56 nA at ff_hot. It sets the
read current, 1.04 uA at ss_cold with RBL at VDD - 0.21 V} 980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=PU_L
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -300 140 -300 {lab=VDD}
C {lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=Q}
C {lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=QB}
C {lab_pin.sym} 140 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=PD_L
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -150 140 -150 {lab=VSS}
C {lab_pin.sym} 120 -180 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -150 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 140 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=PU_R
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -300 440 -300 {lab=VDD}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 420 -270 0 1 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 -300 0 0 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=PD_R
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -150 440 -150 {lab=VSS}
C {lab_pin.sym} 420 -180 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 -120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -150 0 0 {name=l15 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -220 0 0 {name=PG_L
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -130 -220 -110 -220 {lab=VSS}
C {lab_pin.sym} -130 -250 0 1 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} -130 -190 0 1 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} -170 -220 0 0 {name=l19 sig_type=std_logic lab=WL}
C {lab_pin.sym} -110 -220 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 0 {name=PG_R
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -220 640 -220 {lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 620 -190 0 1 {name=l22 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 -220 0 0 {name=l23 sig_type=std_logic lab=WL}
C {lab_pin.sym} 640 -220 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -350 0 0 {name=RP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -350 940 -350 {lab=VDD}
C {lab_pin.sym} 920 -380 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -320 0 1 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 880 -350 0 0 {name=l27 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 940 -350 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=RA
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -200 1140 -200 {lab=VSS}
C {lab_pin.sym} 1120 -230 0 1 {name=l29 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1120 -170 0 1 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 1080 -200 0 0 {name=l31 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1140 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=RD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -150 940 -150 {lab=VSS}
C {lab_pin.sym} 920 -180 0 1 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 -120 0 1 {name=l34 sig_type=std_logic lab=F}
C {lab_pin.sym} 880 -150 0 0 {name=l35 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 -150 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 30 0 0 {name=RF
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 30 940 30 {lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l37 sig_type=std_logic lab=F}
C {lab_pin.sym} 920 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 30 0 0 {name=l39 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 940 30 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=WL}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=RWL}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=BLB}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=RBL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDDC}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
