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
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 -60 100 -40 100 {}
L 4 -60 120 -40 120 {}
L 4 60 0 40 0 {}
L 4 60 20 40 20 {}
L 4 60 40 40 40 {}
L 4 60 60 40 60 {}
L 4 60 80 40 80 {}
L 4 60 100 40 100 {}
L 4 60 120 40 120 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=CLK dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=PUMP dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=GEAR0 dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=GEAR1 dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=GEAR2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=P1_1 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=P2_1 dir=out}
B 5 57.5 37.5 62.5 42.5 {name=P1_2 dir=out}
B 5 57.5 57.5 62.5 62.5 {name=P2_2 dir=out}
B 5 57.5 77.5 62.5 82.5 {name=P1_4 dir=out}
B 5 57.5 97.5 62.5 102.5 {name=P2_4 dir=out}
B 5 57.5 117.5 62.5 122.5 {name=CMPCLK dir=out}
T {VDD} -35 -6 0 0 0.15 0.15 {}
T {VSS} -35 14 0 0 0.15 0.15 {}
T {CLK} -35 34 0 0 0.15 0.15 {}
T {PUMP} -35 54 0 0 0.15 0.15 {}
T {GEAR0} -35 74 0 0 0.15 0.15 {}
T {GEAR1} -35 94 0 0 0.15 0.15 {}
T {GEAR2} -35 114 0 0 0.15 0.15 {}
T {P1_1} 35 -6 0 1 0.15 0.15 {}
T {P2_1} 35 14 0 1 0.15 0.15 {}
T {P1_2} 35 34 0 1 0.15 0.15 {}
T {P2_2} 35 54 0 1 0.15 0.15 {}
T {P1_4} 35 74 0 1 0.15 0.15 {}
T {P2_4} 35 94 0 1 0.15 0.15 {}
T {CMPCLK} 35 114 0 1 0.15 0.15 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 145 0 0 0.2 0.2 {}
