# Flow: the band search's score path at the slow corner

The clean-clone CI run of commit d043c2d stopped in the flow's detailed routing with "[ERROR DRT-0218] Guide is not connected to design for net net650", after the router's antenna repair had placed a diode (ANTENNA_1) on a net that global routing had already repaired with a jumper. The same commit gave the same error outside CI (`signoff sim signoff/belq.toml flow`). The logic itself had changed only in the band search's reach constants, which were remade from the tables of the ring with its tracking input.

Two floorplan variants routed without the error, and both missed setup at the slow Liberty corner: PLACE_DENSITY 0.58 gave -2.791 ns and CORE_UTILIZATION 33 gave -2.542 ns. The worst path runs in the reference domain from the band on trial through the reach table lookup, the two products of the window count with the band's reach, their comparison with the best band so far and the next band's mux back to the trial register. With the earlier constants it had met by 0.044 to 0.064 ns.

The band search now loads the trial band's reach into a register a cycle after the band itself (commit 3768f23), which takes the lookup out of the path. The flow then routes with the product's floorplan and misses setup at the slow corner by 1.260 ns (hold 0.271 ns, fast corner 2.827 and 0.140 ns, no router violation). TNS_END_PERCENT at 100, with and without timing-driven global placement, gave the same figures. The logic bench gives the same 165 cases with 0 failures and the same 12 listed misses on the new RTL, and the reset test shows no unknown output.

The products and the comparison still take more than a reference cycle at the slow corner. The fix is to form the score of a step in a register a cycle before the band decision, which moves the band search's step end by one cycle. It is not built, and the row stands in the pending list.
