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
L 4 -40 120 40 120 {}
L 4 -40 -20 -40 120 {}
L 4 40 -20 40 120 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 -60 100 -40 100 {}
L 4 60 0 40 0 {}
L 4 60 20 40 20 {}
L 4 60 40 40 40 {}
L 4 60 60 40 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VD dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=NTOP dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=NTAP dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=NREF dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=NLOW dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VOUT dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VS dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=VP dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=VREF dir=inout}
T {VDD} -35 -6 0 0 0.15 0.15 {}
T {VD} -35 14 0 0 0.15 0.15 {}
T {NTOP} -35 34 0 0 0.15 0.15 {}
T {NTAP} -35 54 0 0 0.15 0.15 {}
T {NREF} -35 74 0 0 0.15 0.15 {}
T {NLOW} -35 94 0 0 0.15 0.15 {}
T {VOUT} 35 -6 0 1 0.15 0.15 {}
T {VS} 35 14 0 1 0.15 0.15 {}
T {VP} 35 34 0 1 0.15 0.15 {}
T {VREF} 35 54 0 1 0.15 0.15 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 125 0 0 0.2 0.2 {}
