v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VDRV}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 40 -810 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -700 0 0 {name=MP1
W=8
L=0.5
nf=2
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l1 lab=VDRV}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l3 lab=VDRV}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l4 lab=INB}
T {W = 8: first stage, 0.03 pF on clkgen} 360 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -550 0 0 {name=MN1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l5 lab=INB}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l8 lab=VSS}
T {W = 4} 360 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -700 0 0 {name=MP2
W=60
L=0.5
nf=12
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l9 lab=VDRV}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l10 lab=INB}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l11 lab=VDRV}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l12 lab=OUT}
T {W = 60: taper 8 from the first stage, edges near 1.5 ns into a unit phase} 660 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -550 0 0 {name=MN2
W=30
L=0.5
nf=6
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
C {devices/lab_pin.sym} 620 -580 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l16 lab=VSS}
T {W = 30} 660 -530 0 0 0.2 0.2 {}
