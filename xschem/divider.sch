v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} 40 -480 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} 40 -450 0 0 {name=p6 lab=TRIM2}
C {devices/opin.sym} 40 -420 0 0 {name=p7 lab=VFB}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=RU0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l2 lab=LA1}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l3 lab=VSS}
T {W=0.35 L=100 ladder unit, 3 uA at 10 V} 325 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -600 0 0 {name=RU1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l4 lab=LA1}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l5 lab=LA2}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -600 0 0 {name=RU2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l7 lab=LA2}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l8 lab=LA3}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -600 0 0 {name=RU3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -630 0 1 {name=l10 lab=LA3}
C {devices/lab_pin.sym} 660 -570 0 1 {name=l11 lab=LA4}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -600 0 0 {name=RU4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -630 0 1 {name=l13 lab=LA4}
C {devices/lab_pin.sym} 780 -570 0 1 {name=l14 lab=LA5}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=RU5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l16 lab=LA5}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l17 lab=LA6}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -600 0 0 {name=RU6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l19 lab=LA6}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l20 lab=LA7}
C {devices/lab_pin.sym} 1000 -600 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 -600 0 0 {name=RU7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l22 lab=LA7}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l23 lab=N75}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -600 0 0 {name=RU8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l25 lab=N75}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l26 lab=LB1}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 -600 0 0 {name=RU9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -630 0 1 {name=l28 lab=LB1}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l29 lab=LB2}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -480 0 0 {name=RU10
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -510 0 1 {name=l31 lab=LB2}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l32 lab=LB3}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -480 0 0 {name=RU11
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l34 lab=LB3}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l35 lab=LB4}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -480 0 0 {name=RU12
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -510 0 1 {name=l37 lab=LB4}
C {devices/lab_pin.sym} 540 -450 0 1 {name=l38 lab=LB5}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -480 0 0 {name=RU13
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l40 lab=LB5}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l41 lab=LB6}
C {devices/lab_pin.sym} 640 -480 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -480 0 0 {name=RU14
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -510 0 1 {name=l43 lab=LB6}
C {devices/lab_pin.sym} 780 -450 0 1 {name=l44 lab=LB7}
C {devices/lab_pin.sym} 760 -480 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -480 0 0 {name=RU15
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l46 lab=LB7}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l47 lab=MID}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -480 0 0 {name=RU16
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l49 lab=MID}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l50 lab=LC1}
C {devices/lab_pin.sym} 1000 -480 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 -480 0 0 {name=RU17
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -510 0 1 {name=l52 lab=LC1}
C {devices/lab_pin.sym} 1140 -450 0 1 {name=l53 lab=LC2}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -480 0 0 {name=RU18
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -510 0 1 {name=l55 lab=LC2}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l56 lab=LC3}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 -480 0 0 {name=RU19
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -510 0 1 {name=l58 lab=LC3}
C {devices/lab_pin.sym} 1380 -450 0 1 {name=l59 lab=LC4}
C {devices/lab_pin.sym} 1360 -480 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -360 0 0 {name=RU20
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -390 0 1 {name=l61 lab=LC4}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l62 lab=LC5}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -360 0 0 {name=RU21
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l64 lab=LC5}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l65 lab=LC6}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -360 0 0 {name=RU22
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l67 lab=LC6}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l68 lab=LC7}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -360 0 0 {name=RU23
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -390 0 1 {name=l70 lab=LC7}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l71 lab=LC8}
C {devices/lab_pin.sym} 640 -360 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -360 0 0 {name=RU24
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l73 lab=LC8}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l74 lab=LC9}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -360 0 0 {name=RU25
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l76 lab=LC9}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l77 lab=LC10}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -360 0 0 {name=RU26
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l79 lab=LC10}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l80 lab=LC11}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 -360 0 0 {name=RU27
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -390 0 1 {name=l82 lab=LC11}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l83 lab=T0}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -240 0 0 {name=RT0
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l85 lab=T0}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l86 lab=T1}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l87 lab=VSS}
T {one trim step, 1.2% of VOUT} 325 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -240 0 0 {name=RT1
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l88 lab=T1}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l89 lab=T2}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -240 0 0 {name=RT2
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l91 lab=T2}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l92 lab=T3}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -240 0 0 {name=RT3
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l94 lab=T3}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l95 lab=T4}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -240 0 0 {name=RT4
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l97 lab=T4}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l98 lab=T5}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -240 0 0 {name=RT5
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l100 lab=T5}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l101 lab=T6}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -240 0 0 {name=RT6
W=0.35
L=3.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l103 lab=T6}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l104 lab=T7}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -120 0 0 {name=RB0
W=0.35
L=92.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l106 lab=T7}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l107 lab=LD1}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l108 lab=VSS}
T {VFB = 1.2 V at code 4} 325 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -120 0 0 {name=RB1
W=0.35
L=92.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l109 lab=LD1}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l110 lab=LD2}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -120 0 0 {name=RB2
W=0.35
L=92.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l112 lab=LD2}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l113 lab=LD3}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -120 0 0 {name=RB3
W=0.35
L=92.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l115 lab=LD3}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -600 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l118 lab=VOUT}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l119 lab=N75}
T {1 pF, 2.65 V at 10.6 V} 1625 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -480 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -510 0 1 {name=l120 lab=N75}
C {devices/lab_pin.sym} 1600 -450 0 1 {name=l121 lab=MID}
T {pair across the top half, mid on N75} 1625 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -360 0 0 {name=C3 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -390 0 1 {name=l122 lab=MID}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l123 lab=T4}
T {0.66 pF, 4.0 V at 10.6 V} 1625 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -240 0 0 {name=C4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l124 lab=T4}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=l125 lab=VSS}
T {1.7 pF, trimmed for the comparator input} 1625 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MPI0
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l127 lab=TRIM0}
C {devices/lab_pin.sym} 320 100 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 320 130 0 1 {name=l129 lab=TRIMB0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MNI0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l130 lab=TRIMB0}
C {devices/lab_pin.sym} 280 200 0 0 {name=l131 lab=TRIM0}
C {devices/lab_pin.sym} 320 200 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 320 230 0 1 {name=l133 lab=VSS}
T {static logic, minimum size} 340 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=MPI1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 70 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l135 lab=TRIM1}
C {devices/lab_pin.sym} 520 100 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 520 130 0 1 {name=l137 lab=TRIMB1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MNI1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l138 lab=TRIMB1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l139 lab=TRIM1}
C {devices/lab_pin.sym} 520 200 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 520 230 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=MPI2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 70 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l143 lab=TRIM2}
C {devices/lab_pin.sym} 720 100 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 720 130 0 1 {name=l145 lab=TRIMB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MNI2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l146 lab=TRIMB2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l147 lab=TRIM2}
C {devices/lab_pin.sym} 720 200 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 720 230 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MPD00
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l151 lab=TRIM0}
C {devices/lab_pin.sym} 320 400 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 320 430 0 1 {name=l153 lab=DP0A}
T {three in series} 340 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=MPD01
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l154 lab=DP0A}
C {devices/lab_pin.sym} 280 500 0 0 {name=l155 lab=TRIM1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 320 530 0 1 {name=l157 lab=DP0B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MPD02
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l158 lab=DP0B}
C {devices/lab_pin.sym} 280 600 0 0 {name=l159 lab=TRIM2}
C {devices/lab_pin.sym} 320 600 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 320 630 0 1 {name=l161 lab=SEL0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 730 0 0 {name=MND00
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 700 0 1 {name=l162 lab=SEL0}
C {devices/lab_pin.sym} 280 730 0 0 {name=l163 lab=TRIM0}
C {devices/lab_pin.sym} 320 730 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 320 760 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 810 0 0 {name=MND01
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 780 0 1 {name=l166 lab=SEL0}
C {devices/lab_pin.sym} 280 810 0 0 {name=l167 lab=TRIM1}
C {devices/lab_pin.sym} 320 810 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 320 840 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 890 0 0 {name=MND02
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 860 0 1 {name=l170 lab=SEL0}
C {devices/lab_pin.sym} 280 890 0 0 {name=l171 lab=TRIM2}
C {devices/lab_pin.sym} 320 890 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 320 920 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=MSW0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 1 {name=l174 lab=T0}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l175 lab=SEL0}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l177 lab=VFB}
T {tap switch, 1.2 V source} 340 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=MPD10
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 500 400 0 0 {name=l179 lab=TRIMB0}
C {devices/lab_pin.sym} 540 400 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 540 430 0 1 {name=l181 lab=DP1A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 500 0 0 {name=MPD11
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 470 0 1 {name=l182 lab=DP1A}
C {devices/lab_pin.sym} 500 500 0 0 {name=l183 lab=TRIM1}
C {devices/lab_pin.sym} 540 500 0 1 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 540 530 0 1 {name=l185 lab=DP1B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=MPD12
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 570 0 1 {name=l186 lab=DP1B}
C {devices/lab_pin.sym} 500 600 0 0 {name=l187 lab=TRIM2}
C {devices/lab_pin.sym} 540 600 0 1 {name=l188 lab=VDD}
C {devices/lab_pin.sym} 540 630 0 1 {name=l189 lab=SEL1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 730 0 0 {name=MND10
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 700 0 1 {name=l190 lab=SEL1}
C {devices/lab_pin.sym} 500 730 0 0 {name=l191 lab=TRIMB0}
C {devices/lab_pin.sym} 540 730 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 540 760 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 810 0 0 {name=MND11
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 780 0 1 {name=l194 lab=SEL1}
C {devices/lab_pin.sym} 500 810 0 0 {name=l195 lab=TRIM1}
C {devices/lab_pin.sym} 540 810 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 540 840 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 890 0 0 {name=MND12
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 860 0 1 {name=l198 lab=SEL1}
C {devices/lab_pin.sym} 500 890 0 0 {name=l199 lab=TRIM2}
C {devices/lab_pin.sym} 540 890 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 540 920 0 1 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1000 0 0 {name=MSW1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 970 0 1 {name=l202 lab=T1}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l203 lab=SEL1}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l205 lab=VFB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 400 0 0 {name=MPD20
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 370 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 720 400 0 0 {name=l207 lab=TRIM0}
C {devices/lab_pin.sym} 760 400 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 760 430 0 1 {name=l209 lab=DP2A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 500 0 0 {name=MPD21
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 470 0 1 {name=l210 lab=DP2A}
C {devices/lab_pin.sym} 720 500 0 0 {name=l211 lab=TRIMB1}
C {devices/lab_pin.sym} 760 500 0 1 {name=l212 lab=VDD}
C {devices/lab_pin.sym} 760 530 0 1 {name=l213 lab=DP2B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 600 0 0 {name=MPD22
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 570 0 1 {name=l214 lab=DP2B}
C {devices/lab_pin.sym} 720 600 0 0 {name=l215 lab=TRIM2}
C {devices/lab_pin.sym} 760 600 0 1 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 760 630 0 1 {name=l217 lab=SEL2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 730 0 0 {name=MND20
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 700 0 1 {name=l218 lab=SEL2}
C {devices/lab_pin.sym} 720 730 0 0 {name=l219 lab=TRIM0}
C {devices/lab_pin.sym} 760 730 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 760 760 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 810 0 0 {name=MND21
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 780 0 1 {name=l222 lab=SEL2}
C {devices/lab_pin.sym} 720 810 0 0 {name=l223 lab=TRIMB1}
C {devices/lab_pin.sym} 760 810 0 1 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 760 840 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 890 0 0 {name=MND22
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 860 0 1 {name=l226 lab=SEL2}
C {devices/lab_pin.sym} 720 890 0 0 {name=l227 lab=TRIM2}
C {devices/lab_pin.sym} 760 890 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 760 920 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 1000 0 0 {name=MSW2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 760 970 0 1 {name=l230 lab=T2}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l231 lab=SEL2}
C {devices/lab_pin.sym} 760 1000 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 760 1030 0 1 {name=l233 lab=VFB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 400 0 0 {name=MPD30
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 370 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 940 400 0 0 {name=l235 lab=TRIMB0}
C {devices/lab_pin.sym} 980 400 0 1 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 980 430 0 1 {name=l237 lab=DP3A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 500 0 0 {name=MPD31
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 470 0 1 {name=l238 lab=DP3A}
C {devices/lab_pin.sym} 940 500 0 0 {name=l239 lab=TRIMB1}
C {devices/lab_pin.sym} 980 500 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 980 530 0 1 {name=l241 lab=DP3B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 600 0 0 {name=MPD32
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 570 0 1 {name=l242 lab=DP3B}
C {devices/lab_pin.sym} 940 600 0 0 {name=l243 lab=TRIM2}
C {devices/lab_pin.sym} 980 600 0 1 {name=l244 lab=VDD}
C {devices/lab_pin.sym} 980 630 0 1 {name=l245 lab=SEL3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 730 0 0 {name=MND30
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 700 0 1 {name=l246 lab=SEL3}
C {devices/lab_pin.sym} 940 730 0 0 {name=l247 lab=TRIMB0}
C {devices/lab_pin.sym} 980 730 0 1 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 980 760 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 810 0 0 {name=MND31
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 780 0 1 {name=l250 lab=SEL3}
C {devices/lab_pin.sym} 940 810 0 0 {name=l251 lab=TRIMB1}
C {devices/lab_pin.sym} 980 810 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 980 840 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 890 0 0 {name=MND32
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 860 0 1 {name=l254 lab=SEL3}
C {devices/lab_pin.sym} 940 890 0 0 {name=l255 lab=TRIM2}
C {devices/lab_pin.sym} 980 890 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 980 920 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1000 0 0 {name=MSW3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 970 0 1 {name=l258 lab=T3}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l259 lab=SEL3}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l261 lab=VFB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 400 0 0 {name=MPD40
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l263 lab=TRIM0}
C {devices/lab_pin.sym} 1200 400 0 1 {name=l264 lab=VDD}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l265 lab=DP4A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 500 0 0 {name=MPD41
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l266 lab=DP4A}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l267 lab=TRIM1}
C {devices/lab_pin.sym} 1200 500 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l269 lab=DP4B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 600 0 0 {name=MPD42
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l270 lab=DP4B}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l271 lab=TRIMB2}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l273 lab=SEL4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 730 0 0 {name=MND40
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 700 0 1 {name=l274 lab=SEL4}
C {devices/lab_pin.sym} 1160 730 0 0 {name=l275 lab=TRIM0}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l276 lab=VSS}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l277 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 810 0 0 {name=MND41
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l278 lab=SEL4}
C {devices/lab_pin.sym} 1160 810 0 0 {name=l279 lab=TRIM1}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l280 lab=VSS}
C {devices/lab_pin.sym} 1200 840 0 1 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 890 0 0 {name=MND42
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 860 0 1 {name=l282 lab=SEL4}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l283 lab=TRIMB2}
C {devices/lab_pin.sym} 1200 890 0 1 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 1200 920 0 1 {name=l285 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1000 0 0 {name=MSW4
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l286 lab=T4}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l287 lab=SEL4}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l288 lab=VSS}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l289 lab=VFB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 400 0 0 {name=MPD50
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l291 lab=TRIMB0}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l292 lab=VDD}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l293 lab=DP5A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 500 0 0 {name=MPD51
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l294 lab=DP5A}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l295 lab=TRIM1}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l296 lab=VDD}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l297 lab=DP5B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=MPD52
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l298 lab=DP5B}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l299 lab=TRIMB2}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l301 lab=SEL5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 730 0 0 {name=MND50
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l302 lab=SEL5}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l303 lab=TRIMB0}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 810 0 0 {name=MND51
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l306 lab=SEL5}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l307 lab=TRIM1}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 890 0 0 {name=MND52
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l310 lab=SEL5}
C {devices/lab_pin.sym} 1380 890 0 0 {name=l311 lab=TRIMB2}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l313 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=MSW5
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l314 lab=T5}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l315 lab=SEL5}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l317 lab=VFB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 400 0 0 {name=MPD60
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l319 lab=TRIM0}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l320 lab=VDD}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l321 lab=DP6A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 500 0 0 {name=MPD61
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l322 lab=DP6A}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l323 lab=TRIMB1}
C {devices/lab_pin.sym} 1640 500 0 1 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 1640 530 0 1 {name=l325 lab=DP6B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 600 0 0 {name=MPD62
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l326 lab=DP6B}
C {devices/lab_pin.sym} 1600 600 0 0 {name=l327 lab=TRIMB2}
C {devices/lab_pin.sym} 1640 600 0 1 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 1640 630 0 1 {name=l329 lab=SEL6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 730 0 0 {name=MND60
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l330 lab=SEL6}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l331 lab=TRIM0}
C {devices/lab_pin.sym} 1640 730 0 1 {name=l332 lab=VSS}
C {devices/lab_pin.sym} 1640 760 0 1 {name=l333 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 810 0 0 {name=MND61
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 780 0 1 {name=l334 lab=SEL6}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l335 lab=TRIMB1}
C {devices/lab_pin.sym} 1640 810 0 1 {name=l336 lab=VSS}
C {devices/lab_pin.sym} 1640 840 0 1 {name=l337 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 890 0 0 {name=MND62
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l338 lab=SEL6}
C {devices/lab_pin.sym} 1600 890 0 0 {name=l339 lab=TRIMB2}
C {devices/lab_pin.sym} 1640 890 0 1 {name=l340 lab=VSS}
C {devices/lab_pin.sym} 1640 920 0 1 {name=l341 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 1000 0 0 {name=MSW6
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 970 0 1 {name=l342 lab=T6}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l343 lab=SEL6}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l344 lab=VSS}
C {devices/lab_pin.sym} 1640 1030 0 1 {name=l345 lab=VFB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 400 0 0 {name=MPD70
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 370 0 1 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l347 lab=TRIMB0}
C {devices/lab_pin.sym} 1860 400 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 1860 430 0 1 {name=l349 lab=DP7A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 500 0 0 {name=MPD71
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 470 0 1 {name=l350 lab=DP7A}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l351 lab=TRIMB1}
C {devices/lab_pin.sym} 1860 500 0 1 {name=l352 lab=VDD}
C {devices/lab_pin.sym} 1860 530 0 1 {name=l353 lab=DP7B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 600 0 0 {name=MPD72
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 570 0 1 {name=l354 lab=DP7B}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l355 lab=TRIMB2}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l357 lab=SEL7}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 730 0 0 {name=MND70
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 700 0 1 {name=l358 lab=SEL7}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l359 lab=TRIMB0}
C {devices/lab_pin.sym} 1860 730 0 1 {name=l360 lab=VSS}
C {devices/lab_pin.sym} 1860 760 0 1 {name=l361 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 810 0 0 {name=MND71
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 780 0 1 {name=l362 lab=SEL7}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l363 lab=TRIMB1}
C {devices/lab_pin.sym} 1860 810 0 1 {name=l364 lab=VSS}
C {devices/lab_pin.sym} 1860 840 0 1 {name=l365 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 890 0 0 {name=MND72
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 860 0 1 {name=l366 lab=SEL7}
C {devices/lab_pin.sym} 1820 890 0 0 {name=l367 lab=TRIMB2}
C {devices/lab_pin.sym} 1860 890 0 1 {name=l368 lab=VSS}
C {devices/lab_pin.sym} 1860 920 0 1 {name=l369 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 1000 0 0 {name=MSW7
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 970 0 1 {name=l370 lab=T7}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l371 lab=SEL7}
C {devices/lab_pin.sym} 1860 1000 0 1 {name=l372 lab=VSS}
C {devices/lab_pin.sym} 1860 1030 0 1 {name=l373 lab=VFB}
