v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=VD}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=NTOP}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=NTAP}
C {devices/iopin.sym} 40 -780 0 0 {name=p10 lab=NREF}
C {devices/ipin.sym} 40 -630 0 0 {name=p5 lab=NLOW}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=VOUT}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=VS}
C {devices/iopin.sym} 40 -690 0 0 {name=p8 lab=VP}
C {devices/iopin.sym} 40 -660 0 0 {name=p9 lab=VREF}
C {macrodiode.sym} 600 -700 0 0 {name=XDS2}
C {devices/lab_pin.sym} 540 -700 0 0 {name=l3 lab=VD}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l4 lab=VS}
C {macrodiode.sym} 900 -700 0 0 {name=XDS3}
C {devices/lab_pin.sym} 840 -700 0 0 {name=l5 lab=VS}
C {devices/lab_pin.sym} 960 -700 0 1 {name=l6 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -450 0 0 {name=MT1A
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
C {devices/lab_pin.sym} 320 -480 0 1 {name=l9 lab=VD}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l10 lab=NTOP}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l11 lab=VD}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l12 lab=VS1}
T {T1A: W = 20, only 1.6 V of gate drive in phase 2 at ss} 360 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=MT1B
W=10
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l13 lab=VS1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l14 lab=NTAP}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 lab=VS1}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l16 lab=VP}
T {T1B: W = 10, splits T1 so that no gate sees more than 5 V to Vp} 360 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -450 0 0 {name=MT2A
W=10
L=0.5
nf=2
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
C {devices/lab_pin.sym} 720 -480 0 1 {name=l31 lab=VP}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l32 lab=NTAP}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l33 lab=VREF}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l34 lab=VM}
T {T2A: W = 10, takes the stacked swing so that T2B never sees more than 5 V} 760 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -250 0 0 {name=MT2B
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l35 lab=VM}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l36 lab=NLOW}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l37 lab=VREF}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l38 lab=VREF}
T {T2B: W = 20, gated from N2, firmly off in the stacking phase so that T1 lifts Vp to VD} 760 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -450 0 0 {name=CE model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -480 0 1 {name=l21 lab=VS}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l22 lab=VP}
T {Ce: 26 x 26, 1.35 pF, below the 1.6 pF of C_D, holds at most 4.1 V open loop at ss_cold} 1040 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -450 0 0 {name=CRA model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -480 0 1 {name=l23 lab=MR}
C {devices/lab_pin.sym} 1300 -420 0 1 {name=l24 lab=VREF}
T {Cr: 45 x 45, 4 pF each, 2 pF in series, keeps the Vref ripple near 1 V at ff_hot} 1340 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -350 0 0 {name=CRB model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l25 lab=MR}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/diode.sym} 1450 -450 0 0 {name=DMRA
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1450 -420 0 1 {name=l27 lab=MR}
C {devices/lab_pin.sym} 1450 -480 0 1 {name=l28 lab=VREF}
C {sky130_fd_pr/diode.sym} 1450 -350 0 0 {name=DMRB
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1450 -320 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1450 -380 0 1 {name=l30 lab=MR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -700 0 0 {name=MT3
W=10
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l39 lab=NREF}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l40 lab=NLOW}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l41 lab=VREF}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l42 lab=VREF}
T {T3: W = 10, switch from Vref to N3 while N3 is low, no diode drop above the tap} 1260 -680 0 0 0.2 0.2 {}
T {T2A, T2B and T3 share one isolated p-well on Vref} 1200 -600 0 0 0.2 0.2 {}
