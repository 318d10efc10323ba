v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kabrbl RBL sense stage} -300 -760 0 0 0.5 0.5 {}
T {Input stage and keeper} -60 -560 0 0 0.3 0.3 {}
T {SCLK buffer} 540 -560 0 0 0.3 0.3 {}
T {Master, transparent while SCLK is high} 840 -560 0 0 0.3 0.3 {}
T {Slave, transparent while SCLK is low} 1440 -560 0 0 0.3 0.3 {}
T {Output driver} 2040 -560 0 0 0.3 0.3 {}
T {Input NMOS on RBL against a weak pull-up that is on only
while SCLK is high, so the stage draws no current in standby.
Static trip 0.12 V below VDD at the cold corners, 0.08 V with
the NMOS 3 sigma weak. On a falling RBL at ss_cold it trips
about 0.24 V below VDD, where a PMOS on RBL would still carry
only tens of nA} -260 -540 0 0 0.2 0.2 {}
T {The pull-up turns off after CK has closed the master} 200 200 0 0 0.2 0.2 {}
T {Keeper weak and long (L 5 in all): at ss_cold it takes
36 nA when 3 sigma strong, 6% of a weak read stack. At ff_hot
it gives 13 nA with RBL 10 mV low, 4.5 times the RD leakage
of the cell that reads 1} 340 -500 0 0 0.2 0.2 {}
T {PMOS at L 0.2 to 0.3 carry more and leak less
than at L 0.13 on this kit} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP_PU
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -400 40 -400 {lab=VDD}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=SO}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 40 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN_IN
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -250 40 -250 {lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=SO}
C {lab_pin.sym} 20 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 40 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP_KW
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -400 340 -400 {lab=VDD}
C {lab_pin.sym} 320 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l18 sig_type=std_logic lab=KM}
C {lab_pin.sym} 280 -400 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP_K
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -250 340 -250 {lab=VDD}
C {lab_pin.sym} 320 -280 0 1 {name=l21 sig_type=std_logic lab=KM}
C {lab_pin.sym} 320 -220 0 1 {name=l22 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 280 -250 0 0 {name=l23 sig_type=std_logic lab=SO}
C {lab_pin.sym} 340 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP_C3
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -100 340 -100 {lab=VDD}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 280 -100 0 0 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 340 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MN_C3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 50 340 50 {lab=VSS}
C {lab_pin.sym} 320 20 0 1 {name=l13 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 320 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 50 0 0 {name=l15 sig_type=std_logic lab=CK}
C {lab_pin.sym} 340 50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP_C1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -400 640 -400 {lab=VDD}
C {lab_pin.sym} 620 -430 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l26 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 -400 0 0 {name=l27 sig_type=std_logic lab=SCLK}
C {lab_pin.sym} 640 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MN_C1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -250 640 -250 {lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=l29 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 620 -220 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -250 0 0 {name=l31 sig_type=std_logic lab=SCLK}
C {lab_pin.sym} 640 -250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP_C2
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -100 640 -100 {lab=VDD}
C {lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l34 sig_type=std_logic lab=CK}
C {lab_pin.sym} 580 -100 0 0 {name=l35 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 640 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MN_C2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 50 640 50 {lab=VSS}
C {lab_pin.sym} 620 20 0 1 {name=l37 sig_type=std_logic lab=CK}
C {lab_pin.sym} 620 80 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 50 0 0 {name=l39 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 640 50 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MN_T1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -400 940 -400 {lab=VSS}
C {lab_pin.sym} 920 -430 0 1 {name=l41 sig_type=std_logic lab=SO}
C {lab_pin.sym} 920 -370 0 1 {name=l42 sig_type=std_logic lab=M}
C {lab_pin.sym} 880 -400 0 0 {name=l43 sig_type=std_logic lab=CK}
C {lab_pin.sym} 940 -400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MP_T1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -250 940 -250 {lab=VDD}
C {lab_pin.sym} 920 -280 0 1 {name=l45 sig_type=std_logic lab=SO}
C {lab_pin.sym} 920 -220 0 1 {name=l46 sig_type=std_logic lab=M}
C {lab_pin.sym} 880 -250 0 0 {name=l47 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 940 -250 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP_M
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -100 940 -100 {lab=VDD}
C {lab_pin.sym} 920 -130 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l50 sig_type=std_logic lab=MB}
C {lab_pin.sym} 880 -100 0 0 {name=l51 sig_type=std_logic lab=M}
C {lab_pin.sym} 940 -100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MN_M
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 50 940 50 {lab=VSS}
C {lab_pin.sym} 920 20 0 1 {name=l53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 920 80 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 50 0 0 {name=l55 sig_type=std_logic lab=M}
C {lab_pin.sym} 940 50 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP_MF1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -400 1240 -400 {lab=VDD}
C {lab_pin.sym} 1220 -430 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l58 sig_type=std_logic lab=MF1}
C {lab_pin.sym} 1180 -400 0 0 {name=l59 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1240 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MP_MF2
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -250 1240 -250 {lab=VDD}
C {lab_pin.sym} 1220 -280 0 1 {name=l61 sig_type=std_logic lab=MF1}
C {lab_pin.sym} 1220 -220 0 1 {name=l62 sig_type=std_logic lab=M}
C {lab_pin.sym} 1180 -250 0 0 {name=l63 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1240 -250 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN_MF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -100 1240 -100 {lab=VSS}
C {lab_pin.sym} 1220 -130 0 1 {name=l65 sig_type=std_logic lab=M}
C {lab_pin.sym} 1220 -70 0 1 {name=l66 sig_type=std_logic lab=MF2}
C {lab_pin.sym} 1180 -100 0 0 {name=l67 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1240 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=MN_MF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 50 1240 50 {lab=VSS}
C {lab_pin.sym} 1220 20 0 1 {name=l69 sig_type=std_logic lab=MF2}
C {lab_pin.sym} 1220 80 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 50 0 0 {name=l71 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1240 50 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MN_T2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 -400 1540 -400 {lab=VSS}
C {lab_pin.sym} 1520 -430 0 1 {name=l73 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1520 -370 0 1 {name=l74 sig_type=std_logic lab=S}
C {lab_pin.sym} 1480 -400 0 0 {name=l75 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1540 -400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=MP_T2
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -250 1540 -250 {lab=VDD}
C {lab_pin.sym} 1520 -280 0 1 {name=l77 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1520 -220 0 1 {name=l78 sig_type=std_logic lab=S}
C {lab_pin.sym} 1480 -250 0 0 {name=l79 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1540 -250 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP_SL
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -100 1540 -100 {lab=VDD}
C {lab_pin.sym} 1520 -130 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -70 0 1 {name=l82 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1480 -100 0 0 {name=l83 sig_type=std_logic lab=S}
C {lab_pin.sym} 1540 -100 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=MN_SL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 50 1540 50 {lab=VSS}
C {lab_pin.sym} 1520 20 0 1 {name=l85 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1520 80 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 50 0 0 {name=l87 sig_type=std_logic lab=S}
C {lab_pin.sym} 1540 50 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MP_SF1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -400 1840 -400 {lab=VDD}
C {lab_pin.sym} 1820 -430 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -370 0 1 {name=l90 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 1780 -400 0 0 {name=l91 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1840 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MP_SF2
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -250 1840 -250 {lab=VDD}
C {lab_pin.sym} 1820 -280 0 1 {name=l93 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 1820 -220 0 1 {name=l94 sig_type=std_logic lab=S}
C {lab_pin.sym} 1780 -250 0 0 {name=l95 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1840 -250 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MN_SF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -100 1840 -100 {lab=VSS}
C {lab_pin.sym} 1820 -130 0 1 {name=l97 sig_type=std_logic lab=S}
C {lab_pin.sym} 1820 -70 0 1 {name=l98 sig_type=std_logic lab=SF2}
C {lab_pin.sym} 1780 -100 0 0 {name=l99 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1840 -100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 50 0 0 {name=MN_SF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 50 1840 50 {lab=VSS}
C {lab_pin.sym} 1820 20 0 1 {name=l101 sig_type=std_logic lab=SF2}
C {lab_pin.sym} 1820 80 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 50 0 0 {name=l103 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1840 50 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MP_O
l=0.3u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -400 2140 -400 {lab=VDD}
C {lab_pin.sym} 2120 -430 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -370 0 1 {name=l106 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2080 -400 0 0 {name=l107 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2140 -400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=MN_O
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -250 2140 -250 {lab=VSS}
C {lab_pin.sym} 2120 -280 0 1 {name=l109 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2120 -220 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -250 0 0 {name=l111 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2140 -250 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=SCLK}
C {opin.sym} -300 -440 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -300 -410 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=VSS}
