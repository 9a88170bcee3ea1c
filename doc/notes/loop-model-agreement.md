# Whole transistor loop faster than the model

From the same 1 ns start, the whole transistor loop falls to 37% of the step in 0.79 of the model's time at tt and 0.77 at ss, and undershoots to about -440 ps at cycle 15 where the model and the settling run reach about -130 ps. The RMS difference over the first ten cycles is 15.2% at tt and 25.1% at ss, so model_agreement holds at tt and misses at ss, and the project row model_step_time (0.8 to 1.2) misses at both.

The settling run, which keeps the transistor PFD, pumps and bias but replaces the ring and divider by a phase integrator fitted to the VCO bench, follows the model closely. The excess gain therefore sits in the ring or the divider on transistors. The likely cause is that the ring answers vp pulses of a few hundred picoseconds with more than its static Kv_p, which the VCO bench measures with vp held. A VCO bench that steps vp for one pulse width and measures the phase kick would fit this gain. Until then both rows stay open. Seen in the loop bench (`scripts/belq_bench.py loop`) at tt and ss, schematic netlists.
