v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A[3:0] dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WLEN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RWLEN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TSEL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PRE_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SCLK dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=D[15:0] dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=DOUT[15:0] dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=WL[15:0] dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=RWL[15:0] dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VDDC[15:0] dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=BL[15:0] dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=BLB[15:0] dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=RBL[15:0] dir=inout}
T {A[3:0]} 75 -86 0 0 0.2 0.2 {}
T {WLEN} 75 -66 0 0 0.2 0.2 {}
T {RWLEN} 75 -46 0 0 0.2 0.2 {}
T {WE} 75 -26 0 0 0.2 0.2 {}
T {PRE_N} 75 -6 0 0 0.2 0.2 {}
T {SCLK} 75 14 0 0 0.2 0.2 {}
T {D[15:0]} 75 34 0 0 0.2 0.2 {}
T {VDD} 75 54 0 0 0.2 0.2 {}
T {VSS} 75 74 0 0 0.2 0.2 {}
T {TSEL} 75 94 0 0 0.2 0.2 {}
T {DOUT[15:0]} -75 -86 0 1 0.2 0.2 {}
T {WL[15:0]} -75 -66 0 1 0.2 0.2 {}
T {RWL[15:0]} -75 -46 0 1 0.2 0.2 {}
T {VDDC[15:0]} -75 -26 0 1 0.2 0.2 {}
T {BL[15:0]} -75 -6 0 1 0.2 0.2 {}
T {BLB[15:0]} -75 14 0 1 0.2 0.2 {}
T {RBL[15:0]} -75 34 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 124 0 0 0.25 0.25 {}
