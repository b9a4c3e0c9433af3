* an instance of a subcircuit that is not defined
.subckt pair IN OUT VSS
x1 IN MID VSS cell
.ends
xdut in out 0 pair
.end
