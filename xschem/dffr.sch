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
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 40 -610 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} 40 -580 0 0 {name=p5 lab=RN}
C {devices/opin.sym} 40 -550 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l4 lab=CKB}
T {W = 1 / 0.5: local clock, loads only the four gates} 350 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -420 0 0 {name=MNC1
W=0.5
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
C {devices/lab_pin.sym} 320 -450 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l8 lab=VSS}
T {W = 1 / 0.5: local clock, loads only the four gates} 350 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -240 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l12 lab=CK}
T {W = 1 / 0.5: local clock, loads only the four gates} 350 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -60 0 0 {name=MNC2
W=0.5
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l13 lab=CK}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l16 lab=VSS}
T {W = 1 / 0.5: local clock, loads only the four gates} 350 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 120 0 0 {name=MPR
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 120 0 0 {name=l18 lab=RN}
C {devices/lab_pin.sym} 320 120 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 150 0 1 {name=l20 lab=RST}
T {W = 1 / 0.5: reset is not timed} 350 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MNR
W=0.5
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
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 lab=RST}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=RN}
C {devices/lab_pin.sym} 320 300 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 330 0 1 {name=l24 lab=VSS}
T {W = 1 / 0.5: reset is not timed} 350 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -600 0 0 {name=MNT1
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
C {devices/lab_pin.sym} 580 -630 0 1 {name=l25 lab=D}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l28 lab=M1}
T {W = 1: pass gate into one gate input} 610 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -420 0 0 {name=MPT1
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
C {devices/lab_pin.sym} 580 -450 0 1 {name=l29 lab=D}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 580 -420 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l32 lab=M1}
T {W = 1: pass gate into one gate input} 610 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -240 0 0 {name=MPM1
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
C {devices/lab_pin.sym} 580 -270 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l34 lab=M1}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l36 lab=MB}
T {W = 1: internal node} 610 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -60 0 0 {name=MPM2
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
C {devices/lab_pin.sym} 580 -90 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l38 lab=RN}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l40 lab=MB}
T {W = 1: internal node} 610 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 120 0 0 {name=MNM1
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
C {devices/lab_pin.sym} 580 90 0 1 {name=l41 lab=MB}
C {devices/lab_pin.sym} 540 120 0 0 {name=l42 lab=M1}
C {devices/lab_pin.sym} 580 120 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 1 {name=l44 lab=MM}
T {W = 1: two in series} 610 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 300 0 0 {name=MNM2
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
C {devices/lab_pin.sym} 580 270 0 1 {name=l45 lab=MM}
C {devices/lab_pin.sym} 540 300 0 0 {name=l46 lab=RN}
C {devices/lab_pin.sym} 580 300 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 580 330 0 1 {name=l48 lab=VSS}
T {W = 1: two in series} 610 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -600 0 0 {name=MPMF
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
C {devices/lab_pin.sym} 840 -630 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l50 lab=MB}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l52 lab=MF}
T {W = 1 / 0.5: keeper} 870 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -420 0 0 {name=MNMF
W=0.5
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
C {devices/lab_pin.sym} 840 -450 0 1 {name=l53 lab=MF}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l54 lab=MB}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l56 lab=VSS}
T {W = 1 / 0.5: keeper} 870 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -240 0 0 {name=MNT2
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
C {devices/lab_pin.sym} 840 -270 0 1 {name=l57 lab=MF}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l58 lab=CK}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l60 lab=M1}
T {W = 1: keeper pass gate} 870 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -60 0 0 {name=MPT2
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
C {devices/lab_pin.sym} 840 -90 0 1 {name=l61 lab=MF}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l62 lab=CKB}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l64 lab=M1}
T {W = 1: keeper pass gate} 870 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 120 0 0 {name=MNT3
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
C {devices/lab_pin.sym} 840 90 0 1 {name=l65 lab=MB}
C {devices/lab_pin.sym} 800 120 0 0 {name=l66 lab=CK}
C {devices/lab_pin.sym} 840 120 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 840 150 0 1 {name=l68 lab=S1}
T {W = 1: pass gate into one gate input} 870 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 300 0 0 {name=MPT3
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
C {devices/lab_pin.sym} 840 270 0 1 {name=l69 lab=MB}
C {devices/lab_pin.sym} 800 300 0 0 {name=l70 lab=CKB}
C {devices/lab_pin.sym} 840 300 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 840 330 0 1 {name=l72 lab=S1}
T {W = 1: pass gate into one gate input} 870 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -600 0 0 {name=MPS1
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
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l74 lab=RST}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l76 lab=SM}
T {W = 4: series pull-up drives Q as the nor2} 1130 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -420 0 0 {name=MPS2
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
C {devices/lab_pin.sym} 1100 -450 0 1 {name=l77 lab=SM}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l78 lab=S1}
C {devices/lab_pin.sym} 1100 -420 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1100 -390 0 1 {name=l80 lab=Q}
T {W = 4: series pull-up drives Q as the nor2} 1130 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -240 0 0 {name=MNS1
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
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l82 lab=S1}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l84 lab=VSS}
T {W = 1: as the nor2} 1130 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -60 0 0 {name=MNS2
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
C {devices/lab_pin.sym} 1100 -90 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l86 lab=RST}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l88 lab=VSS}
T {W = 1: as the nor2} 1130 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 120 0 0 {name=MPSF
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
C {devices/lab_pin.sym} 1100 90 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l92 lab=SF}
T {W = 1 / 0.5: keeper} 1130 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 300 0 0 {name=MNSF
W=0.5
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
C {devices/lab_pin.sym} 1100 270 0 1 {name=l93 lab=SF}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l96 lab=VSS}
T {W = 1 / 0.5: keeper} 1130 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -600 0 0 {name=MNT4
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
C {devices/lab_pin.sym} 1360 -630 0 1 {name=l97 lab=SF}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l98 lab=CKB}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l100 lab=S1}
T {W = 1: keeper pass gate} 1390 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -420 0 0 {name=MPT4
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
C {devices/lab_pin.sym} 1360 -450 0 1 {name=l101 lab=SF}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l102 lab=CK}
C {devices/lab_pin.sym} 1360 -420 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1360 -390 0 1 {name=l104 lab=S1}
T {W = 1: keeper pass gate} 1390 -385 0 0 0.2 0.2 {}
