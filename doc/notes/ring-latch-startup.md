# Ring core: common-mode latch-up at start

The ring is one loop of eight inverters (p0, p5, p2, p7, p4, p1, p6, p3) closed by four cross-coupled latches. Eight inversions make the loop bistable on its own, and the state p0 = p2 = p4 = p6 high, p1 = p3 = p5 = p7 low is a DC solution unless the latches break it. In that state each high node is held by an inverter pmos against a latch nmos, and each low node by an inverter nmos against a latch pmos.

With the latch nmos at half the inverter nmos (1.25 um against 2.5 um), the ring stayed in that state at ss in band 0 whenever vi or vp was at the supply, and in band 15 with both at the supply. Started from all nodes low, all nodes high or one node kicked, it oscillated in every case. The failing cases came from tb_vco.spice with its initial condition replaced by the latched state, run for 40 ns on the schematic at ss with vi and vp at 0 or vdd in bands 0 and 15.

The latch nmos is now 0.8 of the inverter nmos (2.25 um against 2.8 um), so it overpowers the inverter pmos and the latched state has no DC solution. The same 32 cases (four start states, four vi and vp combinations, two bands) oscillate at tt, ss and ff. The stronger latch costs about 7% of speed in band 15, which the wider inverters and the larger band capacitors recover.
