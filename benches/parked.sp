* cicada-lift parked: electrode recovery and stress with groups 2 and 4 starting parked at their lowest levels
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/inv.spice
.include ../build/xschem/nand2.spice
.include ../build/xschem/nor2.spice
.include ../build/xschem/dffr.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/driver.spice
.include ../build/xschem/macrodiode.spice
.include ../build/xschem/dickson.spice
.include ../build/xschem/stack.spice
.include ../build/xschem/drvreg.spice
.include ../build/xschem/divider.spice
.include ../build/xschem/comparator.spice
.include ../spice/cicada_lift.spice
.include ../spice/trim_code.spice

* trim bits of the held code
.param trim0_level = {vdd * (trim_code - 2 * floor(trim_code / 2))}
.param trim1_level = {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
.param trim2_level = {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}

* supply, clock, reference, enable and trim behind real source impedances
vsupply supply 0 dc {vdd}
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 200
vreference reference_source 0 dc 1.2
rreference reference_source vref 1k
venable enable_source 0 pwl(0 0 1n 0 2n {vdd})
renable enable_source en 1k
vtrim0 trim_source0 0 dc {trim0_level}
rtrim0 trim_source0 trim0 10k
vtrim1 trim_source1 0 dc {trim1_level}
rtrim1 trim_source1 trim1 10k
vtrim2 trim_source2 0 dc {trim2_level}
rtrim2 trim_source2 trim2 10k

* output capacitor, load and electrode
cout vout 0 20p
iload vout 0 5u
.param electrode_at = 3.4e-6
celectrode electrode 0 2p
vconnect connect 0 pwl(0 0 {electrode_at} 0 {electrode_at + 1n} 1)
sconnect vout electrode connect 0 electrode_switch
vdischarge discharge 0 pwl(0 1 {electrode_at - 5n} 1 {electrode_at - 4n} 0)
sdischarge electrode 0 discharge 0 electrode_switch
.model electrode_switch sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

* The controller leaves reset in gear 7 and needs 28 "high" decisions to step down to gear 1, so
* we hold the output 100 mV above the target through 1 kOhm until then. Every slice is parked
* during the hold, which adds 1.8 us to the time that groups 2 and 4 have been parked.
.param vout_hold = 10.1
.param release = 1.8u
vhold hold 0 dc {vout_hold}
vrelease release 0 pwl(0 1 {release} 1 {release + 1n} 0)
shold vout hold release 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)

xdut vdd 0 clk en vref trim0 trim1 trim2 vout vd ready cicada_lift

* Start in regulation
* These .ic lines name the pump's inner nets by their schematic paths, so the deck runs on the
* schematic only (signoff sim ... --schematic). In the extracted pump only the one weight-1 slice
* keeps those names, and the symmetric slices' nets have names made from their positions.
* The pump starts parked with its output at the hold level. The running slice's levels follow
* doc/stage_count.md.
* Node k of a chain has the low level VDD + (k - 1) S - k Vd, and the stage gives
* VOUT = 2 VD - 2 Vd - N3_low. With the chain's end fixed every stage passes the same charge and
* drops the same, and solving both for VD gives vd_start. The stage's diodes carry packets of
* about 100 uA with their wells trailing, so Vd is the drop at that current and 0.5 V of body
* bias. A MIM pair's midpoint sits at half its pair's voltage, the two midpoints of node 6's
* three capacitors at two thirds and one third, and a macro-diode's well on its higher terminal.
.param vout_start = {vout_hold}
.param vdrv_start = {min(vdd - 0.05, 2.6 * 1.2)}
.param swing = {0.92 * vdrv_start}
.param diode_drop = 1.43
.param vd_start = {(7 * (vout_start + 2 * diode_drop) + 4 * (vdd - swing)) / 11}
.param stage_gain = {(vd_start - vdd + swing) / 7}
.param n1_start = {vdd - swing + 1 * stage_gain}
.param n2_start = {vdd - swing + 2 * stage_gain}
.param n3_start = {vdd - swing + 3 * stage_gain}
.param n4_start = {vdd - swing + 4 * stage_gain}
.param n5_start = {vdd - swing + 5 * stage_gain}
.param n6_start = {vdd - swing + 6 * stage_gain}
.param md_start = {(vd_start + vdd) / 2}

* With uic every node without a value starts at 0 V and the capacitors take their charge from
* these values, so the driven inputs are given theirs too.
.ic v(vdd)={vdd} v(vref)=1.2 v(en)=0 v(clk)=0
+ v(trim0)={trim0_level} v(trim1)={trim1_level} v(trim2)={trim2_level}
.ic v(vout)={vout_start} v(xdut.vdrv)={vdrv_start} v(xdut.xregulator.vreff)=1.2

* weight-1 slice, parked in its stacking phase (PH1 low)
.ic v(xdut.xpump.vd_1)={vd_start}
.ic v(xdut.xpump.xs_1.n1)={n1_start} v(xdut.xpump.xs_1.n2)={n2_start} v(xdut.xpump.xs_1.n3)={n3_start}
+ v(xdut.xpump.xs_1.n4)={n4_start} v(xdut.xpump.xs_1.n5)={n5_start} v(xdut.xpump.xs_1.n6)={n6_start}
+ v(xdut.xpump.xs_1.xchain.m2)={n2_start / 2} v(xdut.xpump.xs_1.xchain.m3)={n3_start / 2}
+ v(xdut.xpump.xs_1.xchain.m4)={n4_start / 2} v(xdut.xpump.xs_1.xchain.m5)={n5_start / 2}
+ v(xdut.xpump.xs_1.xchain.m6)={2 * n6_start / 3} v(xdut.xpump.xs_1.xchain.m6u)={n6_start / 3} v(xdut.xpump.xs_1.xchain.md)={md_start}
.param vref_start = {n3_start}
.param vs_start = {vout_start}
.param vp_start = {vd_start}
.param mr_start = {(vref_start + vdd) / 2}
.ic v(xdut.xpump.xs_1.vs)={vs_start} v(xdut.xpump.xs_1.vp)={vp_start} v(xdut.xpump.xs_1.vref)={vref_start} v(xdut.xpump.xs_1.xstack.mr)={mr_start}
.ic v(xdut.xpump.xs_1.xchain.xd1.nw)={n1_start} v(xdut.xpump.xs_1.xchain.xd2.nw)={n2_start} v(xdut.xpump.xs_1.xchain.xd3.nw)={n3_start} v(xdut.xpump.xs_1.xchain.xd4.nw)={n4_start}
+ v(xdut.xpump.xs_1.xchain.xd5.nw)={n5_start} v(xdut.xpump.xs_1.xchain.xd6.nw)={n6_start} v(xdut.xpump.xs_1.xchain.xd7.nw)={vd_start} v(xdut.xpump.xs_1.xstack.xds2.nw)={vs_start}
+ v(xdut.xpump.xs_1.xstack.xds3.nw)={vs_start} v(xdut.xpump.xs_1.xstack.vs1)={vd_start} v(xdut.xpump.xs_1.xstack.vm)={vref_start} v(xdut.xpump.xs_1.xstack.pw3)={vref_start}

* Groups 2 and 4 start at the levels that a parked group reaches 17.8 us after it parks (the
* park_* parameters of each corner, doc/control.md), so that at release, after the hold, they
* have been parked for the longest time between two refreshes of the group.
.ic v(xdut.xpump.xs_2a.n1)={park_n1} v(xdut.xpump.xs_2a.n2)={park_n2} v(xdut.xpump.xs_2a.n3)={park_n3}
+ v(xdut.xpump.xs_2a.n4)={park_n4} v(xdut.xpump.xs_2a.n5)={park_n5} v(xdut.xpump.xs_2a.n6)={park_n6}
+ v(xdut.xpump.xs_2a.xchain.m2)={park_m2} v(xdut.xpump.xs_2a.xchain.m3)={park_m3} v(xdut.xpump.xs_2a.xchain.m4)={park_m4}
+ v(xdut.xpump.xs_2a.xchain.m5)={park_m5} v(xdut.xpump.xs_2a.xchain.m6)={2 * park_n6 / 3} v(xdut.xpump.xs_2a.xchain.m6u)={park_n6 / 3} v(xdut.xpump.xs_2a.xchain.md)={park_md}
+ v(xdut.xpump.xs_2a.vs)={park_vs} v(xdut.xpump.xs_2a.vp)={park_vp} v(xdut.xpump.xs_2a.vref)={park_vref} v(xdut.xpump.xs_2a.xstack.mr)={park_mr}
+ v(xdut.xpump.xs_2a.xchain.xd1.nw)={park_n1} v(xdut.xpump.xs_2a.xchain.xd2.nw)={park_n2} v(xdut.xpump.xs_2a.xchain.xd3.nw)={park_n3}
+ v(xdut.xpump.xs_2a.xchain.xd4.nw)={park_n4} v(xdut.xpump.xs_2a.xchain.xd5.nw)={park_n5} v(xdut.xpump.xs_2a.xchain.xd6.nw)={park_n6}
+ v(xdut.xpump.xs_2a.xchain.xd7.nw)={max(park_vd, park_n6)} v(xdut.xpump.xs_2a.xstack.xds2.nw)={park_vs} v(xdut.xpump.xs_2a.xstack.xds3.nw)={vout_start}
+ v(xdut.xpump.xs_2a.xstack.vs1)={park_vp} v(xdut.xpump.xs_2a.xstack.vm)={park_vm} v(xdut.xpump.xs_2a.xstack.pw3)={park_pw3}
.ic v(xdut.xpump.xs_2b.n1)={park_n1} v(xdut.xpump.xs_2b.n2)={park_n2} v(xdut.xpump.xs_2b.n3)={park_n3}
+ v(xdut.xpump.xs_2b.n4)={park_n4} v(xdut.xpump.xs_2b.n5)={park_n5} v(xdut.xpump.xs_2b.n6)={park_n6}
+ v(xdut.xpump.xs_2b.xchain.m2)={park_m2} v(xdut.xpump.xs_2b.xchain.m3)={park_m3} v(xdut.xpump.xs_2b.xchain.m4)={park_m4}
+ v(xdut.xpump.xs_2b.xchain.m5)={park_m5} v(xdut.xpump.xs_2b.xchain.m6)={2 * park_n6 / 3} v(xdut.xpump.xs_2b.xchain.m6u)={park_n6 / 3} v(xdut.xpump.xs_2b.xchain.md)={park_md}
+ v(xdut.xpump.xs_2b.vs)={park_vs} v(xdut.xpump.xs_2b.vp)={park_vp} v(xdut.xpump.xs_2b.vref)={park_vref} v(xdut.xpump.xs_2b.xstack.mr)={park_mr}
+ v(xdut.xpump.xs_2b.xchain.xd1.nw)={park_n1} v(xdut.xpump.xs_2b.xchain.xd2.nw)={park_n2} v(xdut.xpump.xs_2b.xchain.xd3.nw)={park_n3}
+ v(xdut.xpump.xs_2b.xchain.xd4.nw)={park_n4} v(xdut.xpump.xs_2b.xchain.xd5.nw)={park_n5} v(xdut.xpump.xs_2b.xchain.xd6.nw)={park_n6}
+ v(xdut.xpump.xs_2b.xchain.xd7.nw)={max(park_vd, park_n6)} v(xdut.xpump.xs_2b.xstack.xds2.nw)={park_vs} v(xdut.xpump.xs_2b.xstack.xds3.nw)={vout_start}
+ v(xdut.xpump.xs_2b.xstack.vs1)={park_vp} v(xdut.xpump.xs_2b.xstack.vm)={park_vm} v(xdut.xpump.xs_2b.xstack.pw3)={park_pw3}
.ic v(xdut.xpump.xs_4a.n1)={park_n1} v(xdut.xpump.xs_4a.n2)={park_n2} v(xdut.xpump.xs_4a.n3)={park_n3}
+ v(xdut.xpump.xs_4a.n4)={park_n4} v(xdut.xpump.xs_4a.n5)={park_n5} v(xdut.xpump.xs_4a.n6)={park_n6}
+ v(xdut.xpump.xs_4a.xchain.m2)={park_m2} v(xdut.xpump.xs_4a.xchain.m3)={park_m3} v(xdut.xpump.xs_4a.xchain.m4)={park_m4}
+ v(xdut.xpump.xs_4a.xchain.m5)={park_m5} v(xdut.xpump.xs_4a.xchain.m6)={2 * park_n6 / 3} v(xdut.xpump.xs_4a.xchain.m6u)={park_n6 / 3} v(xdut.xpump.xs_4a.xchain.md)={park_md}
+ v(xdut.xpump.xs_4a.vs)={park_vs} v(xdut.xpump.xs_4a.vp)={park_vp} v(xdut.xpump.xs_4a.vref)={park_vref} v(xdut.xpump.xs_4a.xstack.mr)={park_mr}
+ v(xdut.xpump.xs_4a.xchain.xd1.nw)={park_n1} v(xdut.xpump.xs_4a.xchain.xd2.nw)={park_n2} v(xdut.xpump.xs_4a.xchain.xd3.nw)={park_n3}
+ v(xdut.xpump.xs_4a.xchain.xd4.nw)={park_n4} v(xdut.xpump.xs_4a.xchain.xd5.nw)={park_n5} v(xdut.xpump.xs_4a.xchain.xd6.nw)={park_n6}
+ v(xdut.xpump.xs_4a.xchain.xd7.nw)={max(park_vd, park_n6)} v(xdut.xpump.xs_4a.xstack.xds2.nw)={park_vs} v(xdut.xpump.xs_4a.xstack.xds3.nw)={vout_start}
+ v(xdut.xpump.xs_4a.xstack.vs1)={park_vp} v(xdut.xpump.xs_4a.xstack.vm)={park_vm} v(xdut.xpump.xs_4a.xstack.pw3)={park_pw3}
.ic v(xdut.xpump.xs_4b.n1)={park_n1} v(xdut.xpump.xs_4b.n2)={park_n2} v(xdut.xpump.xs_4b.n3)={park_n3}
+ v(xdut.xpump.xs_4b.n4)={park_n4} v(xdut.xpump.xs_4b.n5)={park_n5} v(xdut.xpump.xs_4b.n6)={park_n6}
+ v(xdut.xpump.xs_4b.xchain.m2)={park_m2} v(xdut.xpump.xs_4b.xchain.m3)={park_m3} v(xdut.xpump.xs_4b.xchain.m4)={park_m4}
+ v(xdut.xpump.xs_4b.xchain.m5)={park_m5} v(xdut.xpump.xs_4b.xchain.m6)={2 * park_n6 / 3} v(xdut.xpump.xs_4b.xchain.m6u)={park_n6 / 3} v(xdut.xpump.xs_4b.xchain.md)={park_md}
+ v(xdut.xpump.xs_4b.vs)={park_vs} v(xdut.xpump.xs_4b.vp)={park_vp} v(xdut.xpump.xs_4b.vref)={park_vref} v(xdut.xpump.xs_4b.xstack.mr)={park_mr}
+ v(xdut.xpump.xs_4b.xchain.xd1.nw)={park_n1} v(xdut.xpump.xs_4b.xchain.xd2.nw)={park_n2} v(xdut.xpump.xs_4b.xchain.xd3.nw)={park_n3}
+ v(xdut.xpump.xs_4b.xchain.xd4.nw)={park_n4} v(xdut.xpump.xs_4b.xchain.xd5.nw)={park_n5} v(xdut.xpump.xs_4b.xchain.xd6.nw)={park_n6}
+ v(xdut.xpump.xs_4b.xchain.xd7.nw)={max(park_vd, park_n6)} v(xdut.xpump.xs_4b.xstack.xds2.nw)={park_vs} v(xdut.xpump.xs_4b.xstack.xds3.nw)={vout_start}
+ v(xdut.xpump.xs_4b.xstack.vs1)={park_vp} v(xdut.xpump.xs_4b.xstack.vm)={park_vm} v(xdut.xpump.xs_4b.xstack.pw3)={park_pw3}
.ic v(xdut.xpump.xs_4c.n1)={park_n1} v(xdut.xpump.xs_4c.n2)={park_n2} v(xdut.xpump.xs_4c.n3)={park_n3}
+ v(xdut.xpump.xs_4c.n4)={park_n4} v(xdut.xpump.xs_4c.n5)={park_n5} v(xdut.xpump.xs_4c.n6)={park_n6}
+ v(xdut.xpump.xs_4c.xchain.m2)={park_m2} v(xdut.xpump.xs_4c.xchain.m3)={park_m3} v(xdut.xpump.xs_4c.xchain.m4)={park_m4}
+ v(xdut.xpump.xs_4c.xchain.m5)={park_m5} v(xdut.xpump.xs_4c.xchain.m6)={2 * park_n6 / 3} v(xdut.xpump.xs_4c.xchain.m6u)={park_n6 / 3} v(xdut.xpump.xs_4c.xchain.md)={park_md}
+ v(xdut.xpump.xs_4c.vs)={park_vs} v(xdut.xpump.xs_4c.vp)={park_vp} v(xdut.xpump.xs_4c.vref)={park_vref} v(xdut.xpump.xs_4c.xstack.mr)={park_mr}
+ v(xdut.xpump.xs_4c.xchain.xd1.nw)={park_n1} v(xdut.xpump.xs_4c.xchain.xd2.nw)={park_n2} v(xdut.xpump.xs_4c.xchain.xd3.nw)={park_n3}
+ v(xdut.xpump.xs_4c.xchain.xd4.nw)={park_n4} v(xdut.xpump.xs_4c.xchain.xd5.nw)={park_n5} v(xdut.xpump.xs_4c.xchain.xd6.nw)={park_n6}
+ v(xdut.xpump.xs_4c.xchain.xd7.nw)={max(park_vd, park_n6)} v(xdut.xpump.xs_4c.xstack.xds2.nw)={park_vs} v(xdut.xpump.xs_4c.xstack.xds3.nw)={vout_start}
+ v(xdut.xpump.xs_4c.xstack.vs1)={park_vp} v(xdut.xpump.xs_4c.xstack.vm)={park_vm} v(xdut.xpump.xs_4c.xstack.pw3)={park_pw3}
.ic v(xdut.xpump.xs_4d.n1)={park_n1} v(xdut.xpump.xs_4d.n2)={park_n2} v(xdut.xpump.xs_4d.n3)={park_n3}
+ v(xdut.xpump.xs_4d.n4)={park_n4} v(xdut.xpump.xs_4d.n5)={park_n5} v(xdut.xpump.xs_4d.n6)={park_n6}
+ v(xdut.xpump.xs_4d.xchain.m2)={park_m2} v(xdut.xpump.xs_4d.xchain.m3)={park_m3} v(xdut.xpump.xs_4d.xchain.m4)={park_m4}
+ v(xdut.xpump.xs_4d.xchain.m5)={park_m5} v(xdut.xpump.xs_4d.xchain.m6)={2 * park_n6 / 3} v(xdut.xpump.xs_4d.xchain.m6u)={park_n6 / 3} v(xdut.xpump.xs_4d.xchain.md)={park_md}
+ v(xdut.xpump.xs_4d.vs)={park_vs} v(xdut.xpump.xs_4d.vp)={park_vp} v(xdut.xpump.xs_4d.vref)={park_vref} v(xdut.xpump.xs_4d.xstack.mr)={park_mr}
+ v(xdut.xpump.xs_4d.xchain.xd1.nw)={park_n1} v(xdut.xpump.xs_4d.xchain.xd2.nw)={park_n2} v(xdut.xpump.xs_4d.xchain.xd3.nw)={park_n3}
+ v(xdut.xpump.xs_4d.xchain.xd4.nw)={park_n4} v(xdut.xpump.xs_4d.xchain.xd5.nw)={park_n5} v(xdut.xpump.xs_4d.xchain.xd6.nw)={park_n6}
+ v(xdut.xpump.xs_4d.xchain.xd7.nw)={max(park_vd, park_n6)} v(xdut.xpump.xs_4d.xstack.xds2.nw)={park_vs} v(xdut.xpump.xs_4d.xstack.xds3.nw)={vout_start}
+ v(xdut.xpump.xs_4d.xstack.vs1)={park_vp} v(xdut.xpump.xs_4d.xstack.vm)={park_vm} v(xdut.xpump.xs_4d.xstack.pw3)={park_pw3}
.ic v(vd)={park_vd} v(xdut.xpump.vd_2)={park_vd}

* Divider, counted up from VSS by segment: bottom (L = 92.55 um), trim (3.69 um) and upper
* (100 um). Each segment counts about 1 um more for its heads, which matters in the short trim
* segments. The ladder settles with a time constant of about 0.7 us, far too slowly to be left
* at 0 V.
.param ladder = {4 * 93.52 + 7 * 4.66 + 28 * 100.97}
.func ladder_tap(bottom, trim, upper) {vout_start * (bottom * 93.52 + trim * 4.66 + upper * 100.97) / ladder}
.ic v(xdut.xdivider.ld3)={ladder_tap(1, 0, 0)} v(xdut.xdivider.ld2)={ladder_tap(2, 0, 0)} v(xdut.xdivider.ld1)={ladder_tap(3, 0, 0)}
+ v(xdut.xdivider.t7)={ladder_tap(4, 0, 0)} v(xdut.xdivider.t6)={ladder_tap(4, 1, 0)} v(xdut.xdivider.t5)={ladder_tap(4, 2, 0)}
+ v(xdut.xdivider.t4)={ladder_tap(4, 3, 0)} v(xdut.xdivider.t3)={ladder_tap(4, 4, 0)} v(xdut.xdivider.t2)={ladder_tap(4, 5, 0)}
+ v(xdut.xdivider.t1)={ladder_tap(4, 6, 0)} v(xdut.xdivider.t0)={ladder_tap(4, 7, 0)} v(xdut.xdivider.lc11)={ladder_tap(4, 7, 1)}
+ v(xdut.xdivider.lc10)={ladder_tap(4, 7, 2)} v(xdut.xdivider.lc9)={ladder_tap(4, 7, 3)} v(xdut.xdivider.lc8)={ladder_tap(4, 7, 4)}
+ v(xdut.xdivider.lc7)={ladder_tap(4, 7, 5)} v(xdut.xdivider.lc6)={ladder_tap(4, 7, 6)} v(xdut.xdivider.lc5)={ladder_tap(4, 7, 7)}
+ v(xdut.xdivider.lc4)={ladder_tap(4, 7, 8)} v(xdut.xdivider.lc3)={ladder_tap(4, 7, 9)} v(xdut.xdivider.lc2)={ladder_tap(4, 7, 10)}
+ v(xdut.xdivider.lc1)={ladder_tap(4, 7, 11)} v(xdut.xdivider.mid)={ladder_tap(4, 7, 12)} v(xdut.xdivider.lb7)={ladder_tap(4, 7, 13)}
+ v(xdut.xdivider.lb6)={ladder_tap(4, 7, 14)} v(xdut.xdivider.lb5)={ladder_tap(4, 7, 15)} v(xdut.xdivider.lb4)={ladder_tap(4, 7, 16)}
+ v(xdut.xdivider.lb3)={ladder_tap(4, 7, 17)} v(xdut.xdivider.lb2)={ladder_tap(4, 7, 18)} v(xdut.xdivider.lb1)={ladder_tap(4, 7, 19)}
+ v(xdut.xdivider.n75)={ladder_tap(4, 7, 20)} v(xdut.xdivider.la7)={ladder_tap(4, 7, 21)} v(xdut.xdivider.la6)={ladder_tap(4, 7, 22)}
+ v(xdut.xdivider.la5)={ladder_tap(4, 7, 23)} v(xdut.xdivider.la4)={ladder_tap(4, 7, 24)} v(xdut.xdivider.la3)={ladder_tap(4, 7, 25)}
+ v(xdut.xdivider.la2)={ladder_tap(4, 7, 26)} v(xdut.xdivider.la1)={ladder_tap(4, 7, 27)}
+ v(xdut.vfb)={ladder_tap(4, 7 - trim_code, 0)}

.tran 0.2n 6.4u 0 2n uic
.control
set num_threads=1
set xtrtol=15
save v(vout) v(xdut.gear0) v(xdut.gear1) v(xdut.gear2) v(xdut.pump) v(vd) v(vdd) v(xdut.xpump.ph1_2a)
save v(xdut.xpump.ph1_4a) v(xdut.xpump.vd_2) v(xdut.xpump.xs_2a.n2) v(xdut.xpump.xs_2a.n3)
save v(xdut.xpump.xs_2a.n4) v(xdut.xpump.xs_2a.n5) v(xdut.xpump.xs_2a.n6) v(xdut.xpump.xs_2a.vp)
save v(xdut.xpump.xs_2a.vref) v(xdut.xpump.xs_2a.vs) v(xdut.xpump.xs_2a.xchain.m6)
save v(xdut.xpump.xs_2a.xchain.md) v(xdut.xpump.xs_2a.xchain.xd6.nw) v(xdut.xpump.xs_2a.xchain.xd7.nw)
save v(xdut.xpump.xs_2a.xstack.mr) v(xdut.xpump.xs_2a.xstack.pw3) v(xdut.xpump.xs_2a.xstack.vm)
save v(xdut.xpump.xs_2a.xstack.vs1) v(xdut.xpump.xs_2a.xstack.xds2.nw) v(xdut.xpump.xs_2a.xstack.xds3.nw)
save v(xdut.xpump.xs_4a.n2) v(xdut.xpump.xs_4a.n3) v(xdut.xpump.xs_4a.n4) v(xdut.xpump.xs_4a.n5)
save v(xdut.xpump.xs_4a.n6) v(xdut.xpump.xs_4a.vp) v(xdut.xpump.xs_4a.vref) v(xdut.xpump.xs_4a.vs)
save v(xdut.xpump.xs_4a.xchain.m6) v(xdut.xpump.xs_4a.xchain.md) v(xdut.xpump.xs_4a.xchain.xd6.nw)
save v(xdut.xpump.xs_4a.xchain.xd7.nw) v(xdut.xpump.xs_4a.xstack.mr) v(xdut.xpump.xs_4a.xstack.pw3)
save v(xdut.xpump.xs_4a.xstack.vm) v(xdut.xpump.xs_4a.xstack.vs1) v(xdut.xpump.xs_4a.xstack.xds2.nw)
save v(xdut.xpump.xs_4a.xstack.xds3.nw)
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
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n5) - v(xdut.xpump.xs_2a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n5) - v(xdut.xpump.xs_2a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vs) - v(xdut.xpump.xs_2a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_2a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_2a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vs) - v(xdut.xpump.xs_2a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n4) - v(xdut.xpump.xs_2a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n4) - v(xdut.xpump.xs_2a.vp))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n4) - v(xdut.xpump.xs_2a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n4) - v(xdut.xpump.xs_2a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n2) - v(xdut.xpump.xs_2a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n2) - v(xdut.xpump.xs_2a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n2) - v(xdut.xpump.xs_2a.n3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n2) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n3) - v(xdut.xpump.xs_2a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vref) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n3) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n5) - v(xdut.xpump.xs_4a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n5) - v(xdut.xpump.xs_4a.xchain.xd6.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.n6))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.xd7.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vs) - v(xdut.xpump.xs_4a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xstack.xds2.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_4a.vs))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_4a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vs) - v(xdut.xpump.xs_4a.xstack.xds3.nw))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n4) - v(xdut.xpump.xs_4a.xstack.vs1))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n4) - v(xdut.xpump.xs_4a.vp))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n4) - v(xdut.xpump.xs_4a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n4) - v(xdut.xpump.xs_4a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n2) - v(xdut.xpump.xs_4a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n2) - v(xdut.xpump.xs_4a.xstack.vm))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n2) - v(xdut.xpump.xs_4a.n3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n2) - v(xdut.xpump.xs_4a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n3) - v(xdut.xpump.xs_4a.vref))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vref) - v(xdut.xpump.xs_4a.xstack.pw3))))
let mos_gate_v = larger(mos_gate_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n3) - v(xdut.xpump.xs_4a.xstack.pw3))))
* mos_drain_v
let mos_drain_v = 0
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n5) - v(xdut.xpump.xs_2a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n5) - v(xdut.xpump.xs_2a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vs) - v(xdut.xpump.xs_2a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_2a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vs) - v(xdut.xpump.xs_2a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_2a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vp) - v(xdut.xpump.xs_2a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vp) - v(xdut.xpump.xs_2a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vref) - v(xdut.xpump.xs_2a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n3) - v(xdut.xpump.xs_2a.vref))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n3) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vref) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n5) - v(xdut.xpump.xs_4a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n5) - v(xdut.xpump.xs_4a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.xd6.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.n6))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xchain.xd7.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vs) - v(xdut.xpump.xs_4a.xstack.xds2.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_4a.vs))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vs) - v(xdut.xpump.xs_4a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_4a.xstack.xds3.nw))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vp) - v(xdut.xpump.xs_4a.xstack.vs1))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vp) - v(xdut.xpump.xs_4a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vref) - v(xdut.xpump.xs_4a.xstack.vm))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n3) - v(xdut.xpump.xs_4a.vref))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n3) - v(xdut.xpump.xs_4a.xstack.pw3))))
let mos_drain_v = larger(mos_drain_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vref) - v(xdut.xpump.xs_4a.xstack.pw3))))
* mos_junction_v
let mos_junction_v = 0
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n5) - v(xdut.xpump.xs_2a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vs) - v(xdut.xpump.xs_2a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vs) - v(xdut.xpump.xs_2a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_2a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vp) - v(xdut.xpump.xs_2a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vref) - v(xdut.xpump.xs_2a.xstack.vm))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vp) - v(xdut.xpump.xs_2a.vref))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vref) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n3) - v(xdut.xpump.xs_2a.xstack.pw3))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n5) - v(xdut.xpump.xs_4a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.xd6.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xchain.xd7.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vs) - v(xdut.xpump.xs_4a.xstack.xds2.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vs) - v(xdut.xpump.xs_4a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vout) - v(xdut.xpump.xs_4a.xstack.xds3.nw))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vp) - v(xdut.xpump.xs_4a.xstack.vs1))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vref) - v(xdut.xpump.xs_4a.xstack.vm))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vp) - v(xdut.xpump.xs_4a.vref))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vref) - v(xdut.xpump.xs_4a.xstack.pw3))))
let mos_junction_v = larger(mos_junction_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n3) - v(xdut.xpump.xs_4a.xstack.pw3))))
* mim_v
let mim_v = 0
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.xs_2a.n6) - v(xdut.xpump.xs_2a.xchain.m6))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.ph1_2a) - v(xdut.xpump.xs_2a.xchain.m6))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.vd_2) - v(xdut.xpump.xs_2a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xdut.xpump.xs_2a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vp) - v(xdut.xpump.xs_2a.vs))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.xs_2a.vref) - v(xdut.xpump.xs_2a.xstack.mr))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xdut.xpump.xs_2a.xstack.mr))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.xs_4a.n6) - v(xdut.xpump.xs_4a.xchain.m6))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.ph1_4a) - v(xdut.xpump.xs_4a.xchain.m6))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vd) - v(xdut.xpump.xs_4a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xdut.xpump.xs_4a.xchain.md))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vp) - v(xdut.xpump.xs_4a.vs))))
let mim_v = larger(mim_v, vecmax(late * abs(v(xdut.xpump.xs_4a.vref) - v(xdut.xpump.xs_4a.xstack.mr))))
let mim_v = larger(mim_v, vecmax(late * abs(v(vdd) - v(xdut.xpump.xs_4a.xstack.mr))))

echo "vout_avg_v = $&vout_avg_v"
echo "recover_us = $&recover_us"
echo "mim_v = $&mim_v"
echo "mos_gate_v = $&mos_gate_v"
echo "mos_drain_v = $&mos_drain_v"
echo "mos_junction_v = $&mos_junction_v"
quit 0
.endc
.end
