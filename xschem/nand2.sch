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
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 40 -610 0 0 {name=p4 lab=B}
C {devices/opin.sym} 40 -580 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 0 {name=MPA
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l4 lab=Y}
T {W = 2: one pull-up on, as the inverter} 350 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -420 0 0 {name=MPB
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
C {devices/lab_pin.sym} 320 -450 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l8 lab=Y}
T {W = 2: as MPA} 350 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -240 0 0 {name=MNA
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l12 lab=MID}
T {W = 2: two in series match the inverter pull-down} 350 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -60 0 0 {name=MNB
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l13 lab=MID}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l16 lab=VSS}
T {W = 2: as MNA} 350 -25 0 0 0.2 0.2 {}
