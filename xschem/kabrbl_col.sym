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
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=D dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WE dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PRE_N dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=BL dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=BLB dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=RBL dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {D} -55 -66 0 0 0.2 0.2 {}
T {WE} -55 -46 0 0 0.2 0.2 {}
T {PRE_N} -55 -26 0 0 0.2 0.2 {}
T {BL} 55 -66 0 1 0.2 0.2 {}
T {BLB} 55 -46 0 1 0.2 0.2 {}
T {RBL} 55 -26 0 1 0.2 0.2 {}
T {VDD} -55 34 0 0 0.2 0.2 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 84 0 0 0.25 0.25 {}
