* ============================================================================
* ring_core.spice             Four-stage pseudo-differential ring oscillator
* ============================================================================
.subckt ring_core vdd vss vi vp vt band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* Every ring, latch, starving and switch device and every band capacitor is
* twice the size of the first ring, which halves the mismatch variance of the
* output phases and holds the frequency plan, because loads and drives scale
* together.

* ring inverters
* Stage k drives p<k> from p<k+3> and p<k+4> from p<k-1>, so the differential
* signal is delayed 45 degrees a stage and inverted once at the wrap (p3 to p0).
xmn0    p0    p3    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp0    p0    p3    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn4    p4    p7    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp4    p4    p7    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn1    p1    p4    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp1    p1    p4    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn5    p5    p0    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp5    p5    p0    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn2    p2    p5    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp2    p2    p5    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn6    p6    p1    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp6    p6    p1    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn3    p3    p6    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp3    p3    p6    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98
xmn7    p7    p2    vsn   vss  sky130_fd_pr__nfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xmp7    p7    p2    vdd   vdd  sky130_fd_pr__pfet_01v8    w=11.2  l=0.15  ad=3.248 as=3.248 pd=22.98 ps=22.98

* cross-coupled latches
* The latch nmos is 0.8 of the inverter nmos so that it overpowers the inverter
* pmos in the state p0 = p2 = p4 = p6 high; at 0.5 the ring stayed latched there.
xln0a   p0    p4    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp0a   p0    p4    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln0b   p4    p0    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp0b   p4    p0    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln1a   p1    p5    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp1a   p1    p5    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln1b   p5    p1    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp1b   p5    p1    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln2a   p2    p6    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp2a   p2    p6    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln2b   p6    p2    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp2b   p6    p2    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln3a   p3    p7    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp3a   p3    p7    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78
xln3b   p7    p3    vsn   vss  sky130_fd_pr__nfet_01v8    w=4.5   l=0.15  ad=1.305 as=1.305 pd=9.58 ps=9.58
xlp3b   p7    p3    vdd   vdd  sky130_fd_pr__pfet_01v8    w=5.6   l=0.15  ad=1.624 as=1.624 pd=11.78 ps=11.78

* starving devices on the shared source rail
* The resistor keeps the ring running with vi, vp and vt at vss. Its current
* moves less over the corners than a transistor's, which keeps the slow
* corner's top band fast.
* The vi device is nfet_01v8_lvt because a regular nfet has no gain below about
* 0.65 V, which put Kv_i/f near 0.7 per volt at the slow corner's operating
* points. The vp device gives Kv_p of about 0.25 f per volt. Long channels here
* because the rail current noise sets the flicker noise.
* The vt device is nfet_01v8_lvt with about 35 Ohm of source degeneration, so
* that it already conducts at vt = 0.45 V and its current rises nearly in line
* with vt up to vmid. A regular nfet of 56/0.5 turned on near vmid, where its
* relative gain peaked at 3.1 per volt, and gave a few tenths per volt at either
* end of vt. Band 15 at ss needs the steep part of the curve above vmid for its
* +16% at the top of vt, so l = 0.35, whose higher threshold moves the knee up
* (+17.7% there against +15.7% at l = 0.5), and the fixed resistor is narrow so
* that the vt device carries most of the rail.
xrfix   vsn   vss   vss        sky130_fd_pr__res_xhigh_po w=2     l=6.15
xsvi    vsn   vi    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=36    l=2     ad=10.440 as=10.440 pd=72.58 ps=72.58
xsvp    vsn   vp    vss   vss  sky130_fd_pr__nfet_01v8     w=8.8   l=0.5   ad=2.552 as=2.552 pd=18.18 ps=18.18
xsvt    vsn   vt    vts   vss  sky130_fd_pr__nfet_01v8_lvt w=36    l=0.35  ad=10.440 as=10.440 pd=72.58 ps=72.58
xrvt0   vts   vss   vss        sky130_fd_pr__res_xhigh_po w=8     l=0.6
xrvt1   vts   vss   vss        sky130_fd_pr__res_xhigh_po w=8     l=0.6
xrvt2   vts   vss   vss        sky130_fd_pr__res_xhigh_po w=8     l=0.6
xrvt3   vts   vss   vss        sky130_fd_pr__res_xhigh_po w=8     l=0.6
xrvt4   vts   vss   vss        sky130_fd_pr__res_xhigh_po w=8     l=0.6
xdcap   vsn   vdd   vsn   vss  sky130_fd_pr__nfet_01v8     w=8     l=4     ad=2.320 as=2.320 pd=16.58 ps=16.58

* vi gain for bands 14 and 15
* These bands carry the least capacitance, so the starved edge is a smaller part
* of their period and they tune least. Band bits 3 to 1 switch in a second vi
* device that keeps their span above 25%.
xsvb    vsn   vi    vb1   vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=2     ad=4.640 as=4.640 pd=32.58 ps=32.58
xsb3    vb1   band3 vb2   vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58
xsb2    vb2   band2 vb3   vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58
xsb1    vb3   band1 vss   vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58

* band bit inverters
* A band bit at 1 opens its switches, so code 0 is the slowest band.
xbn0    bandb0 band0 vss   vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xbp0    bandb0 band0 vdd   vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xbn1    bandb1 band1 vss   vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xbp1    bandb1 band1 vdd   vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xbn2    bandb2 band2 vss   vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xbp2    bandb2 band2 vdd   vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xbn3    bandb3 band3 vss   vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xbp3    bandb3 band3 vdd   vdd  sky130_fd_pr__pfet_01v8    w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94

* band capacitors, binary weighted on every node
* Lengths include the 0.15 um MIM edge growth so the weights are exactly 1:2:4:8.
* A closed switch must hold its plate above -0.3 V while the ring node falls,
* so that its drain junction never conducts. At the doubled first widths (0.84,
* 0.84, 1.68 and 2.52 um) the plate of bit 1 dipped to -0.51 V at ss in band 13;
* at 1.26, 2.1, 2.52 and 3.36 um the worst dip is -0.26 V. The open switches'
* junctions load the ring in band 15, so the widths go no further.
* While a bit is 1 its tie device joins the open switch node to the ring node,
* so the node follows the ring swing from vsn up and the switch stays off. A
* floating node kept its history and moved the band by up to 2%, and keepers to
* vss made the open switch conduct at the bottom of every cycle. A tie shares
* its switch's drain and, in pairs, its ring node contact.
xsw00   sw00  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw01   sw01  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw02   sw02  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw03   sw03  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb00   p0    sw00  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb01   p0    sw01  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb02   p0    sw02  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb03   p0    sw03  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie00  sw00  band0  p0    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie01  sw01  band1  p0    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie02  sw02  band2  p0    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie03  sw03  band3  p0    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw10   sw10  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw11   sw11  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw12   sw12  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw13   sw13  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb10   p1    sw10  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb11   p1    sw11  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb12   p1    sw12  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb13   p1    sw13  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie10  sw10  band0  p1    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie11  sw11  band1  p1    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie12  sw12  band2  p1    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie13  sw13  band3  p1    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw20   sw20  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw21   sw21  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw22   sw22  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw23   sw23  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb20   p2    sw20  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb21   p2    sw21  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb22   p2    sw22  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb23   p2    sw23  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie20  sw20  band0  p2    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie21  sw21  band1  p2    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie22  sw22  band2  p2    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie23  sw23  band3  p2    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw30   sw30  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw31   sw31  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw32   sw32  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw33   sw33  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb30   p3    sw30  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb31   p3    sw31  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb32   p3    sw32  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb33   p3    sw33  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie30  sw30  band0  p3    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie31  sw31  band1  p3    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie32  sw32  band2  p3    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie33  sw33  band3  p3    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw40   sw40  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw41   sw41  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw42   sw42  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw43   sw43  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb40   p4    sw40  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb41   p4    sw41  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb42   p4    sw42  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb43   p4    sw43  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie40  sw40  band0  p4    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie41  sw41  band1  p4    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie42  sw42  band2  p4    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie43  sw43  band3  p4    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw50   sw50  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw51   sw51  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw52   sw52  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw53   sw53  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb50   p5    sw50  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb51   p5    sw51  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb52   p5    sw52  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb53   p5    sw53  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie50  sw50  band0  p5    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie51  sw51  band1  p5    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie52  sw52  band2  p5    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie53  sw53  band3  p5    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw60   sw60  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw61   sw61  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw62   sw62  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw63   sw63  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb60   p6    sw60  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb61   p6    sw61  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb62   p6    sw62  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb63   p6    sw63  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie60  sw60  band0  p6    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie61  sw61  band1  p6    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie62  sw62  band2  p6    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie63  sw63  band3  p6    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xsw70   sw70  bandb0 vss   vss  sky130_fd_pr__nfet_01v8    w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsw71   sw71  bandb1 vss   vss  sky130_fd_pr__nfet_01v8    w=2.1   l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
xsw72   sw72  bandb2 vss   vss  sky130_fd_pr__nfet_01v8    w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xsw73   sw73  bandb3 vss   vss  sky130_fd_pr__nfet_01v8    w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xcb70   p7    sw70  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.35
xcb71   p7    sw71  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcb72   p7    sw72  sky130_fd_pr__cap_mim_m3_1 w=4.35 l=8.85
xcb73   p7    sw73  sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xtie70  sw70  band0  p7    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie71  sw71  band1  p7    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie72  sw72  band2  p7    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13
xtie73  sw73  band3  p7    vss  sky130_fd_pr__nfet_01v8    w=0.84  l=0.15  ad=0     as=0.122 pd=0    ps=1.13

.ends
