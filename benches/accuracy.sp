* cicada-lift accuracy: cycle-averaged output in regulation with the held trim code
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
.param release = 1.8u
.include ../spice/regulation_start.spice
.include ../spice/regulation_held.spice
.include ../spice/regulation_slices.spice

.tran 0.2n 5u 0 2n uic
.control
set num_threads=1
set xtrtol=7
save v(vout)
run
rusage time

* an aborted run leaves its measures at zero, so it must end at the full length
let end_us = 0
let end_us = 1e6 * time[length(time) - 1]
if end_us < 4.999
  echo "error: the run stopped at $&end_us us"
  quit 1
end

* cycle average over whole clock periods, 40 of them
let vout_avg_v = -1
let vout_low = -1
let vout_high = -1
meas tran vout_avg_v avg v(vout) from=3u to=5u
meas tran vout_low min v(vout) from=3u to=5u
meas tran vout_high max v(vout) from=3u to=5u
if (vout_avg_v < 0) | (vout_low < 0) | (vout_high < 0)
  echo "error: no regulation window measured"
  quit 1
end
let ripple_mv = 1000 * (vout_high - vout_low)
echo "vout_avg_v = $&vout_avg_v"
echo "ripple_mv = $&ripple_mv"
quit 0
.endc
.end
