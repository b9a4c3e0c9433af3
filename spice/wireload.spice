* cicada-lift estimated wire loads and parasitics
* Every value is an estimate for the schematic and goes once the block is drawn.

* between blocks
.subckt wire_sense A VSS
* 150 um of met1 at 0.1 fF/um including fringe
C1 A VSS 15f
.ends wire_sense

.subckt wire_logic A VSS
* 100 um of met1 at 0.1 fF/um
C1 A VSS 10f
.ends wire_logic

.subckt wire_supply A VSS
* 400 um of 5 um wide met3 strap at 0.25 fF/um
C1 A VSS 100f
.ends wire_supply

.subckt wire_output A VSS
* 300 um of 2 um wide met2 at 0.15 fF/um, with the divider and electrode pads
C1 A VSS 50f
.ends wire_output
