cicada-lift open-loop stacking gain, weight-4 slices alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/driver.spice
.include ../build/xschem/dickson.spice
.include ../build/xschem/stack.spice
.include ../spice/pump.spice
.include ../spice/wireload.spice

* Draft: the phases come from sources here. The final deck drives P1_4 and P2_4
* from clkgen (PUMP = 1, GEAR = 4) and VDRV from drvreg.

* supplies, ramped because the pump has no usable operating point
VSUP vsup 0 PWL(0 0 100n {vdd})
RSUP vsup vdd 20
VDRVS vdrvs 0 PWL(0 0 100n {min(vdd, 3.12)})
RDRV vdrvs vdrv 20
CDRV vdrv 0 100p

* 20 MHz phases, 2 ns gaps, 1 ns edges
VP1 p1s 0 PULSE(0 {vdd} 1n 1n 1n 21n 50n)
RP1 p1s p1 100
VP2 p2s 0 PULSE(0 {vdd} 26n 1n 1n 21n 50n)
RP2 p2s p2 100

* load on VOUT
xout vdd 0 vdrv 0 0 0 0 p1 p2 vd_a vout_a pump
COUT_A vout_a 0 20p
ILOAD_A vout_a 0 5u

* same load on VD, VOUT unloaded
xdickson vdd 0 vdrv 0 0 0 0 p1 p2 vd_b vout_b pump
COUT_B vout_b 0 20p
ILOAD_B vd_b 0 5u

.save v(vout_a) v(vd_b) v(vd_a)
.tran 0.1n 16u uic

.control
set num_threads=1
run
meas tran vout_v avg v(vout_a) from=15u to=16u
meas tran vd_v avg v(vd_b) from=15u to=16u
meas tran vout_early avg v(vout_a) from=14u to=15u
if vout_v < 0 or vd_v < 0
  echo "error: a measure failed"
  quit 1
end
let stack_add_v = vout_v - vd_v
let drift_v = vout_v - vout_early
echo "stack_add_v = $&stack_add_v"
echo "vd_v = $&vd_v"
echo "vout_v = $&vout_v"
echo "drift_v = $&drift_v"
.endc
.end
