# Co-simulated logic halves the whole deck's time step

The whole transistor run cost about 60 CPU minutes a microsecond at tt, three times the preset runs of the same deck without the logic (loop bench at tt, commit dd65ae6). A 12 ns probe run from the preset state took 1034 accepted and 490 rejected time points with the logic in the deck, against 495 and 18 with the logic's preset levels in its place, and its ring ran 1436 ppm fast where the run without the logic ran 69 ppm fast. This is the step size effect of the note on the time steps, whose cause was not found then.

Cause. ngspice lowers its truncation error tolerance trtol from 7 to 1 whenever a deck holds an XSPICE 'A' device ("Reducing trtol to 1 for xspice 'A' devices" in its log). A deck with only the input bridges of the logic, without d_cosim, took the same 1033 steps. The bridge and d_cosim delays (10 ps against 100 ps) and the output bridges' edges changed nothing.

Fix. tb_loop.spice and tb_loop_preset.spice set `xtrtol=7`, which keeps trtol at 7 with the bridges in the deck. The probe then took 507 steps, and its ring ran 57 ppm fast. KLU, which gave the preset runs the same time points at about 60% of the CPU time, is used in both decks. The settling form keeps trtol at 1: with `xtrtol=7` and its 1 ns step limit, its offsets over the first microsecond moved by up to 160 ps from the run at trtol 1 and a 200 ps limit.
