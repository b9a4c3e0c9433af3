* cicada-lift open loop: stacking stage gain of the weight-4 slices alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clkgen.spice
.include ../build/xschem/drvreg.spice
.include ../build/xschem/driver.spice
.include ../build/xschem/dickson.spice
.include ../build/xschem/stack.spice
.include ../spice/pump.spice
.include ../spice/wireload.spice

* supply, clock and reference behind real source impedances
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 200
vreference reference_source 0 dc 1.2
rreference reference_source vref 1k
venable enable_source 0 pwl(0 0 60n 0 61n {vdd})
renable enable_source en 1k

* gear 4, every cycle pumping
vpump pump_source 0 pwl(0 0 60n 0 61n {vdd})
rpump pump_source pump 1k
vhigh high_source 0 pwl(0 0 50n {vdd})
rhigh high_source gear2 1k

* A: 5 uA on VOUT
xclock_a vdd 0 clk pump 0 0 gear2 p1_1a p2_1a p1_2a p2_2a p1_4a p2_4a cmpclk_a clkgen
xregulator_a vdd 0 vref en vdrv_a drvreg
xpump_a vdd 0 vdrv_a p1_1a p2_1a p1_2a p2_2a p1_4a p2_4a vd_a vout_a pump
cout_a vout_a 0 5p
iload_a vout_a 0 5u

* B: the same 5 uA on VD, VOUT unloaded
xclock_b vdd 0 clk pump 0 0 gear2 p1_1b p2_1b p1_2b p2_2b p1_4b p2_4b cmpclk_b clkgen
xregulator_b vdd 0 vref en vdrv_b drvreg
xpump_b vdd 0 vdrv_b p1_1b p2_1b p1_2b p2_2b p1_4b p2_4b vd_b vout_b pump
cout_b vout_b 0 1p
iload_b vd_b 0 5u

* The pump has no usable operating point, so the run starts from zero. The output capacitors only
* filter the ripple of an open-loop level, so they are small: into 20 pF the added voltage settled
* with a time constant of about 9 us at ss_cold and took 30 us, into 5 pF it settles in about 12 us.
* The run goes to 16 us and the last two microseconds are averaged.
.tran 0.2n 16u 0 2n uic
.save v(vout_a) v(vd_b) v(vout_b)
.control
run
meas tran vout_v avg v(vout_a) from=14u to=16u
meas tran vd_v avg v(vd_b) from=14u to=16u
meas tran vout_earlier_v avg v(vout_a) from=12u to=14u
meas tran vd_earlier_v avg v(vd_b) from=12u to=14u
let added_v = vout_v - vd_v
let drift_mv = 500 * (added_v - (vout_earlier_v - vd_earlier_v))
echo "vout_v = $&vout_v"
echo "vd_v = $&vd_v"
echo "drift_mv = $&drift_mv"

* Not settled, no figure. The drift is per microsecond between the last two windows. The added
* voltage approaches with a time constant of about 2.5 us, so 20 mV/us leaves about 50 mV to come.
if abs(drift_mv) > 20
  echo "stack_add_v not printed: the added voltage still drifts by $&drift_mv mV/us"
else
  echo "stack_add_v = $&added_v"
end
.endc
.end
