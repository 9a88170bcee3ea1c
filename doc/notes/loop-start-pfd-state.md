# PFD state at the operating point

With both inputs low, the NAND PFD has stable states with up or dn asserted as well as the idle one. The operating point of the settling circuit at tt landed with dn asserted, and the proportional pump pulled vp from 0.85 V to 0.20 V before the first reference edge. The loop then slipped a cycle and the offset pairing failed at 74 ns.

A `.nodeset` on the four PFD outputs made the operating point fail to converge. The fix is the preset phase of the loop bench: with vi and vp held, a reference edge is placed on the first feedback edge so that the PFD resets, and the loop run starts from the state 5 ns later, with the PFD idle. Seen in the loop bench at tt, settling circuit.
