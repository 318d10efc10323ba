v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kabrbl row supply header} -240 -460 0 0 0.5 0.5 {}
T {Header off while WL is high,
so the row's PU lose strength during a write} 140 -360 0 0 0.2 0.2 {}
T {Diode-connected PMOS clamp: off while VDDC is
near VDD, so it leaves the assist alone, and
stops VDDC from falling far when many cells flip} 440 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=HDR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -300 140 -300 {lab=VDD}
C {lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=WL}
C {lab_pin.sym} 140 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=CLAMP
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -300 440 -300 {lab=VDD}
C {lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l6 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=WL}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VSS}
