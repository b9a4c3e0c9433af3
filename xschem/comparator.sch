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
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} 40 -480 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 40 -450 0 0 {name=p6 lab=INN}
C {devices/opin.sym} 40 -420 0 0 {name=p7 lab=LOW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MPB
W=4
L=2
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l4 lab=PBIAS}
T {W=4 L=2 bias diode, 2.5 uA} 340 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -500 0 0 {name=MPU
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -530 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 470 -500 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 470 -470 0 1 {name=l8 lab=PBIAS}
T {bias off when EN low} 490 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=RB0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l9 lab=PBIAS}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l10 lab=RB1}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l11 lab=VSS}
T {9 x 100 um, 0.9 MOhm for 2.5 uA} 625 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=RB1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l12 lab=RB1}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l13 lab=RB2}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -500 0 0 {name=RB2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l15 lab=RB2}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l16 lab=RB3}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=RB3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l18 lab=RB3}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l19 lab=RB4}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=RB4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l21 lab=RB4}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l22 lab=RB5}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -500 0 0 {name=RB5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l24 lab=RB5}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l25 lab=RB6}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=RB6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l27 lab=RB6}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l28 lab=RB7}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -500 0 0 {name=RB7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=l30 lab=RB7}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l31 lab=RB8}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -500 0 0 {name=RB8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l33 lab=RB8}
C {devices/lab_pin.sym} 1400 -470 0 1 {name=l34 lab=BIASOFF}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -500 0 0 {name=MNEN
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
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l36 lab=BIASOFF}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l39 lab=VSS}
T {EN switch, 2 um} 1640 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=MPT
W=4
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l41 lab=PBIAS}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l43 lab=PTAIL}
T {4 x MPB, 10 uA tail} 340 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -250 0 0 {name=MPIP
W=40
L=4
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
C {devices/lab_pin.sym} 520 -280 0 1 {name=l44 lab=PTAIL}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l45 lab=INP}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l47 lab=XP}
T {W=40 L=4, 160 um2 for 1.3 mV pair offset sigma. Well on VDD keeps latch kick off PTAIL} 540 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=MPIN
W=40
L=4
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
C {devices/lab_pin.sym} 720 -280 0 1 {name=l48 lab=PTAIL}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l49 lab=INN}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l51 lab=XN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=MNLP
W=3
L=9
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
C {devices/lab_pin.sym} 520 -130 0 1 {name=l52 lab=XP}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l53 lab=XP}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l55 lab=VSS}
T {diode load W=3 L=9, long for matching} 540 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=MNXP
W=1.5
L=9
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l56 lab=XP}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l57 lab=XN}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l59 lab=VSS}
T {cross pair at half the diode width raises the gain} 940 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=MNLN
W=3
L=9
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
C {devices/lab_pin.sym} 720 -130 0 1 {name=l60 lab=XN}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l61 lab=XN}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -100 0 0 {name=MNXN
W=1.5
L=9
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
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l64 lab=XN}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l65 lab=XP}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MCI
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l69 lab=CLK}
C {devices/lab_pin.sym} 320 100 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 320 130 0 1 {name=l71 lab=CLKB}
T {clock inverter} 340 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MCIN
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l72 lab=CLKB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l73 lab=CLK}
C {devices/lab_pin.sym} 320 200 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 320 230 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=MST
W=4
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
C {devices/lab_pin.sym} 520 70 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l77 lab=CLKB}
C {devices/lab_pin.sym} 520 100 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 520 130 0 1 {name=l79 lab=STAIL}
T {latch tail, on while CLK high} 540 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=MSA
W=2
L=1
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l80 lab=STAIL}
C {devices/lab_pin.sym} 680 100 0 0 {name=l81 lab=XP}
C {devices/lab_pin.sym} 720 100 0 1 {name=l82 lab=STAIL}
C {devices/lab_pin.sym} 720 130 0 1 {name=l83 lab=DA}
T {W=2 L=1, small to limit kickback} 740 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MSB
W=2
L=1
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l84 lab=STAIL}
C {devices/lab_pin.sym} 880 100 0 0 {name=l85 lab=XN}
C {devices/lab_pin.sym} 920 100 0 1 {name=l86 lab=STAIL}
C {devices/lab_pin.sym} 920 130 0 1 {name=l87 lab=DB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 250 0 0 {name=MSC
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
C {devices/lab_pin.sym} 720 220 0 1 {name=l88 lab=DA}
C {devices/lab_pin.sym} 680 250 0 0 {name=l89 lab=OB}
C {devices/lab_pin.sym} 720 250 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 720 280 0 1 {name=l91 lab=OA}
T {cross pairs, minimum L for speed} 740 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 250 0 0 {name=MSD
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
C {devices/lab_pin.sym} 920 220 0 1 {name=l92 lab=DB}
C {devices/lab_pin.sym} 880 250 0 0 {name=l93 lab=OA}
C {devices/lab_pin.sym} 920 250 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 920 280 0 1 {name=l95 lab=OB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=MSE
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l96 lab=OA}
C {devices/lab_pin.sym} 680 400 0 0 {name=l97 lab=OB}
C {devices/lab_pin.sym} 720 400 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 720 430 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=MSF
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l100 lab=OB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l101 lab=OA}
C {devices/lab_pin.sym} 920 400 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 920 430 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 250 0 0 {name=MSR0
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
C {devices/lab_pin.sym} 1120 220 0 1 {name=l104 lab=OA}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l105 lab=CLKB}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l107 lab=VSS}
T {reset} 1140 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 250 0 0 {name=MSR1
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
C {devices/lab_pin.sym} 1270 220 0 1 {name=l108 lab=OB}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l109 lab=CLKB}
C {devices/lab_pin.sym} 1270 250 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 250 0 0 {name=MSR2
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
C {devices/lab_pin.sym} 1420 220 0 1 {name=l112 lab=DA}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l113 lab=CLKB}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 250 0 0 {name=MSR3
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
C {devices/lab_pin.sym} 1570 220 0 1 {name=l116 lab=DB}
C {devices/lab_pin.sym} 1530 250 0 0 {name=l117 lab=CLKB}
C {devices/lab_pin.sym} 1570 250 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1570 280 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MAP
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l121 lab=OA}
C {devices/lab_pin.sym} 320 600 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 320 630 0 1 {name=l123 lab=SN}
T {matched output inverters} 340 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 700 0 0 {name=MAN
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
C {devices/lab_pin.sym} 320 670 0 1 {name=l124 lab=SN}
C {devices/lab_pin.sym} 280 700 0 0 {name=l125 lab=OA}
C {devices/lab_pin.sym} 320 700 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 320 730 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 600 0 0 {name=MBP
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
C {devices/lab_pin.sym} 470 570 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 430 600 0 0 {name=l129 lab=OB}
C {devices/lab_pin.sym} 470 600 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 470 630 0 1 {name=l131 lab=RN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 700 0 0 {name=MBN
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
C {devices/lab_pin.sym} 470 670 0 1 {name=l132 lab=RN}
C {devices/lab_pin.sym} 430 700 0 0 {name=l133 lab=OB}
C {devices/lab_pin.sym} 470 700 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 470 730 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 600 0 0 {name=MSET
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
C {devices/lab_pin.sym} 670 570 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 630 600 0 0 {name=l137 lab=SN}
C {devices/lab_pin.sym} 670 600 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 670 630 0 1 {name=l139 lab=Q}
T {set: pulls Q up while SN is low, 10x the keeper} 690 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=MRST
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
C {devices/lab_pin.sym} 820 570 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l141 lab=RN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l143 lab=QB}
T {reset: pulls QB up while RN is low} 840 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 950 600 0 0 {name=MENQ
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
C {devices/lab_pin.sym} 970 570 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 930 600 0 0 {name=l145 lab=EN}
C {devices/lab_pin.sym} 970 600 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 970 630 0 1 {name=l147 lab=QB}
T {holds QB high, so LOW = 0, while EN is low} 990 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=MKP0
W=0.42
L=2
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
C {devices/lab_pin.sym} 1120 570 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l149 lab=Q}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l151 lab=QB}
T {weak keeper pair, L = 2} 1140 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 700 0 0 {name=MKN0
W=0.42
L=2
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
C {devices/lab_pin.sym} 1120 670 0 1 {name=l152 lab=QB}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l153 lab=Q}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 600 0 0 {name=MKP1
W=0.42
L=2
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
C {devices/lab_pin.sym} 1270 570 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l157 lab=QB}
C {devices/lab_pin.sym} 1270 600 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l159 lab=Q}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 700 0 0 {name=MKN1
W=0.42
L=2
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
C {devices/lab_pin.sym} 1270 670 0 1 {name=l160 lab=Q}
C {devices/lab_pin.sym} 1230 700 0 0 {name=l161 lab=QB}
C {devices/lab_pin.sym} 1270 700 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1270 730 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MOP
W=4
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
C {devices/lab_pin.sym} 1620 570 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l165 lab=QB}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l167 lab=LOW}
T {drives the controller input} 1640 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 700 0 0 {name=MON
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
C {devices/lab_pin.sym} 1620 670 0 1 {name=l168 lab=LOW}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l169 lab=QB}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=CLA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l172 lab=OA}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=CLB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l174 lab=OB}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l175 lab=VSS}
T {CLA, CLB 5 x 5 um (about 55 fF): slow the latch's regeneration to about 0.5 ns,
so it cannot flip within one 2 ns simulator step and still decides within 3 ns} 960 960 0 0 0.2 0.2 {}
