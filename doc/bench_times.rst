=====================
BELQ bench run times
=====================

1. CPU time of each bench
=========================

The table gives the CPU minutes of each bench at each corner in the clean-clone CI run of commit 933c686 (``.ci/run`` with an empty HOME, 58 minutes 13 seconds of wall time on 8 cores, 274 CPU minutes in all), in which the ring core is simulated as extracted from its layout. It was made by ``scripts/bench_times.py build/signoff/belq`` (also ``make bench-times``) from the command logs of that run, where every bench prints its own CPU time, and copied here. The phases bench runs once for each of its 20 mismatch samples, and its figure is the sum over the samples. The logic bench is a digital simulation with no corner, so signoff runs it once, in its tt folder. The ring core's own configuration (DRC, LVS, extraction and the ring bench at three corners) took under 3 minutes beside it.

+--------+-------------------+-------------------+-------------------+
| Bench  | tt                | ss                | ff                |
+========+===================+===================+===================+
| logic  | 1.5               | no run            | no run            |
+--------+-------------------+-------------------+-------------------+
| loop   | 56.0              | 32.4              | 44.7              |
+--------+-------------------+-------------------+-------------------+
| model  | 13.5              | 13.5              | 14.0              |
+--------+-------------------+-------------------+-------------------+
| phases | 23.3 (20 samples) | 20.5 (20 samples) | 24.2 (20 samples) |
+--------+-------------------+-------------------+-------------------+
| vco    | 6.9               | 6.4               | 7.2               |
+--------+-------------------+-------------------+-------------------+

The earlier runs on the schematic ring, of commits 150ad3d and 693e510, took 58 minutes 22 seconds (185 CPU minutes) and 56 minutes 19 seconds (182 CPU minutes), with loop 49.3, 28.5 and 43.5, model 11.3, 11.3 and 10.7, and vco 5.7, 5.6 and 6.3 at tt, ss and ff in the second.

2. Against the plan
===================

The plan gives each bench a budget of CPU minutes a corner: vco 3, model 7, loop 20, and phases 1 a sample. None of the four is met, and the pending list holds this under the key bench_cpu_budget.

+--------+------------+---------------------------------------------------------------------------------------------+
| Bench  | Budget     | Where the time goes (same CI run, from each bench's own figures)                            |
+========+============+=============================================================================================+
| vco    | 3          | 48 ring points (16 bands at three vi), the operating points, and two 100 ns start-state     |
|        |            | runs at bands 15 and 5 for design review R14                                                |
+--------+------------+---------------------------------------------------------------------------------------------+
| model  | 7          | the same 48 ring points, which the cold starts' band table needs; the jitter estimate 4.0;  |
|        |            | the pump, PFD and reference buffer fits; the model's build under Verilator                  |
+--------+------------+---------------------------------------------------------------------------------------------+
| loop   | 20         | fits 2.6 to 2.8; settling run 6.2 to 7.4; 16 whole transistor cycles 14.4 (ss), 19.8 (tt)   |
|        |            | and 23.4 (ff), at 43 to 70 CPU minutes a microsecond; the presets of both runs and the      |
|        |            | probe; at tt the LMS sign runs, 12.2                                                        |
+--------+------------+---------------------------------------------------------------------------------------------+
| phases | 1 a sample | 1.0 to 1.2 a sample: one or two search runs at 50 steps a cycle to put the sample on 800    |
|        |            | MHz (two in 45 of the 60 samples), then eight cycles at 200 steps a cycle                   |
+--------+------------+---------------------------------------------------------------------------------------------+

The CI run shares the machine's cores between its benches, and the same work takes less CPU time alone: the 48-point ring grid of the vco bench at tt, rerun alone from the CI run's deck, took 2.25 CPU minutes (134.6 s), where the whole vco bench took 5.7 in the CI run of commit 150ad3d. Halving the sweep's step limit made no difference there (127.3 s with 25 steps a cycle against 134.6 s with 50), because the ring's edges set ngspice's steps, as in the whole transistor deck (see the document "BELQ closed-loop runs", section 3).

The loop bench sets the CI run's length. Its settling run, whole transistor run and LMS sign runs now run at once after the fit, each ngspice on one thread, but in the CI run every core is busy with the other benches' runs for the first half hour, so the whole transistor runs (19.8, 14.4 and 23.4 CPU minutes at tt, ss and ff, 43 to 70 CPU minutes a microsecond on the extracted ring) finish last. The 16 cycles are the architecture's, and the locked limits take every loop figure from the one bench named loop, so the run cannot be split across benches.
