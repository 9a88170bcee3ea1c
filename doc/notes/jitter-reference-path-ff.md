# Jitter estimate: reference path run at ff

In the clean-clone CI run at commit db53f49 the model bench at ff stopped in the jitter estimate's reference-path run with "no edge through to up/up_b in the record" (scripts/jitter.py, path_crossings), and every model row at ff went unjudged. The same bench ran through at ff outside signoff on the same circuits.

Cause. The sign-off runs ngspice with its own start-up settings (HOME holds a .spiceinit with `ngbehavior=hsa` among others); the runs outside it do not. Rerun by hand with that file, the deck as the sign-off composed it (bench/tb_noise_ref.spice at ff, -40 C, res and cap low) settled its operating point with the PFD's reset ramp nodes at reset_slow = 15.2 V and reset_tail = -4.2 V. That is a solution only of the kit's xhigh_po model, whose body resistance, r (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 < 0, turns negative at some 19 V across the short resistor of the ramp. From there the ramp never fell, reset never rose, and up and dn stayed high over the whole record. Without the file the operating point settled at the supply and the PFD reset normally, which is why the runs outside signoff passed. A nodeset did not move the operating point; an initial condition did.

Fix. The reference-path deck starts the ramp at the supply with `.ic v(xpfd.reset_slow)={vdd} v(xpfd.reset_tail)={vdd}`, and the first preset run of the loop and LMS benches does the same through a generated include (scripts/belq_bench.py, pfd_start). A preset state with any circuit node more than 0.5 V outside the supply now fails the bench instead of being carried on. The PFD itself is unchanged: the 15 V state cannot exist in silicon, whose junctions clamp every node near the rails.

Rerun by hand at ff with the sign-off's settings, the deck with the initial condition reset the PFD after its first pair (up and dn low at 2.5 ns), raised up on the measured reference edge (high at 5.5 ns) and reset it again (low at 6.5 ns), as the run without the settings does.

The same model gave the earlier false operating point of the note on the PFD reset pulse (nodes near 10 kV with the resistor at the foot of the stack). Both are fixed in the benches' start states, not in the circuit. A resistor whose model has no such solution, or a longer one of the same value, would remove it from the circuit itself; neither was tried here.
