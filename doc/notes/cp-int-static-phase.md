# Integral pump: lock-pulse charge at the ends of the vi range

With up and dn asserted together for 120 ps, the pump leaves a net charge on vi that falls with vi. At 5 uA it ran from +0.09 fC at 0.5 V to -0.04 fC at 1.2 V at ss (tb_cp_int.spice), which was 18.6 ps of static phase at vi = 0.5 V, above the 15 ps share of the pump in the phase error budget, while every corner stayed within -9.4 ps at 1.2 V.

Halving the pump current to 2.5 uA halved the charge at vi = 0.5 V but not at 1.2 V, where it stays near 0.04 fC. The same bench at 2.5 uA, run through scripts/spice.py at each corner, gives the static phase in the table below.

| Corner | vi = 0.5 V (ps) | vi = 0.85 V (ps) | vi = 1.2 V (ps) |
|---|---|---|---|
| tt | 13.2 | 2.6 | -15.6 |
| ss | 18.0 | 1.8 | -17.0 |
| ff | 8.8 | -1.2 | -13.9 |

Both ends at ss and the 1.2 V end at tt exceed the 15 ps share. A shift of the whole curve does not help, because the two ends are already of opposite sign and similar size.

The studies below were made at 5 uA. The charge barely changes with pulse width (0.084 fC at 120 ps and 0.099 fC at 320 ps, ss, vi = 0.5 V), so it comes from the switching events and not from the currents. A development deck that integrates the channel current of each steering switch, with vbuf forced exactly to vi, found the source in whichever switch of a pair runs saturated. At vi = 0.5 V the pfet up switch (gate at 0 V, source near 1.0 V) delivered 0.044 fC more than its DC current over the pulse, while the nfet dn switch, in triode, delivered its DC charge. At 1.2 V the roles swap. The buffer's own error adds about 1.3 ps per mV at 0.5 V and 1 ps per mV at 1.2 V.

Changes tried on a shortened lock-pulse deck at ss and vi = 0.5 V, with the buffer in place and the enable switches still beside the switch nodes: doubling both up switches added 3.9 ps, doubling both dn switches added 1.9 ps, and a 5 pF vbuf capacitor added 2.7 ps. Moving the enable switches to the rail side took 2 ps off the full bench result. With vbuf forced to vi, doubling the dn switches moved the figure by -1.8 ps at 0.5 V and by -2.7 ps at 1.2 V, a shift rather than a flatter curve. The remaining candidate is a local make-before-break driver for each switch pair, so that the idle switch releases only after the active one conducts. That changes the timing relation to the PFD and has not been tried.
