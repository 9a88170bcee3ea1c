=====================
BELQ bench run times
=====================

1. CPU time of each bench
=========================

The table gives the CPU minutes of each bench at each corner in the clean-clone CI run of commit 150ad3d (``.ci/run`` with an empty HOME, 58 minutes 22 seconds of wall time on 8 cores, 185 CPU minutes in all). It was made by ``scripts/bench_times.py build/signoff/belq`` (also ``make bench-times``) from the command logs of that run, where every bench prints its own CPU time, and copied here. The logic bench is a digital simulation with no corner, so signoff runs it once, in its tt folder. A second clean-clone CI run, of commit 693e510 (56 minutes 19 seconds, 182 CPU minutes), gave logic 1.5; loop 49.3, 28.5 and 43.5; model 11.3, 11.3 and 10.7; vco 5.7, 5.6 and 6.3 at tt, ss and ff.

+-------+------+--------+--------+
| Bench | tt   | ss     | ff     |
+=======+======+========+========+
| logic | 1.7  | no run | no run |
+-------+------+--------+--------+
| loop  | 51.0 | 29.0   | 44.7   |
+-------+------+--------+--------+
| model | 12.1 | 11.6   | 12.0   |
+-------+------+--------+--------+
| vco   | 5.7  | 5.4    | 6.4    |
+-------+------+--------+--------+

2. Against the plan
===================

The plan gives each bench a budget of CPU minutes a corner: vco 3, model 7, loop 20. None of the three is met, and the pending list holds this under the key bench_cpu_budget.

+-------+--------+-----------------------------------------------------------------------------------------------+
| Bench | Budget | Where the time goes (same CI run, from each bench's own figures)                              |
+=======+========+===============================================================================================+
| vco   | 3      | 48 ring points (16 bands at three vi), the operating points, and two 100 ns start-state runs  |
|       |        | at bands 15 and 5 for design review R14                                                       |
+-------+--------+-----------------------------------------------------------------------------------------------+
| model | 7      | the same 48 ring points, which the cold starts' band table needs; the jitter estimate 3.3 to  |
|       |        | 3.5; the pump, PFD and reference buffer fits; the model's build under Verilator               |
+-------+--------+-----------------------------------------------------------------------------------------------+
| loop  | 20     | fits 2.2 to 2.8; settling run 6.3 to 7.1; 16 whole transistor cycles 12.2 (ss), 18.6 (tt)     |
|       |        | and 24.7 (ff), at 37 to 74 CPU minutes a microsecond; the presets of both runs and the probe; |
|       |        | at tt the LMS sign runs, 10.7                                                                 |
+-------+--------+-----------------------------------------------------------------------------------------------+

The CI run shares the machine's cores between its benches, and the same work takes less CPU time alone: the 48-point ring grid of the vco bench at tt, rerun alone from the CI run's deck, took 2.25 CPU minutes (134.6 s), where the whole vco bench took 5.7 in CI. Halving the sweep's step limit made no difference there (127.3 s with 25 steps a cycle against 134.6 s with 50), because the ring's edges set ngspice's steps, as in the whole transistor deck (see the document "BELQ closed-loop runs", section 3).

The loop bench at ff sets the CI run's length. Its 16 whole transistor cycles are the architecture's, and the locked limits take every loop figure from the one bench named loop, so the run cannot be split across benches that would run side by side.
