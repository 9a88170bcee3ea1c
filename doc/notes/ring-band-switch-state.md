# Ring core: open band switch nodes and the operating point

Each band capacitor runs from a ring node to a switch node, and an nmos switch grounds that node when the band bit is 0. With the bit at 1 the switch node floats, coupled to the ring node through the capacitor. Its DC level is whatever charge it held when the switch opened. If the node starts low enough to swing below vss by a threshold, the open switch conducts at the bottom of each cycle and the node settles there (clamped state). If it starts higher it stays above vss and the capacitor is fully removed (floating state) until junction leakage pulls it down, which takes about a microsecond at 105 C and far longer at -40 C.

The two states differ by about 1% in frequency. In tb_vco.spice at ss, band 13, vi = vp = 0.85 V on the schematic, a start from the DC operating point (clamped) settled at 621 MHz after 120 cycles and a start from discharged nodes (floating) at 627.6 MHz. After a band change the new band therefore lands within about 1% of its measured frequency, depending on when its switches opened, and drifts by that much at most. The band search resolves about 5% a band and the loop follows the drift, so the spread is left in place.

Keepers from each switch node to vss (long nmos, about 2 ns with the capacitor) were tried to make the state deterministic. They pull the node's average to vss, so the open switch conducts on every cycle, and band 13 at ss fell from 620 to 467 MHz. They were removed.

The benches start from discharged nodes with one ring node and the control nodes set by initial condition (transient with uic), so every figure is in the floating state. The DC operating point of the ring was unreliable anyway: at -40 C dynamic gmin stepping failed before true gmin stepping converged, and at ss with gmin stepping disabled source stepping failed, and the runner rejects any run that reports a failed step.
