v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=K}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -700 0 0 {name=MMAIN
W=20
L=0.5
nf=4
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l2 lab=K}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l3 lab=NW}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l4 lab=K}
T {W = 20, nf = 4: 1.3 V at 100 uA (ss, 0 C), the start-up peak of a unit stage} 360 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MWA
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=K}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l7 lab=NW}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l8 lab=NW}
T {W = 2: only charges the n-well, ties it to A while A is higher} 360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=MWK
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 lab=K}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l11 lab=NW}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l12 lab=NW}
T {W = 2: as MWA, ties the n-well to K while K is higher} 360 -280 0 0 0.2 0.2 {}
