v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 100 40 100 {}
L 4 -40 -20 -40 100 {}
L 4 40 -20 40 100 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 60 0 40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=D dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=CLK dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=RN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
T {VDD} -35 -6 0 0 0.15 0.15 {}
T {VSS} -35 14 0 0 0.15 0.15 {}
T {D} -35 34 0 0 0.15 0.15 {}
T {CLK} -35 54 0 0 0.15 0.15 {}
T {RN} -35 74 0 0 0.15 0.15 {}
T {Q} 35 -6 0 1 0.15 0.15 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 105 0 0 0.2 0.2 {}
