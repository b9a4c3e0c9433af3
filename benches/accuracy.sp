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
.include ../spice/regulation_start.spice

* the other slices start as the weight-1 slice does
.ic v(vd)={vd_start} v(xpump.vd_2)={vd_start}
.ic v(xpump.xs_2a.n1)={n1_start} v(xpump.xs_2a.n2)={n2_start} v(xpump.xs_2a.n3)={n3_start}
+ v(xpump.xs_2a.n4)={n4_start} v(xpump.xs_2a.n5)={n5_start} v(xpump.xs_2a.n6)={n6_start}
+ v(xpump.xs_2a.xchain.m2)={n2_start / 2} v(xpump.xs_2a.xchain.m3)={n3_start / 2}
+ v(xpump.xs_2a.xchain.m4)={n4_start / 2} v(xpump.xs_2a.xchain.m5)={n5_start / 2}
+ v(xpump.xs_2a.xchain.m6)={m6_share * n6_start} v(xpump.xs_2a.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_2a.xchain.md)={md_start}
.ic v(xpump.xs_2b.n1)={n1_start} v(xpump.xs_2b.n2)={n2_start} v(xpump.xs_2b.n3)={n3_start}
+ v(xpump.xs_2b.n4)={n4_start} v(xpump.xs_2b.n5)={n5_start} v(xpump.xs_2b.n6)={n6_start}
+ v(xpump.xs_2b.xchain.m2)={n2_start / 2} v(xpump.xs_2b.xchain.m3)={n3_start / 2}
+ v(xpump.xs_2b.xchain.m4)={n4_start / 2} v(xpump.xs_2b.xchain.m5)={n5_start / 2}
+ v(xpump.xs_2b.xchain.m6)={m6_share * n6_start} v(xpump.xs_2b.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_2b.xchain.md)={md_start}
.ic v(xpump.xs_4a.n1)={n1_start} v(xpump.xs_4a.n2)={n2_start} v(xpump.xs_4a.n3)={n3_start}
+ v(xpump.xs_4a.n4)={n4_start} v(xpump.xs_4a.n5)={n5_start} v(xpump.xs_4a.n6)={n6_start}
+ v(xpump.xs_4a.xchain.m2)={n2_start / 2} v(xpump.xs_4a.xchain.m3)={n3_start / 2}
+ v(xpump.xs_4a.xchain.m4)={n4_start / 2} v(xpump.xs_4a.xchain.m5)={n5_start / 2}
+ v(xpump.xs_4a.xchain.m6)={m6_share * n6_start} v(xpump.xs_4a.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_4a.xchain.md)={md_start}
.ic v(xpump.xs_4b.n1)={n1_start} v(xpump.xs_4b.n2)={n2_start} v(xpump.xs_4b.n3)={n3_start}
+ v(xpump.xs_4b.n4)={n4_start} v(xpump.xs_4b.n5)={n5_start} v(xpump.xs_4b.n6)={n6_start}
+ v(xpump.xs_4b.xchain.m2)={n2_start / 2} v(xpump.xs_4b.xchain.m3)={n3_start / 2}
+ v(xpump.xs_4b.xchain.m4)={n4_start / 2} v(xpump.xs_4b.xchain.m5)={n5_start / 2}
+ v(xpump.xs_4b.xchain.m6)={m6_share * n6_start} v(xpump.xs_4b.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_4b.xchain.md)={md_start}
.ic v(xpump.xs_4c.n1)={n1_start} v(xpump.xs_4c.n2)={n2_start} v(xpump.xs_4c.n3)={n3_start}
+ v(xpump.xs_4c.n4)={n4_start} v(xpump.xs_4c.n5)={n5_start} v(xpump.xs_4c.n6)={n6_start}
+ v(xpump.xs_4c.xchain.m2)={n2_start / 2} v(xpump.xs_4c.xchain.m3)={n3_start / 2}
+ v(xpump.xs_4c.xchain.m4)={n4_start / 2} v(xpump.xs_4c.xchain.m5)={n5_start / 2}
+ v(xpump.xs_4c.xchain.m6)={m6_share * n6_start} v(xpump.xs_4c.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_4c.xchain.md)={md_start}
.ic v(xpump.xs_4d.n1)={n1_start} v(xpump.xs_4d.n2)={n2_start} v(xpump.xs_4d.n3)={n3_start}
+ v(xpump.xs_4d.n4)={n4_start} v(xpump.xs_4d.n5)={n5_start} v(xpump.xs_4d.n6)={n6_start}
+ v(xpump.xs_4d.xchain.m2)={n2_start / 2} v(xpump.xs_4d.xchain.m3)={n3_start / 2}
+ v(xpump.xs_4d.xchain.m4)={n4_start / 2} v(xpump.xs_4d.xchain.m5)={n5_start / 2}
+ v(xpump.xs_4d.xchain.m6)={m6_share * n6_start} v(xpump.xs_4d.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_4d.xchain.md)={md_start}
.ic v(xpump.xs_2a.vs)={vs_start} v(xpump.xs_2a.vp)={vp_start} v(xpump.xs_2a.vref)={vref_start} v(xpump.xs_2a.xstack.mr)={mr_start}
.ic v(xpump.xs_2b.vs)={vs_start} v(xpump.xs_2b.vp)={vp_start} v(xpump.xs_2b.vref)={vref_start} v(xpump.xs_2b.xstack.mr)={mr_start}
.ic v(xpump.xs_4a.vs)={vs_start} v(xpump.xs_4a.vp)={vp_start} v(xpump.xs_4a.vref)={vref_start} v(xpump.xs_4a.xstack.mr)={mr_start}
.ic v(xpump.xs_4b.vs)={vs_start} v(xpump.xs_4b.vp)={vp_start} v(xpump.xs_4b.vref)={vref_start} v(xpump.xs_4b.xstack.mr)={mr_start}
.ic v(xpump.xs_4c.vs)={vs_start} v(xpump.xs_4c.vp)={vp_start} v(xpump.xs_4c.vref)={vref_start} v(xpump.xs_4c.xstack.mr)={mr_start}
.ic v(xpump.xs_4d.vs)={vs_start} v(xpump.xs_4d.vp)={vp_start} v(xpump.xs_4d.vref)={vref_start} v(xpump.xs_4d.xstack.mr)={mr_start}
.ic v(xpump.xs_2a.xchain.xd1.nw)={n1_start} v(xpump.xs_2a.xchain.xd2.nw)={n2_start} v(xpump.xs_2a.xchain.xd3.nw)={n3_start} v(xpump.xs_2a.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_2a.xchain.xd5.nw)={n5_start} v(xpump.xs_2a.xchain.xd6.nw)={n6_start} v(xpump.xs_2a.xchain.xd7.nw)={vd_start} v(xpump.xs_2a.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_2a.xstack.xds3.nw)={vs_start} v(xpump.xs_2a.xstack.vs1)={vd_start} v(xpump.xs_2a.xstack.vm)={vref_start} v(xpump.xs_2a.xstack.pw3)={vref_start}
.ic v(xpump.xs_2b.xchain.xd1.nw)={n1_start} v(xpump.xs_2b.xchain.xd2.nw)={n2_start} v(xpump.xs_2b.xchain.xd3.nw)={n3_start} v(xpump.xs_2b.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_2b.xchain.xd5.nw)={n5_start} v(xpump.xs_2b.xchain.xd6.nw)={n6_start} v(xpump.xs_2b.xchain.xd7.nw)={vd_start} v(xpump.xs_2b.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_2b.xstack.xds3.nw)={vs_start} v(xpump.xs_2b.xstack.vs1)={vd_start} v(xpump.xs_2b.xstack.vm)={vref_start} v(xpump.xs_2b.xstack.pw3)={vref_start}
.ic v(xpump.xs_4a.xchain.xd1.nw)={n1_start} v(xpump.xs_4a.xchain.xd2.nw)={n2_start} v(xpump.xs_4a.xchain.xd3.nw)={n3_start} v(xpump.xs_4a.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_4a.xchain.xd5.nw)={n5_start} v(xpump.xs_4a.xchain.xd6.nw)={n6_start} v(xpump.xs_4a.xchain.xd7.nw)={vd_start} v(xpump.xs_4a.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_4a.xstack.xds3.nw)={vs_start} v(xpump.xs_4a.xstack.vs1)={vd_start} v(xpump.xs_4a.xstack.vm)={vref_start} v(xpump.xs_4a.xstack.pw3)={vref_start}
.ic v(xpump.xs_4b.xchain.xd1.nw)={n1_start} v(xpump.xs_4b.xchain.xd2.nw)={n2_start} v(xpump.xs_4b.xchain.xd3.nw)={n3_start} v(xpump.xs_4b.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_4b.xchain.xd5.nw)={n5_start} v(xpump.xs_4b.xchain.xd6.nw)={n6_start} v(xpump.xs_4b.xchain.xd7.nw)={vd_start} v(xpump.xs_4b.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_4b.xstack.xds3.nw)={vs_start} v(xpump.xs_4b.xstack.vs1)={vd_start} v(xpump.xs_4b.xstack.vm)={vref_start} v(xpump.xs_4b.xstack.pw3)={vref_start}
.ic v(xpump.xs_4c.xchain.xd1.nw)={n1_start} v(xpump.xs_4c.xchain.xd2.nw)={n2_start} v(xpump.xs_4c.xchain.xd3.nw)={n3_start} v(xpump.xs_4c.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_4c.xchain.xd5.nw)={n5_start} v(xpump.xs_4c.xchain.xd6.nw)={n6_start} v(xpump.xs_4c.xchain.xd7.nw)={vd_start} v(xpump.xs_4c.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_4c.xstack.xds3.nw)={vs_start} v(xpump.xs_4c.xstack.vs1)={vd_start} v(xpump.xs_4c.xstack.vm)={vref_start} v(xpump.xs_4c.xstack.pw3)={vref_start}
.ic v(xpump.xs_4d.xchain.xd1.nw)={n1_start} v(xpump.xs_4d.xchain.xd2.nw)={n2_start} v(xpump.xs_4d.xchain.xd3.nw)={n3_start} v(xpump.xs_4d.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_4d.xchain.xd5.nw)={n5_start} v(xpump.xs_4d.xchain.xd6.nw)={n6_start} v(xpump.xs_4d.xchain.xd7.nw)={vd_start} v(xpump.xs_4d.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_4d.xstack.xds3.nw)={vs_start} v(xpump.xs_4d.xstack.vs1)={vd_start} v(xpump.xs_4d.xstack.vm)={vref_start} v(xpump.xs_4d.xstack.pw3)={vref_start}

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
