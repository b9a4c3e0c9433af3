* cicada-lift estimated wire loads and parasitics
* Every value is an estimate for the schematic and goes once the block is drawn.
* Plate figures use the MIM sizes of the unit slice, 2% of the capacitor as its bottom-plate load.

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

* pump
.subckt wire_phase A VSS
* driver to the slice's capacitors: 150 um of 5 um wide met2 at 0.2 fF/um
C1 A VSS 30f
.ends wire_phase

.subckt wire_dickson_node A VSS
* 60 um of met2 at 0.15 fF/um plus the n-well of the macro-diode whose cathode it is
C1 A VSS 20f
.ends wire_dickson_node

.subckt nwell_macrodiode A VSS
* n-well of one macro-diode, about 110 um2 at 0.09 fF/um2 with sidewall, halved by its reverse bias
C1 A VSS 10f
.ends nwell_macrodiode

.subckt dnwell_switch A VSS
* deep n-well of T2, tied to VD, about 400 um2 at 0.12 fF/um2
C1 A VSS 50f
.ends dnwell_switch

.subckt plate_small A VSS
* 1.3 pF MIM: met3 plate to substrate is 12 aF/um2 plus 41 aF/um fringe, about 1%, doubled for the feed
C1 A VSS 26f
.ends plate_small

.subckt plate_ce A VSS
* Ce of 1.35 pF, its bottom plate on Vp
C1 A VSS 27f
.ends plate_ce

.subckt plate_stack A VSS
* one 4 pF member of the Cr pair
C1 A VSS 81f
.ends plate_stack

.subckt plate_pump A VSS
* one 2.6 pF member of a pump capacitor pair
C1 A VSS 52f
.ends plate_pump

.subckt plate_output A VSS
* one 3.2 pF member of the C_D pair
C1 A VSS 64f
.ends plate_output
