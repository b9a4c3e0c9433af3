* cicada-lift in regulation: sources, hold, the blocks at the top level and their start levels
* A deck that includes this sets vdd, trim_code and the release time of the hold, drives the trim
* pins and loads the output (spice/regulation_held.spice: the held code and 5 uA), and starts the
* slices other than the weight-1 one (spice/regulation_slices.spice).

* trim bits of the code at the start
.param trim0_level = {vdd * (trim_code - 2 * floor(trim_code / 2))}
.param trim1_level = {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
.param trim2_level = {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}

* supply, clock, reference and enable behind real source impedances
vsupply supply 0 dc {vdd}
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 200
vreference reference_source 0 dc 1.2
rreference reference_source vref 1k
venable enable_source 0 pwl(0 0 1n 0 2n {vdd})
renable enable_source en 1k

* output capacitor
cout vout 0 20p

* The controller leaves reset in gear 7, and only runs of six "high" decisions step it down, so
* a cold start walks the gear down for several microseconds. We hold the output 100 mV above the
* target through 1 kOhm until the gear is near the bottom, then release it to regulate at the
* deck's release time.
.param vout_hold = 10.1
vhold hold 0 dc {vout_hold}
vrelease release 0 pwl(0 1 {release} 1 {release + 1n} 0)
shold vout hold release 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)

* The top level of spice/cicada_lift.spice, written out here so that the sign-off sees the pump
* instance and resolves its inner nets on the extraction too
xctrl vdd 0 clk en low pump gear0 gear1 gear2 ready ctrl
xclock vdd 0 clk pump gear0 gear1 gear2 p1_1 p2_1 p1_2 p2_2 p1_4 p2_4 cmpclk clkgen
xregulator vdd 0 vref en vdrv drvreg
xpump vdd 0 vdrv p1_1 p2_1 p1_2 p2_2 p1_4 p2_4 vd vout pump
xdivider vdd 0 vout trim0 trim1 trim2 vfb divider
xcomparator vdd 0 cmpclk en vref vfb low comparator
xwire_vfb vfb 0 wire_sense
xwire_low low 0 wire_logic
xwire_cmpclk cmpclk 0 wire_logic
xwire_vdrv vdrv 0 wire_supply
xwire_vout vout 0 wire_output

* Start near regulation
* These .ic lines name the pump's inner nets by their schematic paths. In the extracted pump the
* weight-1 slice keeps those names, and the other slices' nets carry probe labels of the same names.
* The pump starts parked with its output at the hold level. The levels follow doc/stage_count.md.
* Node k of a chain has the low level VDD + (k - 1) S - k Vd, and the stage gives
* VOUT = 2 VD - 2 Vd - N3_low. With the chain's end fixed every stage passes the same charge and
* drops the same, and solving both for VD gives vd_start. The stage's diodes carry packets of
* about 100 uA with their wells trailing, so Vd is the drop at that current and 0.5 V of body
* bias. A MIM pair's midpoint sits at half its pair's voltage and a macro-diode's well on its
* higher terminal. Node 6 has three members in series, C6A and C6B of 3.55 pF (44 x 40 um) and
* C6C of 5.04 pF (50 x 50 um), which share its voltage as 0.37, 0.37 and 0.26.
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
.param m6_share = 0.63
.param m6u_share = 0.26

* With uic every node without a value starts at 0 V and the capacitors take their charge from
* these values, so the driven inputs are given theirs too.
.ic v(vdd)={vdd} v(vref)=1.2 v(en)=0 v(clk)=0
+ v(trim0)={trim0_level} v(trim1)={trim1_level} v(trim2)={trim2_level}
.ic v(vout)={vout_start} v(vdrv)={vdrv_start} v(xregulator.vreff)=1.2
.ic v(xpump.vd_1)={vd_start}
.ic v(xpump.xs_1.n1)={n1_start} v(xpump.xs_1.n2)={n2_start} v(xpump.xs_1.n3)={n3_start}
+ v(xpump.xs_1.n4)={n4_start} v(xpump.xs_1.n5)={n5_start} v(xpump.xs_1.n6)={n6_start}
+ v(xpump.xs_1.xchain.m2)={n2_start / 2} v(xpump.xs_1.xchain.m3)={n3_start / 2}
+ v(xpump.xs_1.xchain.m4)={n4_start / 2} v(xpump.xs_1.xchain.m5)={n5_start / 2}
+ v(xpump.xs_1.xchain.m6)={m6_share * n6_start} v(xpump.xs_1.xchain.m6u)={m6u_share * n6_start} v(xpump.xs_1.xchain.md)={md_start}

* Stacking stage, parked in its stacking phase (PH1 low): T1 holds Ce's bottom plate on VD, Ce
* has passed its packet to the output, and the reference holds N3's low level.
.param vref_start = {n3_start}
.param vs_start = {vout_start}
.param vp_start = {vd_start}
.param mr_start = {(vref_start + vdd) / 2}
.ic v(xpump.xs_1.vs)={vs_start} v(xpump.xs_1.vp)={vp_start} v(xpump.xs_1.vref)={vref_start} v(xpump.xs_1.xstack.mr)={mr_start}

* wells and inner nodes of the stage
.ic v(xpump.xs_1.xchain.xd1.nw)={n1_start} v(xpump.xs_1.xchain.xd2.nw)={n2_start} v(xpump.xs_1.xchain.xd3.nw)={n3_start} v(xpump.xs_1.xchain.xd4.nw)={n4_start}
+ v(xpump.xs_1.xchain.xd5.nw)={n5_start} v(xpump.xs_1.xchain.xd6.nw)={n6_start} v(xpump.xs_1.xchain.xd7.nw)={vd_start} v(xpump.xs_1.xstack.xds2.nw)={vs_start}
+ v(xpump.xs_1.xstack.xds3.nw)={vs_start} v(xpump.xs_1.xstack.vs1)={vd_start} v(xpump.xs_1.xstack.vm)={vref_start} v(xpump.xs_1.xstack.pw3)={vref_start}

* Divider, counted up from VSS by segment: bottom (L = 92.55 um), trim (3.69 um) and upper
* (100 um). Each segment counts about 1 um more for its heads, which matters in the short trim
* segments. The ladder settles with a time constant of about 0.7 us, far too slowly to be left
* at 0 V.
.param ladder = {4 * 93.52 + 7 * 4.66 + 28 * 100.97}
.func ladder_tap(bottom, trim, upper) {vout_start * (bottom * 93.52 + trim * 4.66 + upper * 100.97) / ladder}
.ic v(xdivider.ld3)={ladder_tap(1, 0, 0)} v(xdivider.ld2)={ladder_tap(2, 0, 0)} v(xdivider.ld1)={ladder_tap(3, 0, 0)}
+ v(xdivider.t7)={ladder_tap(4, 0, 0)} v(xdivider.t6)={ladder_tap(4, 1, 0)} v(xdivider.t5)={ladder_tap(4, 2, 0)}
+ v(xdivider.t4)={ladder_tap(4, 3, 0)} v(xdivider.t3)={ladder_tap(4, 4, 0)} v(xdivider.t2)={ladder_tap(4, 5, 0)}
+ v(xdivider.t1)={ladder_tap(4, 6, 0)} v(xdivider.t0)={ladder_tap(4, 7, 0)} v(xdivider.lc11)={ladder_tap(4, 7, 1)}
+ v(xdivider.lc10)={ladder_tap(4, 7, 2)} v(xdivider.lc9)={ladder_tap(4, 7, 3)} v(xdivider.lc8)={ladder_tap(4, 7, 4)}
+ v(xdivider.lc7)={ladder_tap(4, 7, 5)} v(xdivider.lc6)={ladder_tap(4, 7, 6)} v(xdivider.lc5)={ladder_tap(4, 7, 7)}
+ v(xdivider.lc4)={ladder_tap(4, 7, 8)} v(xdivider.lc3)={ladder_tap(4, 7, 9)} v(xdivider.lc2)={ladder_tap(4, 7, 10)}
+ v(xdivider.lc1)={ladder_tap(4, 7, 11)} v(xdivider.mid)={ladder_tap(4, 7, 12)} v(xdivider.lb7)={ladder_tap(4, 7, 13)}
+ v(xdivider.lb6)={ladder_tap(4, 7, 14)} v(xdivider.lb5)={ladder_tap(4, 7, 15)} v(xdivider.lb4)={ladder_tap(4, 7, 16)}
+ v(xdivider.lb3)={ladder_tap(4, 7, 17)} v(xdivider.lb2)={ladder_tap(4, 7, 18)} v(xdivider.lb1)={ladder_tap(4, 7, 19)}
+ v(xdivider.n75)={ladder_tap(4, 7, 20)} v(xdivider.la7)={ladder_tap(4, 7, 21)} v(xdivider.la6)={ladder_tap(4, 7, 22)}
+ v(xdivider.la5)={ladder_tap(4, 7, 23)} v(xdivider.la4)={ladder_tap(4, 7, 24)} v(xdivider.la3)={ladder_tap(4, 7, 25)}
+ v(xdivider.la2)={ladder_tap(4, 7, 26)} v(xdivider.la1)={ladder_tap(4, 7, 27)}
+ v(vfb)={ladder_tap(4, 7 - trim_code, 0)}
