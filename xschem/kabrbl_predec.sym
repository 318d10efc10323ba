v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A[3:0] dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TSEL dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=PL[3:0] dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=PH[3:0] dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {A[3:0]} -55 -46 0 0 0.2 0.2 {}
T {TSEL} -55 -26 0 0 0.2 0.2 {}
T {PL[3:0]} 55 -46 0 1 0.2 0.2 {}
T {PH[3:0]} 55 -26 0 1 0.2 0.2 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 64 0 0 0.25 0.25 {}
