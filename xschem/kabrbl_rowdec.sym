v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=A[3:0] dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WLEN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RWLEN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=TSEL dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=WL[15:0] dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=RWL[15:0] dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VDDC[15:0] dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {A[3:0]} -55 -66 0 0 0.2 0.2 {}
T {WLEN} -55 -46 0 0 0.2 0.2 {}
T {RWLEN} -55 -26 0 0 0.2 0.2 {}
T {TSEL} -55 -6 0 0 0.2 0.2 {}
T {WL[15:0]} 55 -66 0 1 0.2 0.2 {}
T {RWL[15:0]} 55 -46 0 1 0.2 0.2 {}
T {VDDC[15:0]} 55 -26 0 1 0.2 0.2 {}
T {VDD} -55 34 0 0 0.2 0.2 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 84 0 0 0.25 0.25 {}
