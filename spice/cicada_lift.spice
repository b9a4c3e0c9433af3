* cicada-lift top level
.include ctrl_cosim.spice
.include pump.spice
.include wireload.spice

.subckt cicada_lift VDD VSS CLK EN VREF TRIM0 TRIM1 TRIM2 VOUT VD READY
xctrl VDD VSS CLK EN LOW PUMP GEAR0 GEAR1 GEAR2 READY ctrl
xclock VDD VSS CLK PUMP GEAR0 GEAR1 GEAR2 P1_1 P2_1 P1_2 P2_2 P1_4 P2_4 CMPCLK clkgen
xregulator VDD VSS VREF EN VDRV drvreg
xpump VDD VSS VDRV P1_1 P2_1 P1_2 P2_2 P1_4 P2_4 VD VOUT pump
xdivider VDD VSS VOUT TRIM0 TRIM1 TRIM2 VFB divider
xcomparator VDD VSS CMPCLK EN VREF VFB LOW comparator

* wire loads between blocks
xwire_vfb VFB VSS wire_sense
xwire_low LOW VSS wire_logic
xwire_cmpclk CMPCLK VSS wire_logic
xwire_vdrv VDRV VSS wire_supply
xwire_vout VOUT VSS wire_output
.ends cicada_lift
