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
C {devices/ipin.sym} 40 -870 0 0 {name=p2 lab=PH1}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=PH2}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=N1}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=N2}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=N3}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=N4}
C {devices/iopin.sym} 40 -690 0 0 {name=p8 lab=N5}
C {devices/iopin.sym} 40 -660 0 0 {name=p9 lab=N6}
C {devices/iopin.sym} 40 -630 0 0 {name=p10 lab=VD}
C {macrodiode.sym} 300 -700 0 0 {name=XD1}
C {devices/lab_pin.sym} 240 -700 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 360 -700 0 1 {name=l2 lab=N1}
C {macrodiode.sym} 600 -700 0 0 {name=XD2}
C {devices/lab_pin.sym} 540 -700 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l4 lab=N2}
C {macrodiode.sym} 900 -700 0 0 {name=XD3}
C {devices/lab_pin.sym} 840 -700 0 0 {name=l5 lab=N2}
C {devices/lab_pin.sym} 960 -700 0 1 {name=l6 lab=N3}
C {macrodiode.sym} 1200 -700 0 0 {name=XD4}
C {devices/lab_pin.sym} 1140 -700 0 0 {name=l7 lab=N3}
C {devices/lab_pin.sym} 1260 -700 0 1 {name=l8 lab=N4}
C {macrodiode.sym} 1500 -700 0 0 {name=XD5}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l9 lab=N4}
C {devices/lab_pin.sym} 1560 -700 0 1 {name=l10 lab=N5}
C {macrodiode.sym} 1800 -700 0 0 {name=XD6}
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l11 lab=N5}
C {devices/lab_pin.sym} 1860 -700 0 1 {name=l12 lab=N6}
C {macrodiode.sym} 2100 -700 0 0 {name=XD7}
C {devices/lab_pin.sym} 2040 -700 0 0 {name=l13 lab=N6}
C {devices/lab_pin.sym} 2160 -700 0 1 {name=l14 lab=VD}
T {Every diode is the same macro-diode cell, sized for the unit slice} 300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l16 lab=PH2}
T {25.5 x 25.5: 1.3 pF, node stays under 4.5 V} 640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -450 0 0 {name=C2A model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l17 lab=N2}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l18 lab=M2}
T {C2A to C5A: top plate on the node, so that the met3 plate's 22 fF to the substrate lands on the floating midpoint} 940 -500 0 0 0.2 0.2 {}
T {36 x 36: 2.6 pF each, 1.3 pF in series, a pair above 4.5 V} 940 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -350 0 0 {name=C2B model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l19 lab=M2}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l20 lab=PH1}
C {sky130_fd_pr/diode.sym} 1050 -450 0 0 {name=DM2A
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -420 0 1 {name=l21 lab=M2}
C {devices/lab_pin.sym} 1050 -480 0 1 {name=l22 lab=N2}
C {sky130_fd_pr/diode.sym} 1050 -350 0 0 {name=DM2B
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -320 0 1 {name=l23 lab=PH1}
C {devices/lab_pin.sym} 1050 -380 0 1 {name=l24 lab=M2}
T {reverse diodes: DC path that starts the midpoint halfway} 1090 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -450 0 0 {name=C3A model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l25 lab=N3}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l26 lab=M3}
T {36 x 36: 2.6 pF each, 1.3 pF in series, a pair above 4.5 V} 1240 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -350 0 0 {name=C3B model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l27 lab=M3}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l28 lab=PH2}
C {sky130_fd_pr/diode.sym} 1350 -450 0 0 {name=DM3A
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -420 0 1 {name=l29 lab=M3}
C {devices/lab_pin.sym} 1350 -480 0 1 {name=l30 lab=N3}
C {sky130_fd_pr/diode.sym} 1350 -350 0 0 {name=DM3B
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -320 0 1 {name=l31 lab=PH2}
C {devices/lab_pin.sym} 1350 -380 0 1 {name=l32 lab=M3}
T {reverse diodes: DC path that starts the midpoint halfway} 1390 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -450 0 0 {name=C4A model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -480 0 1 {name=l33 lab=N4}
C {devices/lab_pin.sym} 1500 -420 0 1 {name=l34 lab=M4}
T {36 x 36: 2.6 pF each, 1.3 pF in series, a pair above 4.5 V} 1540 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -350 0 0 {name=C4B model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -380 0 1 {name=l35 lab=M4}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l36 lab=PH1}
C {sky130_fd_pr/diode.sym} 1650 -450 0 0 {name=DM4A
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 -420 0 1 {name=l37 lab=M4}
C {devices/lab_pin.sym} 1650 -480 0 1 {name=l38 lab=N4}
C {sky130_fd_pr/diode.sym} 1650 -350 0 0 {name=DM4B
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 -320 0 1 {name=l39 lab=PH1}
C {devices/lab_pin.sym} 1650 -380 0 1 {name=l40 lab=M4}
T {reverse diodes: DC path that starts the midpoint halfway} 1690 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -450 0 0 {name=C5A model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l41 lab=N5}
C {devices/lab_pin.sym} 1800 -420 0 1 {name=l42 lab=M5}
T {36 x 36: 2.6 pF each, 1.3 pF in series, a pair above 4.5 V} 1840 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -350 0 0 {name=C5B model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -380 0 1 {name=l43 lab=M5}
C {devices/lab_pin.sym} 1800 -320 0 1 {name=l44 lab=PH2}
C {sky130_fd_pr/diode.sym} 1950 -450 0 0 {name=DM5A
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1950 -420 0 1 {name=l45 lab=M5}
C {devices/lab_pin.sym} 1950 -480 0 1 {name=l46 lab=N5}
C {sky130_fd_pr/diode.sym} 1950 -350 0 0 {name=DM5B
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1950 -320 0 1 {name=l47 lab=PH2}
C {devices/lab_pin.sym} 1950 -380 0 1 {name=l48 lab=M5}
T {reverse diodes: DC path that starts the midpoint halfway} 1990 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -450 0 0 {name=C6A model=cap_mim_m3_1 W=44 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -480 0 1 {name=l49 lab=M6}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l50 lab=N6}
T {44 x 40: 3.55 pF each, the most that column 6 holds; node 6 reaches 9.8 V at ff_hot, so three in series} 2140 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -350 0 0 {name=C6B model=cap_mim_m3_1 W=44 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -380 0 1 {name=l51 lab=M6}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l52 lab=M6U}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -250 0 0 {name=C6C model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l65 lab=M6U}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l66 lab=PH1}
T {50 x 50: 5.0 pF, the largest MIM drawn, above C1; with C6A and C6B 1.31 pF, as the other nodes} 2140 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2250 -450 0 0 {name=DM6A
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -420 0 1 {name=l53 lab=M6}
C {devices/lab_pin.sym} 2250 -480 0 1 {name=l54 lab=N6}
C {sky130_fd_pr/diode.sym} 2250 -350 0 0 {name=DM6B
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -320 0 1 {name=l55 lab=M6U}
C {devices/lab_pin.sym} 2250 -380 0 1 {name=l56 lab=M6}
T {reverse diodes: DC path that starts the midpoints at thirds} 2290 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2250 -250 0 0 {name=DM6C
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -220 0 1 {name=l67 lab=PH1}
C {devices/lab_pin.sym} 2250 -280 0 1 {name=l68 lab=M6U}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -450 0 0 {name=CDA model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -480 0 1 {name=l57 lab=MD}
C {devices/lab_pin.sym} 2400 -420 0 1 {name=l58 lab=VD}
T {C_D: 40 x 40, 3.2 pF each, 1.6 pF in series} 2440 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -350 0 0 {name=CDB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -380 0 1 {name=l59 lab=MD}
C {devices/lab_pin.sym} 2400 -320 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/diode.sym} 2550 -450 0 0 {name=DMDA
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2550 -420 0 1 {name=l61 lab=MD}
C {devices/lab_pin.sym} 2550 -480 0 1 {name=l62 lab=VD}
C {sky130_fd_pr/diode.sym} 2550 -350 0 0 {name=DMDB
model=diode_pd2nw_05v5
area=1
perim=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2550 -320 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2550 -380 0 1 {name=l64 lab=MD}
