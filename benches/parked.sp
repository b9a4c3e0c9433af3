* cicada-lift parked: electrode recovery and stress with groups 2 and 4 starting parked at their lowest levels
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

* electrode
.param electrode_at = 3.4e-6
celectrode electrode 0 2p
vconnect connect 0 pwl(0 0 {electrode_at} 0 {electrode_at + 1n} 1)
sconnect vout electrode connect 0 electrode_switch
vdischarge discharge 0 pwl(0 1 {electrode_at - 5n} 1 {electrode_at - 4n} 0)
sdischarge electrode 0 discharge 0 electrode_switch
.model electrode_switch sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

* Groups 2 and 4 start at the levels that a parked group reaches 17.8 us after it parks (the
* park_* parameters of each corner, written by make park-levels). Every slice is parked during the 1.8 us
* hold too, so at release the two groups have been parked for the longest time between two
* refreshes of the group.
.ic v(xpump.xs_2a.n1)={park_n1} v(xpump.xs_2a.n2)={park_n2} v(xpump.xs_2a.n3)={park_n3}
+ v(xpump.xs_2a.n4)={park_n4} v(xpump.xs_2a.n5)={park_n5} v(xpump.xs_2a.n6)={park_n6}
+ v(xpump.xs_2a.xchain.m2)={park_m2} v(xpump.xs_2a.xchain.m3)={park_m3} v(xpump.xs_2a.xchain.m4)={park_m4}
+ v(xpump.xs_2a.xchain.m5)={park_m5} v(xpump.xs_2a.xchain.m6)={park_m6} v(xpump.xs_2a.xchain.m6u)={park_m6u} v(xpump.xs_2a.xchain.md)={park_md}
+ v(xpump.xs_2a.vs)={park_vs} v(xpump.xs_2a.vp)={park_vp} v(xpump.xs_2a.vref)={park_vref} v(xpump.xs_2a.xstack.mr)={park_mr}
+ v(xpump.xs_2a.xchain.xd1.nw)={park_n1} v(xpump.xs_2a.xchain.xd2.nw)={park_n2} v(xpump.xs_2a.xchain.xd3.nw)={park_n3}
+ v(xpump.xs_2a.xchain.xd4.nw)={park_n4} v(xpump.xs_2a.xchain.xd5.nw)={park_n5} v(xpump.xs_2a.xchain.xd6.nw)={park_n6}
+ v(xpump.xs_2a.xchain.xd7.nw)={max(park_vd, park_n6)} v(xpump.xs_2a.xstack.xds2.nw)={park_vs} v(xpump.xs_2a.xstack.xds3.nw)={vout_start}
+ v(xpump.xs_2a.xstack.vs1)={park_vp} v(xpump.xs_2a.xstack.vm)={park_vm} v(xpump.xs_2a.xstack.pw3)={park_pw3}
.ic v(xpump.xs_2b.n1)={park_n1} v(xpump.xs_2b.n2)={park_n2} v(xpump.xs_2b.n3)={park_n3}
+ v(xpump.xs_2b.n4)={park_n4} v(xpump.xs_2b.n5)={park_n5} v(xpump.xs_2b.n6)={park_n6}
+ v(xpump.xs_2b.xchain.m2)={park_m2} v(xpump.xs_2b.xchain.m3)={park_m3} v(xpump.xs_2b.xchain.m4)={park_m4}
+ v(xpump.xs_2b.xchain.m5)={park_m5} v(xpump.xs_2b.xchain.m6)={park_m6} v(xpump.xs_2b.xchain.m6u)={park_m6u} v(xpump.xs_2b.xchain.md)={park_md}
+ v(xpump.xs_2b.vs)={park_vs} v(xpump.xs_2b.vp)={park_vp} v(xpump.xs_2b.vref)={park_vref} v(xpump.xs_2b.xstack.mr)={park_mr}
+ v(xpump.xs_2b.xchain.xd1.nw)={park_n1} v(xpump.xs_2b.xchain.xd2.nw)={park_n2} v(xpump.xs_2b.xchain.xd3.nw)={park_n3}
+ v(xpump.xs_2b.xchain.xd4.nw)={park_n4} v(xpump.xs_2b.xchain.xd5.nw)={park_n5} v(xpump.xs_2b.xchain.xd6.nw)={park_n6}
+ v(xpump.xs_2b.xchain.xd7.nw)={max(park_vd, park_n6)} v(xpump.xs_2b.xstack.xds2.nw)={park_vs} v(xpump.xs_2b.xstack.xds3.nw)={vout_start}
+ v(xpump.xs_2b.xstack.vs1)={park_vp} v(xpump.xs_2b.xstack.vm)={park_vm} v(xpump.xs_2b.xstack.pw3)={park_pw3}
.ic v(xpump.xs_4a.n1)={park_n1} v(xpump.xs_4a.n2)={park_n2} v(xpump.xs_4a.n3)={park_n3}
+ v(xpump.xs_4a.n4)={park_n4} v(xpump.xs_4a.n5)={park_n5} v(xpump.xs_4a.n6)={park_n6}
+ v(xpump.xs_4a.xchain.m2)={park_m2} v(xpump.xs_4a.xchain.m3)={park_m3} v(xpump.xs_4a.xchain.m4)={park_m4}
+ v(xpump.xs_4a.xchain.m5)={park_m5} v(xpump.xs_4a.xchain.m6)={park_m6} v(xpump.xs_4a.xchain.m6u)={park_m6u} v(xpump.xs_4a.xchain.md)={park_md}
+ v(xpump.xs_4a.vs)={park_vs} v(xpump.xs_4a.vp)={park_vp} v(xpump.xs_4a.vref)={park_vref} v(xpump.xs_4a.xstack.mr)={park_mr}
+ v(xpump.xs_4a.xchain.xd1.nw)={park_n1} v(xpump.xs_4a.xchain.xd2.nw)={park_n2} v(xpump.xs_4a.xchain.xd3.nw)={park_n3}
+ v(xpump.xs_4a.xchain.xd4.nw)={park_n4} v(xpump.xs_4a.xchain.xd5.nw)={park_n5} v(xpump.xs_4a.xchain.xd6.nw)={park_n6}
+ v(xpump.xs_4a.xchain.xd7.nw)={max(park_vd, park_n6)} v(xpump.xs_4a.xstack.xds2.nw)={park_vs} v(xpump.xs_4a.xstack.xds3.nw)={vout_start}
+ v(xpump.xs_4a.xstack.vs1)={park_vp} v(xpump.xs_4a.xstack.vm)={park_vm} v(xpump.xs_4a.xstack.pw3)={park_pw3}
.ic v(xpump.xs_4b.n1)={park_n1} v(xpump.xs_4b.n2)={park_n2} v(xpump.xs_4b.n3)={park_n3}
+ v(xpump.xs_4b.n4)={park_n4} v(xpump.xs_4b.n5)={park_n5} v(xpump.xs_4b.n6)={park_n6}
+ v(xpump.xs_4b.xchain.m2)={park_m2} v(xpump.xs_4b.xchain.m3)={park_m3} v(xpump.xs_4b.xchain.m4)={park_m4}
+ v(xpump.xs_4b.xchain.m5)={park_m5} v(xpump.xs_4b.xchain.m6)={park_m6} v(xpump.xs_4b.xchain.m6u)={park_m6u} v(xpump.xs_4b.xchain.md)={park_md}
+ v(xpump.xs_4b.vs)={park_vs} v(xpump.xs_4b.vp)={park_vp} v(xpump.xs_4b.vref)={park_vref} v(xpump.xs_4b.xstack.mr)={park_mr}
+ v(xpump.xs_4b.xchain.xd1.nw)={park_n1} v(xpump.xs_4b.xchain.xd2.nw)={park_n2} v(xpump.xs_4b.xchain.xd3.nw)={park_n3}
+ v(xpump.xs_4b.xchain.xd4.nw)={park_n4} v(xpump.xs_4b.xchain.xd5.nw)={park_n5} v(xpump.xs_4b.xchain.xd6.nw)={park_n6}
+ v(xpump.xs_4b.xchain.xd7.nw)={max(park_vd, park_n6)} v(xpump.xs_4b.xstack.xds2.nw)={park_vs} v(xpump.xs_4b.xstack.xds3.nw)={vout_start}
+ v(xpump.xs_4b.xstack.vs1)={park_vp} v(xpump.xs_4b.xstack.vm)={park_vm} v(xpump.xs_4b.xstack.pw3)={park_pw3}
.ic v(xpump.xs_4c.n1)={park_n1} v(xpump.xs_4c.n2)={park_n2} v(xpump.xs_4c.n3)={park_n3}
+ v(xpump.xs_4c.n4)={park_n4} v(xpump.xs_4c.n5)={park_n5} v(xpump.xs_4c.n6)={park_n6}
+ v(xpump.xs_4c.xchain.m2)={park_m2} v(xpump.xs_4c.xchain.m3)={park_m3} v(xpump.xs_4c.xchain.m4)={park_m4}
+ v(xpump.xs_4c.xchain.m5)={park_m5} v(xpump.xs_4c.xchain.m6)={park_m6} v(xpump.xs_4c.xchain.m6u)={park_m6u} v(xpump.xs_4c.xchain.md)={park_md}
+ v(xpump.xs_4c.vs)={park_vs} v(xpump.xs_4c.vp)={park_vp} v(xpump.xs_4c.vref)={park_vref} v(xpump.xs_4c.xstack.mr)={park_mr}
+ v(xpump.xs_4c.xchain.xd1.nw)={park_n1} v(xpump.xs_4c.xchain.xd2.nw)={park_n2} v(xpump.xs_4c.xchain.xd3.nw)={park_n3}
+ v(xpump.xs_4c.xchain.xd4.nw)={park_n4} v(xpump.xs_4c.xchain.xd5.nw)={park_n5} v(xpump.xs_4c.xchain.xd6.nw)={park_n6}
+ v(xpump.xs_4c.xchain.xd7.nw)={max(park_vd, park_n6)} v(xpump.xs_4c.xstack.xds2.nw)={park_vs} v(xpump.xs_4c.xstack.xds3.nw)={vout_start}
+ v(xpump.xs_4c.xstack.vs1)={park_vp} v(xpump.xs_4c.xstack.vm)={park_vm} v(xpump.xs_4c.xstack.pw3)={park_pw3}
.ic v(xpump.xs_4d.n1)={park_n1} v(xpump.xs_4d.n2)={park_n2} v(xpump.xs_4d.n3)={park_n3}
+ v(xpump.xs_4d.n4)={park_n4} v(xpump.xs_4d.n5)={park_n5} v(xpump.xs_4d.n6)={park_n6}
+ v(xpump.xs_4d.xchain.m2)={park_m2} v(xpump.xs_4d.xchain.m3)={park_m3} v(xpump.xs_4d.xchain.m4)={park_m4}
+ v(xpump.xs_4d.xchain.m5)={park_m5} v(xpump.xs_4d.xchain.m6)={park_m6} v(xpump.xs_4d.xchain.m6u)={park_m6u} v(xpump.xs_4d.xchain.md)={park_md}
+ v(xpump.xs_4d.vs)={park_vs} v(xpump.xs_4d.vp)={park_vp} v(xpump.xs_4d.vref)={park_vref} v(xpump.xs_4d.xstack.mr)={park_mr}
+ v(xpump.xs_4d.xchain.xd1.nw)={park_n1} v(xpump.xs_4d.xchain.xd2.nw)={park_n2} v(xpump.xs_4d.xchain.xd3.nw)={park_n3}
+ v(xpump.xs_4d.xchain.xd4.nw)={park_n4} v(xpump.xs_4d.xchain.xd5.nw)={park_n5} v(xpump.xs_4d.xchain.xd6.nw)={park_n6}
+ v(xpump.xs_4d.xchain.xd7.nw)={max(park_vd, park_n6)} v(xpump.xs_4d.xstack.xds2.nw)={park_vs} v(xpump.xs_4d.xstack.xds3.nw)={vout_start}
+ v(xpump.xs_4d.xstack.vs1)={park_vp} v(xpump.xs_4d.xstack.vm)={park_vm} v(xpump.xs_4d.xstack.pw3)={park_pw3}
.ic v(vd)={park_vd} v(xpump.vd_2)={park_vd}

.tran 0.2n 6.4u 0 2n uic
.control
set num_threads=1
set xtrtol=7
save v(vout) v(gear0) v(gear1) v(gear2) v(pump) v(vd) v(vdd) v(xpump.ph1_2a)
save v(xpump.ph1_4a) v(xpump.vd_2) v(xpump.xs_2a.n2) v(xpump.xs_2a.n3)
save v(xpump.xs_2a.n4) v(xpump.xs_2a.n5) v(xpump.xs_2a.n6) v(xpump.xs_2a.vp)
save v(xpump.xs_2a.vref) v(xpump.xs_2a.vs) v(xpump.xs_2a.xchain.m6) v(xpump.xs_2a.xchain.m6u)
save v(xpump.xs_2a.xchain.md) v(xpump.xs_2a.xchain.xd6.nw) v(xpump.xs_2a.xchain.xd7.nw)
save v(xpump.xs_2a.xstack.mr) v(xpump.xs_2a.xstack.pw3) v(xpump.xs_2a.xstack.vm)
save v(xpump.xs_2a.xstack.vs1) v(xpump.xs_2a.xstack.xds2.nw) v(xpump.xs_2a.xstack.xds3.nw)
save v(xpump.xs_4a.n2) v(xpump.xs_4a.n3) v(xpump.xs_4a.n4) v(xpump.xs_4a.n5)
save v(xpump.xs_4a.n6) v(xpump.xs_4a.vp) v(xpump.xs_4a.vref) v(xpump.xs_4a.vs)
save v(xpump.xs_4a.xchain.m6) v(xpump.xs_4a.xchain.m6u) v(xpump.xs_4a.xchain.md) v(xpump.xs_4a.xchain.xd6.nw)
save v(xpump.xs_4a.xchain.xd7.nw) v(xpump.xs_4a.xstack.mr) v(xpump.xs_4a.xstack.pw3)
save v(xpump.xs_4a.xstack.vm) v(xpump.xs_4a.xstack.vs1) v(xpump.xs_4a.xstack.xds2.nw)
save v(xpump.xs_4a.xstack.xds3.nw)
run
rusage time

* regulated level over the 20 cycles before the electrode
let vout_avg_v = -1
meas tran vout_avg_v avg v(vout) from=2.4u to=3.4u
if vout_avg_v < 0
  echo "error: no regulation window measured"
  quit 1
end

* back within 2% for good: the last sample outside the band
let outside = (abs(v(vout) - vout_avg_v) gt 0.02 * vout_avg_v) * (time gt 3.4e-6)
let last_out = vecmax(outside * time)
if last_out > 6.39e-6
  echo "error: still outside the 2% band at the end of the run"
  quit 1
end
let recover_us = (last_out - 3.4e-6) * 1e6

* Terminal voltages of the devices of one slice of each parked group, the stacking stage and the
* top of the chain. The first 20 ns are left out: the drivers start from 0 V and lift every phase
* for a fraction of a nanosecond.
define larger(a, b) (a + b + abs(a - b)) / 2
let late = time gt 20e-9
* mos_gate_v
let mos_gate_v = 0
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n5) - v(xpump.xs_2a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n5) - v(xpump.xs_2a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.vs) - v(xpump.xs_2a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xpump.xs_2a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xpump.xs_2a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.vs) - v(xpump.xs_2a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n4) - v(xpump.xs_2a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n4) - v(xpump.xs_2a.vp))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n4) - v(xpump.xs_2a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n4) - v(xpump.xs_2a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n2) - v(xpump.xs_2a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n2) - v(xpump.xs_2a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n2) - v(xpump.xs_2a.n3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n2) - v(xpump.xs_2a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n3) - v(xpump.xs_2a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.vref) - v(xpump.xs_2a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_2a.n3) - v(xpump.xs_2a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n5) - v(xpump.xs_4a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n5) - v(xpump.xs_4a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.vs) - v(xpump.xs_4a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xpump.xs_4a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xpump.xs_4a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.vs) - v(xpump.xs_4a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n4) - v(xpump.xs_4a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n4) - v(xpump.xs_4a.vp))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n4) - v(xpump.xs_4a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n4) - v(xpump.xs_4a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n2) - v(xpump.xs_4a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n2) - v(xpump.xs_4a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n2) - v(xpump.xs_4a.n3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n2) - v(xpump.xs_4a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n3) - v(xpump.xs_4a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.vref) - v(xpump.xs_4a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xpump.xs_4a.n3) - v(xpump.xs_4a.xstack.pw3))))
* mos_drain_v
let mos_drain_v = 0
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.n5) - v(xpump.xs_2a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.n5) - v(xpump.xs_2a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.vs) - v(xpump.xs_2a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xpump.xs_2a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.vs) - v(xpump.xs_2a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xpump.xs_2a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.vp) - v(xpump.xs_2a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.vp) - v(xpump.xs_2a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.vref) - v(xpump.xs_2a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.n3) - v(xpump.xs_2a.vref))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.n3) - v(xpump.xs_2a.xstack.pw3))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_2a.vref) - v(xpump.xs_2a.xstack.pw3))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.n5) - v(xpump.xs_4a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.n5) - v(xpump.xs_4a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.vs) - v(xpump.xs_4a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xpump.xs_4a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.vs) - v(xpump.xs_4a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xpump.xs_4a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.vp) - v(xpump.xs_4a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.vp) - v(xpump.xs_4a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.vref) - v(xpump.xs_4a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.n3) - v(xpump.xs_4a.vref))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.n3) - v(xpump.xs_4a.xstack.pw3))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xpump.xs_4a.vref) - v(xpump.xs_4a.xstack.pw3))))
* mos_junction_v
let mos_junction_v = 0
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.n5) - v(xpump.xs_2a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.vs) - v(xpump.xs_2a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.vs) - v(xpump.xs_2a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vout) - v(xpump.xs_2a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.vp) - v(xpump.xs_2a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.vref) - v(xpump.xs_2a.xstack.vm))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.vp) - v(xpump.xs_2a.vref))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.vref) - v(xpump.xs_2a.xstack.pw3))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_2a.n3) - v(xpump.xs_2a.xstack.pw3))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.n5) - v(xpump.xs_4a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.vs) - v(xpump.xs_4a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.vs) - v(xpump.xs_4a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vout) - v(xpump.xs_4a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.vp) - v(xpump.xs_4a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.vref) - v(xpump.xs_4a.xstack.vm))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.vp) - v(xpump.xs_4a.vref))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.vref) - v(xpump.xs_4a.xstack.pw3))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xpump.xs_4a.n3) - v(xpump.xs_4a.xstack.pw3))))
* mim_v
let mim_v = 0
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_2a.n6) - v(xpump.xs_2a.xchain.m6))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_2a.xchain.m6) - v(xpump.xs_2a.xchain.m6u))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.ph1_2a) - v(xpump.xs_2a.xchain.m6u))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.vd_2) - v(xpump.xs_2a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xpump.xs_2a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_2a.vp) - v(xpump.xs_2a.vs))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_2a.vref) - v(xpump.xs_2a.xstack.mr))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xpump.xs_2a.xstack.mr))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_4a.n6) - v(xpump.xs_4a.xchain.m6))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_4a.xchain.m6) - v(xpump.xs_4a.xchain.m6u))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.ph1_4a) - v(xpump.xs_4a.xchain.m6u))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vd) - v(xpump.xs_4a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xpump.xs_4a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_4a.vp) - v(xpump.xs_4a.vs))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xpump.xs_4a.vref) - v(xpump.xs_4a.xstack.mr))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xpump.xs_4a.xstack.mr))))

echo "vout_avg_v = $&vout_avg_v"
echo "recover_us = $&recover_us"
echo "mim_v = $&mim_v"
echo "mos_gate_v = $&mos_gate_v"
echo "mos_drain_v = $&mos_drain_v"
echo "mos_junction_v = $&mos_junction_v"
quit 0
.endc
.end
