* an instance with one node too few
.subckt cell A B VSS
XMN A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
xdut in 0 cell
.end
