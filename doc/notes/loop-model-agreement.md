# Whole transistor loop faster than the model

From the same 1 ns start, the whole transistor loop fell to 37% of the step in 0.79 of the model's time at tt and 0.77 at ss, and undershot to about -440 ps at cycle 15 where the model and the settling run reached about -130 ps. The RMS difference over the first ten cycles was 15.2% at tt and 25.1% at ss. The first explanation, a ring that answers short vp pulses with more than its static Kv_p, was not borne out.

The cause was a ring running faster than its preset had found, for two reasons in turn:

1. The ring's frequency drifted up after start-up, by about 25 ppm/ns 50 ns after the start, because the open band switch nodes floated (design review R14). The preset had read one feedback period right after the start (see the note on the ring's frequency drift).
2. With the ring repaired, the preset held the ring within 25 ppm at ss, and the whole transistor run still started 1230 ppm fast, because the co-simulated logic made ngspice take shorter steps than the preset, which moves the ring's simulated frequency (see the note on the time steps).

A fit of the ring's phase in the whole transistor run at ss to the measured vi and vp gave the fitted Kv_i (539 against 540 MHz/V), a Kv_p 10% above the fitted one (166 against 152 MHz/V) and a constant offset of +1256 ppm. Neither gain explains the faster response, and no gain was refitted. The loop bench now reads the ring's frequency over many periods, takes its preset with the logic included, prints the error at both ends of the run, and starts the model with the start error. Seen in the loop bench (`scripts/belq_bench.py loop`) at tt and ss, schematic netlists.
