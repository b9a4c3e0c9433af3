* cicada-lift in regulation: the slices of weight 2 and 4 start as the weight-1 slice does
* Include after spice/regulation_start.spice, whose parameters these lines use.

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
