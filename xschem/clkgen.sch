v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 -610 0 0 {name=p4 lab=PUMP}
C {devices/ipin.sym} 40 -580 0 0 {name=p5 lab=GEAR0}
C {devices/ipin.sym} 40 -550 0 0 {name=p6 lab=GEAR1}
C {devices/ipin.sym} 40 -520 0 0 {name=p7 lab=GEAR2}
C {devices/opin.sym} 40 -490 0 0 {name=p8 lab=P1_1}
C {devices/opin.sym} 40 -460 0 0 {name=p9 lab=P2_1}
C {devices/opin.sym} 40 -430 0 0 {name=p10 lab=P1_2}
C {devices/opin.sym} 40 -400 0 0 {name=p11 lab=P2_2}
C {devices/opin.sym} 40 -370 0 0 {name=p12 lab=P1_4}
C {devices/opin.sym} 40 -340 0 0 {name=p13 lab=P2_4}
C {devices/opin.sym} 40 -310 0 0 {name=p14 lab=CMPCLK}
C {inv.sym} 300 -600 0 0 {name=XIN1}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 240 -580 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 240 -560 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l4 lab=CKB}
C {inv.sym} 300 -420 0 0 {name=XIN2}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l7 lab=CKB}
C {devices/lab_pin.sym} 360 -420 0 1 {name=l8 lab=CKI}
C {nor2.sym} 300 -240 0 0 {name=XNOR1}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l11 lab=CKB}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l12 lab=D2}
C {devices/lab_pin.sym} 360 -240 0 1 {name=l13 lab=PH1}
C {nor2.sym} 300 -60 0 0 {name=XNOR2}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l16 lab=CKI}
C {devices/lab_pin.sym} 240 0 0 0 {name=l17 lab=D1}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l18 lab=PH2}
C {inv.sym} 300 120 0 0 {name=XDL1_1}
C {devices/lab_pin.sym} 240 120 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 240 140 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 240 160 0 0 {name=l21 lab=PH1}
C {devices/lab_pin.sym} 360 120 0 1 {name=l22 lab=W1_1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=MPW1A
W=0.84
L=3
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
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l24 lab=W1_1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 320 330 0 1 {name=l26 lab=W1_2}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 350 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -600 0 0 {name=MNW1A
W=0.42
L=3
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
C {devices/lab_pin.sym} 580 -630 0 1 {name=l27 lab=W1_2}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l28 lab=W1_1}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l30 lab=VSS}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 610 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -420 0 0 {name=MPW1B
W=0.84
L=3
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
C {devices/lab_pin.sym} 580 -450 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l32 lab=W1_2}
C {devices/lab_pin.sym} 580 -420 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l34 lab=W1_3}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 610 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -240 0 0 {name=MNW1B
W=0.42
L=3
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
C {devices/lab_pin.sym} 580 -270 0 1 {name=l35 lab=W1_3}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l36 lab=W1_2}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l38 lab=VSS}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 610 -205 0 0 0.2 0.2 {}
C {inv.sym} 560 -60 0 0 {name=XDL1_4}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l41 lab=W1_3}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l42 lab=D1}
C {inv.sym} 560 120 0 0 {name=XDL2_1}
C {devices/lab_pin.sym} 500 120 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 500 140 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 500 160 0 0 {name=l45 lab=PH2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l46 lab=W2_1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 300 0 0 {name=MPW2A
W=0.84
L=3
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
C {devices/lab_pin.sym} 580 270 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 540 300 0 0 {name=l48 lab=W2_1}
C {devices/lab_pin.sym} 580 300 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 330 0 1 {name=l50 lab=W2_2}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 610 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -600 0 0 {name=MNW2A
W=0.42
L=3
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
C {devices/lab_pin.sym} 840 -630 0 1 {name=l51 lab=W2_2}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l52 lab=W2_1}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l54 lab=VSS}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 870 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -420 0 0 {name=MPW2B
W=0.84
L=3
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
C {devices/lab_pin.sym} 840 -450 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l56 lab=W2_2}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l58 lab=W2_3}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 870 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -240 0 0 {name=MNW2B
W=0.42
L=3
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
C {devices/lab_pin.sym} 840 -270 0 1 {name=l59 lab=W2_3}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l60 lab=W2_2}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l62 lab=VSS}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 870 -205 0 0 0.2 0.2 {}
C {inv.sym} 820 -60 0 0 {name=XDL2_4}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 760 -40 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 760 -20 0 0 {name=l65 lab=W2_3}
C {devices/lab_pin.sym} 880 -60 0 1 {name=l66 lab=D2}
C {nand2.sym} 820 120 0 0 {name=XEN0}
C {devices/lab_pin.sym} 760 120 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 760 140 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 760 160 0 0 {name=l69 lab=PUMP}
C {devices/lab_pin.sym} 760 180 0 0 {name=l70 lab=GEAR0}
C {devices/lab_pin.sym} 880 120 0 1 {name=l71 lab=ENB0}
C {inv.sym} 820 300 0 0 {name=XENI0}
C {devices/lab_pin.sym} 760 300 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 760 320 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 760 340 0 0 {name=l74 lab=ENB0}
C {devices/lab_pin.sym} 880 300 0 1 {name=l75 lab=EN0}
C {dffr.sym} 1080 -600 0 0 {name=XREG0}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1020 -580 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l78 lab=EN0}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l79 lab=W1_1}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l81 lab=ON0}
T {clocked as phase 1 falls, settled before phase 2 rises} 1040 -510 0 0 0.2 0.2 {}
C {nand2.sym} 1080 -420 0 0 {name=XEN1}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l84 lab=PUMP}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l85 lab=GEAR1}
C {devices/lab_pin.sym} 1140 -420 0 1 {name=l86 lab=ENB1}
C {inv.sym} 1080 -240 0 0 {name=XENI1}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l89 lab=ENB1}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l90 lab=EN1}
C {dffr.sym} 1080 -60 0 0 {name=XREG1}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l93 lab=EN1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l94 lab=W1_1}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l96 lab=ON1}
C {nand2.sym} 1080 120 0 0 {name=XEN2}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l99 lab=PUMP}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l100 lab=GEAR2}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l101 lab=ENB2}
C {inv.sym} 1080 300 0 0 {name=XENI2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l104 lab=ENB2}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l105 lab=EN2}
C {dffr.sym} 1340 -600 0 0 {name=XREG2}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1280 -580 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l108 lab=EN2}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l109 lab=W1_1}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l111 lab=ON2}
C {nand2.sym} 1340 -420 0 0 {name=XG1_1}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l114 lab=PH1}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l115 lab=ON0}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l116 lab=P1B_1}
C {inv.sym} 1340 -240 0 0 {name=XB1_1_0}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l119 lab=P1B_1}
C {devices/lab_pin.sym} 1400 -240 0 1 {name=l120 lab=P1_1}
C {nand2.sym} 1340 -60 0 0 {name=XG2_1}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l123 lab=PH2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l124 lab=ON0}
C {devices/lab_pin.sym} 1400 -60 0 1 {name=l125 lab=P2B_1}
C {inv.sym} 1340 120 0 0 {name=XB2_1_0}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l128 lab=P2B_1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l129 lab=P2_1}
C {nand2.sym} 1340 300 0 0 {name=XG1_2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l132 lab=PH1}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l133 lab=ON1}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l134 lab=P1B_2}
C {inv.sym} 1600 -600 0 0 {name=XB1_2_0}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1540 -580 0 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l137 lab=P1B_2}
C {devices/lab_pin.sym} 1660 -600 0 1 {name=l138 lab=P1_2}
C {nand2.sym} 1600 -420 0 0 {name=XG2_2}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l141 lab=PH2}
C {devices/lab_pin.sym} 1540 -360 0 0 {name=l142 lab=ON1}
C {devices/lab_pin.sym} 1660 -420 0 1 {name=l143 lab=P2B_2}
C {inv.sym} 1600 -240 0 0 {name=XB2_2_0}
C {devices/lab_pin.sym} 1540 -240 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 1540 -220 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l146 lab=P2B_2}
C {devices/lab_pin.sym} 1660 -240 0 1 {name=l147 lab=P2_2}
C {nand2.sym} 1600 -60 0 0 {name=XG1_4}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l150 lab=PH1}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l151 lab=ON2}
C {devices/lab_pin.sym} 1660 -60 0 1 {name=l152 lab=P1B_4}
C {inv.sym} 1600 120 0 0 {name=XB1_4_0}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l155 lab=P1B_4}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l156 lab=P1_4}
T {two in parallel for four driver inputs} 1560 210 0 0 0.2 0.2 {}
C {inv.sym} 1600 300 0 0 {name=XB1_4_1}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l159 lab=P1B_4}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l160 lab=P1_4}
C {nand2.sym} 1860 -600 0 0 {name=XG2_4}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1800 -580 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1800 -560 0 0 {name=l163 lab=PH2}
C {devices/lab_pin.sym} 1800 -540 0 0 {name=l164 lab=ON2}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l165 lab=P2B_4}
C {inv.sym} 1860 -420 0 0 {name=XB2_4_0}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1800 -380 0 0 {name=l168 lab=P2B_4}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l169 lab=P2_4}
T {two in parallel for four driver inputs} 1820 -330 0 0 0.2 0.2 {}
C {inv.sym} 1860 -240 0 0 {name=XB2_4_1}
C {devices/lab_pin.sym} 1800 -240 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l172 lab=P2B_4}
C {devices/lab_pin.sym} 1920 -240 0 1 {name=l173 lab=P2_4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 -60 0 0 {name=MPD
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
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1840 -60 0 0 {name=l175 lab=W1_1}
C {devices/lab_pin.sym} 1880 -60 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l177 lab=RTOP}
T {W = 2: small against the delay resistor} 1910 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 120 0 0 {name=RD
W=0.35
L=145
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 90 0 1 {name=l178 lab=RTOP}
C {devices/lab_pin.sym} 1860 150 0 1 {name=l179 lab=DLY}
C {devices/lab_pin.sym} 1840 120 0 0 {name=l180 lab=VSS}
T {L = 145: 132 kOhm, CMPCLK about 10 ns into phase 1} 1910 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 300 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 270 0 1 {name=l181 lab=DLY}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l182 lab=VSS}
T {5 x 5 um: 54 fF, small because it is charged every cycle} 1910 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -600 0 0 {name=MND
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -630 0 1 {name=l183 lab=DLY}
C {devices/lab_pin.sym} 2100 -600 0 0 {name=l184 lab=W1_1}
C {devices/lab_pin.sym} 2140 -600 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 2140 -570 0 1 {name=l186 lab=VSS}
T {W = 2: clears CD within phase 2} 2170 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -420 0 0 {name=MPWC
W=0.84
L=3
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
C {devices/lab_pin.sym} 2140 -450 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 2100 -420 0 0 {name=l188 lab=DLY}
C {devices/lab_pin.sym} 2140 -420 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2140 -390 0 1 {name=l190 lab=DLYW}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 2170 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -240 0 0 {name=MNWC
W=0.42
L=3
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
C {devices/lab_pin.sym} 2140 -270 0 1 {name=l191 lab=DLYW}
C {devices/lab_pin.sym} 2100 -240 0 0 {name=l192 lab=DLY}
C {devices/lab_pin.sym} 2140 -240 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 2140 -210 0 1 {name=l194 lab=VSS}
T {W = 0.84 / 0.42, L = 3: slow stage, about 1 ns at ff_hot with little crowbar current} 2170 -205 0 0 0.2 0.2 {}
C {inv.sym} 2120 -60 0 0 {name=XDLY1}
C {devices/lab_pin.sym} 2060 -60 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 2060 -40 0 0 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 2060 -20 0 0 {name=l197 lab=DLYW}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=l198 lab=DLYI}
C {inv.sym} 2120 120 0 0 {name=XDLY2}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2060 140 0 0 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 2060 160 0 0 {name=l201 lab=DLYI}
C {devices/lab_pin.sym} 2180 120 0 1 {name=l202 lab=DLYB}
C {nor2.sym} 2120 300 0 0 {name=XCMP}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 2060 340 0 0 {name=l205 lab=DLYB}
C {devices/lab_pin.sym} 2060 360 0 0 {name=l206 lab=CKB}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l207 lab=CMPCLK}
