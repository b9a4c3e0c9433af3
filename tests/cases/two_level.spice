* two-level netlist with a MOS pair and a MIM under a repeated subcircuit
.subckt cell A B VSS
XMN A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMP G A B B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
+ nf=1
XC1 A G sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
R1 G VSS 1k
.ends
.subckt pair IN OUT VSS
x1 IN MID VSS cell
x2 MID OUT VSS cell
.ends
xdut in out 0 pair
vin in 0 1
.end
