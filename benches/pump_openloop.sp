* cicada-lift drawn pump open loop: stacking stage gain of the weight-4 slices alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pump.spice

* supply behind its source impedance
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 0.5

* Each pump has its own VDRV, min(VDD, 2.6 x 1.2 V) behind the regulator's output impedance
* with its 300 pF of decoupling, and its own phases: gear 4, two non-overlapping 20 MHz phases
* with 1 ns edges and 2 ns gaps behind 200 Ohm, the other slices held low.
.subckt drive vdrv p1 p2 low
vregulator regulator_source 0 pwl(0 0 50n {min(vdd, 3.12)})
rregulator regulator_source vdrv 3
cdecouple vdrv 0 300p
vphase1 phase1_source 0 pulse(0 {vdd} 52n 1n 1n 21n 50n)
rphase1 phase1_source p1 200
vphase2 phase2_source 0 pulse(0 {vdd} 77n 1n 1n 21n 50n)
rphase2 phase2_source p2 200
vlow low_source 0 dc 0
rlow low_source low 200
.ends drive

* A: 5 uA on VOUT
xdrive_a vdrv_a p1_4a p2_4a low_a drive
xpump_a vdd 0 vdrv_a low_a low_a low_a low_a p1_4a p2_4a vd_a vout_a pump
cout_a vout_a 0 5p
iload_a vout_a 0 5u

* B: the same 5 uA on VD, VOUT unloaded
xdrive_b vdrv_b p1_4b p2_4b low_b drive
xpump_b vdd 0 vdrv_b low_b low_b low_b low_b p1_4b p2_4b vd_b vout_b pump
cout_b vout_b 0 1p
iload_b vd_b 0 5u

* KLU: the extracted pump splits every finger into its own device, and KLU ran a microsecond
* of this deck in 100 s against 150 s for Sparse. On the whole circuit KLU stopped the closed loop
* with "timestep too small", so the other benches keep Sparse.
.option klu

* The pump has no usable operating point, so the run starts from zero. The output capacitors only
* filter the ripple of an open-loop level, so they are small: into 20 pF the added voltage settled
* with a time constant of about 9 us at ss_cold and took 30 us, into 5 pF it settles in about 12 us.
* The run goes to 16 us and the last two microseconds are averaged.
.tran 0.2n 16u 0 2n uic
.save v(vout_a) v(vd_b) v(vout_b)
.control
set num_threads=1
run

* an aborted run leaves its measures at zero, so it must end at the full length
let end_us = 0
let end_us = 1e6 * time[length(time) - 1]
if end_us < 15.999
  echo "error: the run stopped at $&end_us us"
  quit 1
end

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
quit 0
.endc
.end
