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
L 4 -40 140 40 140 {}
L 4 -40 -20 -40 140 {}
L 4 40 -20 40 140 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 60 0 40 0 {}
L 4 60 20 40 20 {}
L 4 60 40 40 40 {}
L 4 60 60 40 60 {}
L 4 60 80 40 80 {}
L 4 60 100 40 100 {}
L 4 60 120 40 120 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=PH1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=PH2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=N1 dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=N2 dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=N3 dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=N4 dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=N5 dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=N6 dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VD dir=inout}
T {VDD} -35 -6 0 0 0.15 0.15 {}
T {PH1} -35 14 0 0 0.15 0.15 {}
T {PH2} -35 34 0 0 0.15 0.15 {}
T {N1} 35 -6 0 1 0.15 0.15 {}
T {N2} 35 14 0 1 0.15 0.15 {}
T {N3} 35 34 0 1 0.15 0.15 {}
T {N4} 35 54 0 1 0.15 0.15 {}
T {N5} 35 74 0 1 0.15 0.15 {}
T {N6} 35 94 0 1 0.15 0.15 {}
T {VD} 35 114 0 1 0.15 0.15 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 145 0 0 0.2 0.2 {}
