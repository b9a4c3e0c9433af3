* cicada_ctrl RTL in ngspice through d_cosim and Icarus

* ngspice lowercases the vvp path. For a hand run, give the run folder a link named
* $root (lowercase) to the repository root; signoff puts the absolute root in its place.
.subckt ctrl VDD VSS CLK EN LOW PUMP GEAR0 GEAR1 GEAR2 READY

* thresholds at half the supply
AIN [%vd(CLK VSS) %vd(EN VSS) %vd(LOW VSS)] [DCLK DEN DLOW] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* vector ports map most significant bit first
ARTL [DCLK DEN DLOW] [DPUMP DGEAR2 DGEAR1 DGEAR0 DREADY] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=1n

* edges like our 5 V gates
AOUT [DPUMP DGEAR0 DGEAR1 DGEAR2 DREADY] [%vd(PUMP VSS) %vd(GEAR0 VSS) %vd(GEAR1 VSS) %vd(GEAR2 VSS) %vd(READY VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends
