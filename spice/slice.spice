* cicada-lift unit pump slice
.subckt slice VDD VSS PH1 PH2 VD VOUT
xchain VDD PH1 PH2 N1 N2 N3 N4 N5 N6 VD dickson
xstack VDD VD N6 N4 N3 N2 VOUT VS VP VREF stack
.ends slice
