=====================
BELQ bench run times
=====================

1. CPU time of each bench
=========================

The table gives the CPU minutes of each bench at each corner in the clean-clone CI run of commit 71d7366 (``.ci/run`` with an empty HOME, 23 minutes 45 seconds of wall time on 8 cores, 108.9 CPU minutes for the whole run with the unit tests and the builds). The ring core is simulated as extracted from its layout. The figures were printed by ``scripts/bench_times.py build/signoff/belq`` (also ``make bench-times``) from the command logs of that run, where every bench prints its own CPU time, and copied here. The phases bench runs once for each of its 20 mismatch samples, and its figure is the sum over the samples. The logic bench is a digital simulation with no corner, so signoff runs it once, in its tt folder. The ring core's own configuration (DRC, LVS, extraction and the ring bench at three corners) took under 2 minutes beside it.

+--------+------------------+------------------+------------------+
| Bench  | tt               | ss               | ff               |
+========+==================+==================+==================+
| logic  | 1.3              | no run           | no run           |
+--------+------------------+------------------+------------------+
| loop   | 22.4             | 11.7             | 15.5             |
+--------+------------------+------------------+------------------+
| model  | 6.4              | 6.3              | 6.9              |
+--------+------------------+------------------+------------------+
| phases | 7.4 (20 samples) | 6.3 (20 samples) | 7.3 (20 samples) |
+--------+------------------+------------------+------------------+
| vco    | 1.5              | 2.2              | 2.7              |
+--------+------------------+------------------+------------------+

The benches took 97.9 CPU minutes in all. The clean-clone CI run of commit 933c686, before the benches were brought to what their rows judge, took 274 CPU minutes and 58 minutes 13 seconds, with loop 56.0, 32.4 and 44.7, model 13.5, 13.5 and 14.0, phases 23.3, 20.5 and 24.2, vco 6.9, 6.4 and 7.2 at tt, ss and ff, and logic 1.5.

2. Against the plan
===================

The plan gives the sign-off's benches 130 CPU minutes in all, no bench more than 20 at one corner, the model bench 7, the vco bench 3, the phases bench 0.5 a sample, and CI 30 minutes on 8 cores. In the run above the phases bench took 0.32 to 0.37 CPU minutes a sample on average at each corner, its largest sample 0.50 at ff, and every other budget is met except two. The loop bench took 22.4 at tt against 20, and the logic bench 1.3 against the plan's 1. The pending list holds both under the key bench_cpu_budget.

+--------+------------+---------------------------------------------------------------------------------------------+
| Bench  | Budget     | Where the time goes (same CI run, from each bench's own figures)                            |
+========+============+=============================================================================================+
| vco    | 3          | 32 ring points (both ends of vi in every band) for the range and overlap rows, and at ss    |
|        |            | and ff, where their row applies, the two 100 ns start-state runs of design review R14       |
+--------+------------+---------------------------------------------------------------------------------------------+
| model  | 7          | the 48-point grid that the cold starts' band table needs, 2.1 to 2.2; the fits of every     |
|        |            | band that the logic's search can take, 0.9 to 1.3; the model's build and runs, 1.1; the     |
|        |            | jitter estimate, the rest                                                                   |
+--------+------------+---------------------------------------------------------------------------------------------+
| loop   | 20         | fits; settling run 2.8 to 3.3; ten whole transistor cycles 3.4 to 5.0 (15.9 to 23.3 CPU     |
|        |            | minutes a microsecond); the presets of both runs and the probe; at tt the LMS sign runs,    |
|        |            | two runs of 131.75 reference cycles whose length the logic's window timing sets             |
+--------+------------+---------------------------------------------------------------------------------------------+
| phases | 0.5 a      | 0.28 to 0.50 a sample: 7 ns of settling at 50 steps a cycle from the operating point, then  |
|        | sample     | 10.5 periods at 200 steps a cycle, 8 of them measured; a sample estimated beyond 0.8% of    |
|        |            | 800 MHz gets one more settling run (one sample at tt and one at ff)                         |
+--------+------------+---------------------------------------------------------------------------------------------+
| logic  | 1          | the Verilator build of the model and logic, then 104 short cases in parallel                |
+--------+------------+---------------------------------------------------------------------------------------------+

Each bench's ``minutes`` in signoff/belq.toml is at least twice its CPU time measured alone with ``signoff sim`` (loop 52 against 25.4 at tt, model 18 against 8.7, vco 8 against 3.8, phases 2 a sample against 0.61 for a sample with its second settling run). Those runs alone were made on a host shared with other runs, and took more CPU time than the same benches in the CI run.

The loop bench at tt was brought from 47.6 to 25.2 CPU minutes alone by three changes, each recorded with its saving in the document "BELQ closed-loop runs", section 5: ten whole transistor cycles after the lead, presets as long as their settling needs, and trtol kept at 7 beside the co-simulated logic's bridges (the cause of most of the old cost, note "Co-simulated logic halves the whole deck's time step"). The LMS sign runs still take about 8 of its minutes. The settling form keeps trtol at 1, because with it at 7 the offsets moved by up to 160 ps.
