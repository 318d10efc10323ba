v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kabrbl load of the 112 rows outside the simulated tile} -300 -760 0 0 0.5 0.5 {}
T {Same sizes as the cell's RA and PG. m=112 gives one mismatch draw for all rows, which averages out} -300 -700 0 0 0.25 0.25 {}
T {Unaccessed RA: RWL low, A held at VDD by RP} -80 -560 0 0 0.2 0.2 {}
T {Stored 1: Q at VDD on BL, QB at VSS on BLB,
so the rows oppose a write of 0} 280 -560 0 0 0.2 0.2 {}
T {112 rows of wire at the drawn array's extracted
capacitance a row (inner column): BL 0.62 fF,
BLB 0.54 fF, RBL 0.60 fF} 880 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=RA
l=0.5u
w=0.3u
ng=1
m=112
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -450 40 -450 {lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l1 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 -420 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -450 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -450 0 0 {name=PG_L
l=0.13u
w=0.2u
ng=1
m=112
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -450 390 -450 {lab=VSS}
C {lab_pin.sym} 370 -480 0 1 {name=l5 sig_type=std_logic lab=BL}
C {lab_pin.sym} 370 -420 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 -450 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -450 0 0 {name=PG_R
l=0.13u
w=0.2u
ng=1
m=112
model=sg13_lv_nmos
spiceprefix=X
}
N 670 -450 690 -450 {lab=VSS}
C {lab_pin.sym} 670 -480 0 1 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 670 -420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 -450 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 -450 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 -450 0 0 {name=C_BL model=cparasitic C=69.4f spiceprefix=X}
C {lab_pin.sym} 950 -480 0 1 {name=l13 sig_type=std_logic lab=BL}
C {lab_pin.sym} 950 -420 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -450 0 0 {name=C_BLB model=cparasitic C=60.5f spiceprefix=X}
C {lab_pin.sym} 1100 -480 0 1 {name=l15 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1100 -420 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1250 -450 0 0 {name=C_RBL model=cparasitic C=67.2f spiceprefix=X}
C {lab_pin.sym} 1250 -480 0 1 {name=l17 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1250 -420 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -440 0 0 {name=p3 lab=RBL}
C {iopin.sym} -300 -410 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=VSS}
