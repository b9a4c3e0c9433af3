* cicada-lift parked drift: levels of a parked weight-4 slice after the longest time between refreshes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/inv.spice
.include ../build/xschem/nand2.spice
.include ../build/xschem/nor2.spice
.include ../build/xschem/dffr.spice
.include ../build/xschem/clkgen.spice
.include ../build/pump.spice
.include ../build/xschem/drvreg.spice
.include ../build/xschem/divider.spice
.include ../build/xschem/comparator.spice
.include ../spice/ctrl_cosim.spice
.include ../spice/wireload.spice
.include ../spice/trim_code.spice

* The output is held 100 mV above the target for the whole run, so the comparator never asks for
* a packet and every slice stays parked from the start.
.param release = 20u
.include ../spice/regulation_start.spice
.include ../spice/regulation_held.spice
.include ../spice/regulation_slices.spice

* A group is refreshed at least every 3 x 128 cycles and the refresh waits for the first low of
* the next burst, so a group stays parked for 19.6 us at most. The parked bench parks every slice
* for its first 1.8 us, so it starts groups 2 and 4 at their levels 17.8 us after parking.
.tran 0.2n 17.8u 0 2n uic
.control
set num_threads=1
set xtrtol=7
save v(vd) v(xpump.xs_4a.n1) v(xpump.xs_4a.n2) v(xpump.xs_4a.n3) v(xpump.xs_4a.n4)
save v(xpump.xs_4a.n5) v(xpump.xs_4a.n6) v(xpump.xs_4a.vs) v(xpump.xs_4a.vp) v(xpump.xs_4a.vref)
save v(xpump.xs_4a.xchain.m2) v(xpump.xs_4a.xchain.m3) v(xpump.xs_4a.xchain.m4) v(xpump.xs_4a.xchain.m5) v(xpump.xs_4a.xchain.m6)
save v(xpump.xs_4a.xchain.m6u) v(xpump.xs_4a.xchain.md) v(xpump.xs_4a.xstack.mr) v(xpump.xs_4a.xstack.pw3) v(xpump.xs_4a.xstack.vm)
run
rusage time

let end_us = 0
let end_us = time[length(time) - 1] * 1e6
if end_us < 17.79
  echo "error: the run ended at $&end_us us"
  quit 1
end

* levels at the end of the run
let park_vd = v(vd)[length(time) - 1]
let park_n1 = v(xpump.xs_4a.n1)[length(time) - 1]
let park_n2 = v(xpump.xs_4a.n2)[length(time) - 1]
let park_n3 = v(xpump.xs_4a.n3)[length(time) - 1]
let park_n4 = v(xpump.xs_4a.n4)[length(time) - 1]
let park_n5 = v(xpump.xs_4a.n5)[length(time) - 1]
let park_n6 = v(xpump.xs_4a.n6)[length(time) - 1]
let park_vs = v(xpump.xs_4a.vs)[length(time) - 1]
let park_vp = v(xpump.xs_4a.vp)[length(time) - 1]
let park_vref = v(xpump.xs_4a.vref)[length(time) - 1]
let park_m2 = v(xpump.xs_4a.xchain.m2)[length(time) - 1]
let park_m3 = v(xpump.xs_4a.xchain.m3)[length(time) - 1]
let park_m4 = v(xpump.xs_4a.xchain.m4)[length(time) - 1]
let park_m5 = v(xpump.xs_4a.xchain.m5)[length(time) - 1]
let park_m6 = v(xpump.xs_4a.xchain.m6)[length(time) - 1]
let park_m6u = v(xpump.xs_4a.xchain.m6u)[length(time) - 1]
let park_md = v(xpump.xs_4a.xchain.md)[length(time) - 1]
let park_mr = v(xpump.xs_4a.xstack.mr)[length(time) - 1]
let park_pw3 = v(xpump.xs_4a.xstack.pw3)[length(time) - 1]
let park_vm = v(xpump.xs_4a.xstack.vm)[length(time) - 1]

echo "park_vd = $&park_vd"
echo "park_n1 = $&park_n1"
echo "park_n2 = $&park_n2"
echo "park_n3 = $&park_n3"
echo "park_n4 = $&park_n4"
echo "park_n5 = $&park_n5"
echo "park_n6 = $&park_n6"
echo "park_vs = $&park_vs"
echo "park_vp = $&park_vp"
echo "park_vref = $&park_vref"
echo "park_m2 = $&park_m2"
echo "park_m3 = $&park_m3"
echo "park_m4 = $&park_m4"
echo "park_m5 = $&park_m5"
echo "park_m6 = $&park_m6"
echo "park_m6u = $&park_m6u"
echo "park_md = $&park_md"
echo "park_mr = $&park_mr"
echo "park_pw3 = $&park_pw3"
echo "park_vm = $&park_vm"
quit 0
.endc
.end
