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
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} 40 -480 0 0 {name=p5 lab=VDRV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MEP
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l4 lab=ENB}
T {static, minimum size} 340 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MEN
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -500 0 0 {name=MBS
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
C {devices/lab_pin.sym} 520 -530 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l12 lab=BTOP}
T {bias switch, 2 um for a small drop} 540 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 -500 0 0 {name=RBI0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 650 -530 0 1 {name=l13 lab=BTOP}
C {devices/lab_pin.sym} 650 -470 0 1 {name=l14 lab=RBI1}
C {devices/lab_pin.sym} 630 -500 0 0 {name=l15 lab=VSS}
T {10 x 100 um, 1 MOhm for 2.4 uA} 675 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 -500 0 0 {name=RBI1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -530 0 1 {name=l16 lab=RBI1}
C {devices/lab_pin.sym} 750 -470 0 1 {name=l17 lab=RBI2}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 850 -500 0 0 {name=RBI2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 -530 0 1 {name=l19 lab=RBI2}
C {devices/lab_pin.sym} 850 -470 0 1 {name=l20 lab=RBI3}
C {devices/lab_pin.sym} 830 -500 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 950 -500 0 0 {name=RBI3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 950 -530 0 1 {name=l22 lab=RBI3}
C {devices/lab_pin.sym} 950 -470 0 1 {name=l23 lab=RBI4}
C {devices/lab_pin.sym} 930 -500 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 -500 0 0 {name=RBI4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -530 0 1 {name=l25 lab=RBI4}
C {devices/lab_pin.sym} 1050 -470 0 1 {name=l26 lab=RBI5}
C {devices/lab_pin.sym} 1030 -500 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1150 -500 0 0 {name=RBI5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 -530 0 1 {name=l28 lab=RBI5}
C {devices/lab_pin.sym} 1150 -470 0 1 {name=l29 lab=RBI6}
C {devices/lab_pin.sym} 1130 -500 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1250 -500 0 0 {name=RBI6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -530 0 1 {name=l31 lab=RBI6}
C {devices/lab_pin.sym} 1250 -470 0 1 {name=l32 lab=RBI7}
C {devices/lab_pin.sym} 1230 -500 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 -500 0 0 {name=RBI7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 -530 0 1 {name=l34 lab=RBI7}
C {devices/lab_pin.sym} 1350 -470 0 1 {name=l35 lab=RBI8}
C {devices/lab_pin.sym} 1330 -500 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1450 -500 0 0 {name=RBI8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1450 -530 0 1 {name=l37 lab=RBI8}
C {devices/lab_pin.sym} 1450 -470 0 1 {name=l38 lab=RBI9}
C {devices/lab_pin.sym} 1430 -500 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 -500 0 0 {name=RBI9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -530 0 1 {name=l40 lab=RBI9}
C {devices/lab_pin.sym} 1550 -470 0 1 {name=l41 lab=NBIAS}
C {devices/lab_pin.sym} 1530 -500 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -500 0 0 {name=MNB
W=2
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
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l43 lab=NBIAS}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l44 lab=NBIAS}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l46 lab=VSS}
T {bias diode, L=2 for matching} 1740 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1850 -500 0 0 {name=MBD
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
C {devices/lab_pin.sym} 1870 -530 0 1 {name=l47 lab=NBIAS}
C {devices/lab_pin.sym} 1830 -500 0 0 {name=l48 lab=ENB}
C {devices/lab_pin.sym} 1870 -500 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1870 -470 0 1 {name=l50 lab=VSS}
T {holds the bias off} 1890 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MNT
W=2
L=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l52 lab=NBIAS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l54 lab=VSS}
T {10 x bias, 24 uA tail for gate slew} 340 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -300 0 0 {name=MN1
W=10
L=1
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l55 lab=A}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l56 lab=FB}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l58 lab=TAIL}
T {W=10 L=1, 10 mV output offset sigma} 540 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -300 0 0 {name=MN2
W=10
L=1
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=l59 lab=OG}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l60 lab=VREFF}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l62 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -700 0 0 {name=MP3
W=31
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
C {devices/lab_pin.sym} 520 -730 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l64 lab=A}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l66 lab=A}
T {1/16 of the pass device, balance near 150 uA} 540 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -700 0 0 {name=MP4
W=31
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
C {devices/lab_pin.sym} 720 -730 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l68 lab=A}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l70 lab=OG}
C {sky130_fd_pr/res_high_po.sym} 900 -700 0 0 {name=RBA
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l71 lab=A}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l72 lab=OG}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l73 lab=VSS}
T {200 kOhm sets OTA gain and swing} 925 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=RS0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 770 0 1 {name=l74 lab=VREF}
C {devices/lab_pin.sym} 300 830 0 1 {name=l75 lab=RS1}
C {devices/lab_pin.sym} 280 800 0 0 {name=l76 lab=VSS}
T {500 kOhm with CSS, 60 ns} 325 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RS1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l77 lab=RS1}
C {devices/lab_pin.sym} 400 830 0 1 {name=l78 lab=RS2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=RS2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 770 0 1 {name=l80 lab=RS2}
C {devices/lab_pin.sym} 500 830 0 1 {name=l81 lab=RS3}
C {devices/lab_pin.sym} 480 800 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RS3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l83 lab=RS3}
C {devices/lab_pin.sym} 600 830 0 1 {name=l84 lab=RS4}
C {devices/lab_pin.sym} 580 800 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=RS4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l86 lab=RS4}
C {devices/lab_pin.sym} 700 830 0 1 {name=l87 lab=VREFF}
C {devices/lab_pin.sym} 680 800 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=CSS model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l89 lab=VREFF}
C {devices/lab_pin.sym} 900 830 0 1 {name=l90 lab=VSS}
T {0.26 pF, slow enough to avoid overshoot at start} 925 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 800 0 0 {name=MSS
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
C {devices/lab_pin.sym} 1120 770 0 1 {name=l91 lab=VREFF}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l92 lab=ENB}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l94 lab=VSS}
T {discharge while EN low} 1140 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=RG
W=5.73
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l95 lab=OG}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l96 lab=PG}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l97 lab=VSS}
T {130 Ohm gate stopper} 1125 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RC
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l186 lab=OG}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l187 lab=OGC}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l188 lab=VSS}
T {31 kOhm sets the OTA's gain near crossover} 1125 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l189 lab=OGC}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l190 lab=VDRV}
T {0.8 pF to VDRV gives 55 deg or more at any load and still a fast start} 1325 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MPP
W=10
L=0.5
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l99 lab=PG}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l101 lab=VDRV}
T {500 um, 1 mA within 50 mV at 3.0 V} 1340 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=MPU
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l103 lab=EN}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l105 lab=PG}
T {pass off while EN low} 1540 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RF0
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l106 lab=VDRV}
C {devices/lab_pin.sym} 300 130 0 1 {name=l107 lab=RF1}
C {devices/lab_pin.sym} 280 100 0 0 {name=l108 lab=VSS}
T {identical 21 kOhm units, 5.7 uA} 325 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RF1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 70 0 1 {name=l109 lab=RF1}
C {devices/lab_pin.sym} 400 130 0 1 {name=l110 lab=RF2}
C {devices/lab_pin.sym} 380 100 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=RF2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 70 0 1 {name=l112 lab=RF2}
C {devices/lab_pin.sym} 500 130 0 1 {name=l113 lab=RF3}
C {devices/lab_pin.sym} 480 100 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RF3
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 70 0 1 {name=l115 lab=RF3}
C {devices/lab_pin.sym} 600 130 0 1 {name=l116 lab=RF4}
C {devices/lab_pin.sym} 580 100 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RF4
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l118 lab=RF4}
C {devices/lab_pin.sym} 700 130 0 1 {name=l119 lab=RF5}
C {devices/lab_pin.sym} 680 100 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=RF5
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 70 0 1 {name=l121 lab=RF5}
C {devices/lab_pin.sym} 800 130 0 1 {name=l122 lab=RF6}
C {devices/lab_pin.sym} 780 100 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=RF6
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l124 lab=RF6}
C {devices/lab_pin.sym} 900 130 0 1 {name=l125 lab=RF7}
C {devices/lab_pin.sym} 880 100 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RF7
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l127 lab=RF7}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l128 lab=RF8}
C {devices/lab_pin.sym} 980 100 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=RF8
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l130 lab=RF8}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l131 lab=RF9}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RF9
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l133 lab=RF9}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l134 lab=RF10}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=RF10
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l136 lab=RF10}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l137 lab=RF11}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=RF11
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l139 lab=RF11}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l140 lab=RF12}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RF12
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l142 lab=RF12}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l143 lab=RF13}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 220 0 0 {name=RF13
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 190 0 1 {name=l145 lab=RF13}
C {devices/lab_pin.sym} 300 250 0 1 {name=l146 lab=RF14}
C {devices/lab_pin.sym} 280 220 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=RF14
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 190 0 1 {name=l148 lab=RF14}
C {devices/lab_pin.sym} 400 250 0 1 {name=l149 lab=RF15}
C {devices/lab_pin.sym} 380 220 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 220 0 0 {name=RF15
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 190 0 1 {name=l151 lab=RF15}
C {devices/lab_pin.sym} 500 250 0 1 {name=l152 lab=FB}
C {devices/lab_pin.sym} 480 220 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 220 0 0 {name=RF16
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 190 0 1 {name=l154 lab=FB}
C {devices/lab_pin.sym} 600 250 0 1 {name=l155 lab=RF16}
C {devices/lab_pin.sym} 580 220 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 220 0 0 {name=RF17
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 190 0 1 {name=l157 lab=RF16}
C {devices/lab_pin.sym} 700 250 0 1 {name=l158 lab=RF17}
C {devices/lab_pin.sym} 680 220 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 220 0 0 {name=RF18
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 190 0 1 {name=l160 lab=RF17}
C {devices/lab_pin.sym} 800 250 0 1 {name=l161 lab=RF18}
C {devices/lab_pin.sym} 780 220 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 220 0 0 {name=RF19
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 190 0 1 {name=l163 lab=RF18}
C {devices/lab_pin.sym} 900 250 0 1 {name=l164 lab=RF19}
C {devices/lab_pin.sym} 880 220 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 220 0 0 {name=RF20
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l166 lab=RF19}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l167 lab=RF20}
C {devices/lab_pin.sym} 980 220 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 220 0 0 {name=RF21
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l169 lab=RF20}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l170 lab=RF21}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 220 0 0 {name=RF22
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 190 0 1 {name=l172 lab=RF21}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l173 lab=RF22}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 220 0 0 {name=RF23
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l175 lab=RF22}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l176 lab=RF23}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 220 0 0 {name=RF24
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l178 lab=RF23}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l179 lab=RF24}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 220 0 0 {name=RF25
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l181 lab=RF24}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=165 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l184 lab=VDRV}
C {devices/lab_pin.sym} 300 530 0 1 {name=l185 lab=VSS}
T {300 pF, 30 pC driver packets droop under 100 mV} 325 455 0 0 0.2 0.2 {}
