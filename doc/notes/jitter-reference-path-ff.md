# Jitter estimate: reference path run at ff in CI

In the clean-clone CI run at commit db53f49 the model bench at ff stopped in the jitter estimate's reference-path run with "no edge through to up/up_b in the record" (scripts/jitter.py, path_crossings). Every model row at ff was then unjudged in that run. The same bench ran through at ff outside CI on the same circuits (scripts/model_bench.py with SIGNOFF_CORNER=ff, netlists from the repository): bandwidth 1.68 and 1.75 MHz, lock 29.29 us, jitter 5.5 and 5.0 ps.

The deck that failed (bench/tb_noise_ref.spice as composed by signoff, with its header and cell netlist) was rerun by hand from time zero. Its first edge pair cleared the PFD as intended (up high from 1.37 to 2.40 ns), and the measured pair switched up at 5.37 ns and up_b at 5.37 ns, 0.37 ns after the reference edge at 5.00 ns. The record of the CI run itself, read back, held up at 1.89 V and up_b low over its whole span from 4.5 ns, so the PFD sat with up asserted there although the rerun by hand switched normally. The run now writes its record from time zero and the script keeps the points after the clearing pair; that change passed at ff outside signoff and failed again under `signoff sim signoff/belq.toml model --corner ff`, with the same message. The difference between the sign-off header and the repository's own corner header is therefore the next thing to look at. It is not found yet. The model rows stand in signoff/pending with this reason until the reference-path run is read correctly at ff in CI.
