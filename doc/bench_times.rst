=====================
BELQ bench run times
=====================

1. CPU time of each bench
=========================

The table gives the CPU minutes of each bench at each corner in the clean-clone CI run of commit a54bc3d (``.ci/run`` with an empty HOME, 20 minutes 25 seconds of wall time on 8 cores), the scaled ring core with its balanced buffers and the 4 fF wire load on each of its output nets, with the logic bench's 30 drift cases and the phases bench's second settling window. The ring core is simulated as extracted from its layout. The figures were printed by ``scripts/bench_times.py build/signoff/belq`` (also ``make bench-times``) at the end of that run, from the command logs where every bench prints its own CPU time, and copied here. The phases bench runs once for each of its 20 mismatch samples, and its figure is the sum over the samples. The logic bench and the flow have no corner, so signoff runs each once, in its tt folder. The ring core's own configuration (DRC, LVS, extraction, the ring bench at three corners and its layout fault) ran beside it.

+--------------+--------------------+--------------------+--------------------+------------------+
| Bench        | tt                 | ss                 | ff                 | Budget a corner  |
+==============+====================+====================+====================+==================+
| flow         | 6.1                | no corner          | no corner          | 10               |
+--------------+--------------------+--------------------+--------------------+------------------+
| logic        | 0.6                | no corner          | no corner          | 1                |
+--------------+--------------------+--------------------+--------------------+------------------+
| loop         | 8.5                | 6.6                | 11.1               | 20               |
+--------------+--------------------+--------------------+--------------------+------------------+
| model        | 2.9                | 3.0                | 4.4                | 7                |
+--------------+--------------------+--------------------+--------------------+------------------+
| phases       | 3.4 (20 samples)   | 2.5 (20 samples)   | 5.7 (20 samples)   | 0.5 a sample     |
+--------------+--------------------+--------------------+--------------------+------------------+
| vco          | 0.8                | 1.2                | 2.4                | 3                |
+--------------+--------------------+--------------------+--------------------+------------------+
| All benches  | 59.2               |                    |                    | 130 in all       |
+--------------+--------------------+--------------------+--------------------+------------------+

The benches took 59.2 CPU minutes in all, from the rounded figures of the table (59.0 from the unrounded ones). The planted faults rerun their rows' benches at every corner on a patched copy, after the benches, and took 15.9 CPU minutes more: the model bench at three corners 10.3, the vco bench at three corners 4.9 and the logic bench 0.7. Of the run's wall time, signoff's spec group took 741 s and its faults group 395 s. The phases bench at ff took 0.29 CPU minutes a sample because 16 of its 20 samples settled through a second window.

2. Against the plan
===================

The plan gives the sign-off's benches 130 CPU minutes in all, the flow 10, the logic bench 1, no bench more than 20 at one corner, the model bench 7, the vco bench 3, the phases bench 0.5 a sample, and CI 30 minutes on 8 cores. In the run of section 1 every one of these budgets is met. The largest shares of a budget were the vco bench at ff (2.4 of 3), the flow (6.1 of 10), the model bench at ff (4.4 of 7) and the phases bench at ff (0.29 of 0.5 a sample). On two cores the benches and the faults' reruns together, 75.1 CPU minutes, need at least 38 minutes, inside the 120 at which CI is cut.

Between the CI run of commit cbed5f3 (section 3) and the one of section 1, on the same host, the ring's output nets gained their wire loads (which moved tt's 800 MHz from band 13 to band 14), the logic bench gained its 30 drift cases (0.4 to 0.6 CPU minutes), the model bench its bandwidth runs at the temperature ends, and the phases bench its second settling window, which 16 of the 20 samples at ff took (3.4 to 5.7 CPU minutes). The loop bench at ff rose from 6.2 to 11.1 CPU minutes. The cause of that rise was not traced. Between the CI run of commit b3f1773, which missed six of these budgets, and the run of commit cbed5f3, only the flow changed: the detailed router takes the access points of global routing's pin access instead of running its own (note "OpenROAD flow over its CPU budget"). On the host of section 1 that took the flow from 9.71 to 6.30 CPU minutes with the same routed result, run by ``signoff sim`` before and after the change at commits 954a084 and cbed5f3. Every other bench ran the same decks in those two runs, and their figures differ by the host. The vco bench at tt took 0.77 CPU minutes in the run of commit cbed5f3 against 2.1 in that of commit b3f1773, and 0.74 alone on the host of section 1 (``signoff sim signoff/belq.toml vco --corner tt``, commit 954a084). The vco bench at ss took 1.19 CPU minutes alone on that host against 3.6 alone on the host of the run of commit b3f1773. A host about 2.2 times slower than the one of section 1 puts the benches near the plan's 130 CPU minutes again, and the run of commit b3f1773 shows one such host. The table gives where each bench's time goes.

+--------+------------+---------------------------------------------------------------------------------------------+
| Bench  | Budget     | Where the time goes (from each bench's own figures)                                         |
+========+============+=============================================================================================+
| flow   | 10         | global routing with its pin access, 2.1 in the run of section 1, then detailed              |
|        |            | routing from the access points it left (676 first-pass violations to none in four           |
|        |            | iterations), and synthesis, floorplan, placement, clock tree and final report; until        |
|        |            | commit cbed5f3 the detailed router ran its own pin access as well                           |
+--------+------------+---------------------------------------------------------------------------------------------+
| vco    | 3          | 32 ring points (both ends of vi in every band) for the range and overlap rows, and at ss    |
|        |            | and ff, where their row applies, the two 100 ns start-state runs of design review R14       |
+--------+------------+---------------------------------------------------------------------------------------------+
| model  | 7          | the 48-point grid that the cold starts' band table needs; the fits of every band that the   |
|        |            | logic's search can take; the model's build and runs; the jitter estimate                    |
+--------+------------+---------------------------------------------------------------------------------------------+
| loop   | 20         | fits; settling run; ten whole transistor cycles; the presets of both runs and the probe; at |
|        |            | tt the LMS sign runs, two runs of 131.75 reference cycles at a 200 ps step limit, whose     |
|        |            | length the logic's window timing sets                                                       |
+--------+------------+---------------------------------------------------------------------------------------------+
| phases | 0.5 a      | 7 ns of settling at 50 steps a cycle from the operating point, then 10.5 periods at 200     |
|        | sample     | steps a cycle, 8 of them measured; a sample estimated beyond 0.8% of 800 MHz gets one more  |
|        |            | settling run, a record that drifts beyond 200 ppm up to two more settling windows, and a    |
|        |            | false first operating point one restart from power-up                                       |
+--------+------------+---------------------------------------------------------------------------------------------+
| logic  | 1          | the Verilator build of the model and logic, then 104 short cases in parallel                |
+--------+------------+---------------------------------------------------------------------------------------------+

Each bench's ``minutes`` in signoff/belq.toml is its time-out in wall minutes, at least twice its CPU time with ``signoff sim``: loop 52 against 25.4 at tt, model 18 against 8.7, vco 12 against 3.6 for the scaled ring at ss on a quiet host (8 until the bench at ff ran past it beside other runs in the CI run of commit 3b0f693) and phases 2 a sample against 0.61 for a sample with its second settling run (each alone on a shared host, before commit 71d7366), logic 6 against 1.1 in the CI runs of commits e3b26f6 and eef707c, and flow 45 against 22.2 (``signoff sim signoff/belq.toml flow --corner tt`` at commit 2da76a3, beside a sign-off run of the IP).

3. Earlier runs
===============

The clean-clone CI run of commit cbed5f3, before the ring's output nets carried their wire loads and before the drift cases and the phases bench's settling windows, took 15 minutes 26 seconds on 8 cores on the host of section 1. The table gives its benches' CPU minutes, 51.5 in all, with 15.3 more for the faults' reruns (model bench at three corners 10.2, vco bench at three corners 4.8 and logic bench 0.4). Its spec group took 433 s and its faults group 403 s.

+--------------+--------------------+--------------------+--------------------+------------------+
| Bench        | tt                 | ss                 | ff                 | Budget a corner  |
+==============+====================+====================+====================+==================+
| flow         | 6.6                | no corner          | no corner          | 10               |
+--------------+--------------------+--------------------+--------------------+------------------+
| logic        | 0.4                | no corner          | no corner          | 1                |
+--------------+--------------------+--------------------+--------------------+------------------+
| loop         | 9.5                | 5.1                | 6.2                | 20               |
+--------------+--------------------+--------------------+--------------------+------------------+
| model        | 2.9                | 2.9                | 4.7                | 7                |
+--------------+--------------------+--------------------+--------------------+------------------+
| phases       | 2.9 (20 samples)   | 2.5 (20 samples)   | 3.4 (20 samples)   | 0.5 a sample     |
+--------------+--------------------+--------------------+--------------------+------------------+
| vco          | 0.8                | 1.2                | 2.5                | 3                |
+--------------+--------------------+--------------------+--------------------+------------------+
| All benches  | 51.5               |                    |                    | 130 in all       |
+--------------+--------------------+--------------------+--------------------+------------------+

The clean-clone CI run of commit b3f1773, on the same scaled ring core with its balanced buffers and with the flow's second pin access, took 41 minutes 15 seconds on 8 cores. The table gives its benches' CPU minutes, 152.8 in all, with 33.3 more for the faults' reruns (the model bench at three corners 22.4, the vco bench at three corners 9.9 and the logic bench 0.9), which took 885 s of its wall time. The first ring's vco bench at ss took 2.33 CPU minutes on the host of that run and its phases samples at ss 0.46 to 0.50 (``signoff sim`` at commit 0634879), against 1.7 and about 0.25 in the CI run of commit 8c37272 below.

+--------------+--------------------+--------------------+--------------------+------------------+
| Bench        | tt                 | ss                 | ff                 | Budget a corner  |
+==============+====================+====================+====================+==================+
| flow         | 23.5               | no corner          | no corner          | 10               |
+--------------+--------------------+--------------------+--------------------+------------------+
| logic        | 0.9                | no corner          | no corner          | 1                |
+--------------+--------------------+--------------------+--------------------+------------------+
| loop         | 26.1               | 14.6               | 18.4               | 20               |
+--------------+--------------------+--------------------+--------------------+------------------+
| model        | 7.4                | 7.2                | 12.1               | 7                |
+--------------+--------------------+--------------------+--------------------+------------------+
| phases       | 9.5 (20 samples)   | 8.5 (20 samples)   | 13.0 (20 samples)  | 0.5 a sample     |
+--------------+--------------------+--------------------+--------------------+------------------+
| vco          | 2.1                | 3.0                | 6.5                | 3                |
+--------------+--------------------+--------------------+--------------------+------------------+
| All benches  | 152.8              |                    |                    | 130 in all       |
+--------------+--------------------+--------------------+--------------------+------------------+

The clean-clone CI run of commit 8c37272, on the first ring with its single-ended buffers, took 26 minutes 0 seconds on 8 cores and 120.3 CPU minutes for the whole run with the unit tests, the builds and the planted faults. The table gives its benches' CPU minutes, 93.3 in all, with 20.7 more for the faults' reruns.

+--------------+--------------------+--------------------+--------------------+------------------+
| Bench        | tt                 | ss                 | ff                 | Budget a corner  |
+==============+====================+====================+====================+==================+
| flow         | 17.0               | no corner          | no corner          | 10               |
+--------------+--------------------+--------------------+--------------------+------------------+
| logic        | 0.6                | no corner          | no corner          | 1                |
+--------------+--------------------+--------------------+--------------------+------------------+
| loop         | 18.0               | 9.6                | 11.6               | 20               |
+--------------+--------------------+--------------------+--------------------+------------------+
| model        | 5.0                | 4.9                | 5.4                | 7                |
+--------------+--------------------+--------------------+--------------------+------------------+
| phases       | 5.4 (20 samples)   | 4.9 (20 samples)   | 5.9 (20 samples)   | 0.5 a sample     |
+--------------+--------------------+--------------------+--------------------+------------------+
| vco          | 1.1                | 1.7                | 2.1                | 3                |
+--------------+--------------------+--------------------+--------------------+------------------+
| All benches  | 93.3               |                    |                    | 130 in all       |
+--------------+--------------------+--------------------+--------------------+------------------+

The CPU time of the same benches follows the load of the host. The clean-clone CI runs of commits e3b26f6 and eef707c, with the benches and circuits of the run of commit 8c37272, took 44 minutes 10 seconds and 43 minutes 34 seconds on 8 cores, and every bench missed its budget at one corner or more. The vco bench at tt, run alone between them (``signoff sim signoff/belq.toml vco --corner tt``, commit e3b26f6), took 1.94 CPU minutes, where it took 1.1 in the run of commit 8c37272 beside the other benches. The table gives their CPU minutes at tt, ss and ff.

+--------+---------------------------+---------------------------+
| Bench  | Commit e3b26f6            | Commit eef707c            |
+========+===========================+===========================+
| flow   | 26.8                      | 26.9                      |
+--------+---------------------------+---------------------------+
| logic  | 1.1                       | 1.1                       |
+--------+---------------------------+---------------------------+
| loop   | 29.8, 15.3, 18.9          | 28.6, 14.7, 18.2          |
+--------+---------------------------+---------------------------+
| model  | 8.5, 8.1, 8.9             | 8.2, 7.9, 8.6             |
+--------+---------------------------+---------------------------+
| phases | 10.5, 10.6, 11.1          | 10.5, 10.0, 11.0          |
+--------+---------------------------+---------------------------+
| vco    | 2.1, 3.3, 4.0             | 2.1, 3.2, 3.9             |
+--------+---------------------------+---------------------------+
| All    | 159.0                     | 155.0                     |
+--------+---------------------------+---------------------------+

The planted faults' reruns took 32.7 and 33.9 CPU minutes more in those runs.

The clean-clone CI run of commit 71d7366, before the flow was built, took 23 minutes 45 seconds on 8 cores and 108.9 CPU minutes in all. The table gives its benches' CPU minutes.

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

Those benches took 97.9 CPU minutes in all. The clean-clone CI run of commit 933c686, before the benches were brought to what their rows judge, took 274 CPU minutes and 58 minutes 13 seconds, with loop 56.0, 32.4 and 44.7, model 13.5, 13.5 and 14.0, phases 23.3, 20.5 and 24.2, vco 6.9, 6.4 and 7.2 at tt, ss and ff, and logic 1.5.

The loop bench at tt was brought from 47.6 to 25.2 CPU minutes alone by three changes, each recorded with its saving in the document "BELQ closed-loop runs", section 5: ten whole transistor cycles after the lead, presets as long as their settling needs, and trtol kept at 7 beside the co-simulated logic's bridges (the cause of most of the old cost, note "Co-simulated logic halves the whole deck's time step"). Run alone at commit a034e0f it took 17.96 CPU minutes, of which the LMS sign runs at a 200 ps step limit took 6.0 (note "PFD reset ramp leaves the supply during an LMS sign run"). The settling form keeps trtol at 1, because with it at 7 the offsets moved by up to 160 ps.
