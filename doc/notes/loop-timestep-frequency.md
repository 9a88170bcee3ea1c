# Ring frequency moved by the co-simulated logic's time steps

With the ring repaired for the open band switch nodes, the preset at ss held the ring within 25 ppm of 800 MHz, and yet the first ring periods of the whole transistor run were 1248.46 ps, 1230 ppm fast, before the first reference edge had reached the PFD. A fit of the ring's phase over the 16 cycles to the measured vi and vp gave Kv_i of 539 MHz/V (540 fitted), Kv_p of 166 MHz/V (152 fitted) and a constant offset of +1256 ppm, with a residual of 1.6 ps. So the offset was there from the start and stayed.

Two 25 ns runs from the same preset state at ss (schematic netlists) split it. With the logic's outputs held by sources as in the preset, the ring ran at 1250.00 ps. With the logic co-simulated through d_cosim, even with its outputs held at their preset levels for the first 200 ps, it ran at 1248.46 ps. The co-simulation makes ngspice take shorter steps (17.2 ps on average against 24.6 ps over the first 12 ns), and at about 50 steps a ring period the ring's simulated frequency depends on the step by about 0.1%. The preset had measured the ring with one step size and the loop ran it with another.

Taking the preset with the logic included was tried first. The ring then restarted from the preset's state about 12% fast at tt and at ss (1098 and 1112 ps), even with the logic's outputs held at their preset levels for the first 200 ps and even when the restart itself had no logic in it, while states from preset runs without the logic restart cleanly. The cause of that was not found.

The loop bench therefore keeps the preset without the logic and adds a probe: a run of the loop deck with the logic, vi and vp held and the reference off, from the preset's state to just before the next feedback edge (about 10 ring periods). vi of the loop run's initial state is moved by the probe's frequency error, and freq_error_start_ppm is read from the ring periods of the loop run itself before the first reference edge reaches the PFD. The logic's outputs are also held at their preset levels for the first 200 ps of the loop run, because d_cosim drives zero at the operating point and for the first time step. Seen in the loop bench at tt and ss (`scripts/belq_bench.py loop`), repaired ring core and integral pump.
