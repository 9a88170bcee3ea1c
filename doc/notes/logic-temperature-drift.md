# Lock over the junction's temperature drift

The ring was measured at -40 and 105 C at each process corner with the corner's supply, every band at vi = 0.5, 0.85 and 1.2 V with vp at rest and at vp 0.1 V either side of rest at vi = 0.85 V (`make temperature-tables`, tables in tests/cases/ring_temperature_*.csv of commit 558594c, on the ring core extracted from its layout with its wire-loaded outputs). The changes from -40 to 105 C are given below, over the 16 bands.

| Corner | vi = 0.5 V | vi = 0.85 V | vi = 1.2 V | Kv_p / f |
|---|---|---|---|---|
| tt | -3.3 to -0.7% | -6.5 to -3.3% | -9.5 to -7.2% | -14 to -11% |
| ss | +3.8 to +6.3% | 0.0 to +3.3% | -2.9 to -0.4% | -11 to -7% |
| ff | -9.8 to -7.1% | -12.8 to -9.4% | -16.5 to -13.8% | -17 to -13% |

The drift is largest where vi is high, and at ff it exceeds the margin that a band keeps on either side of most targets.

## 1. Drift cases of the logic bench

The model's ring follows both measured tables of a corner point by point. At drift fraction d every band's three vi points and its Kv_p / f are y + d (y' - y), where y is the value at the start end and y' that at the other end, so that each point moves by its own measured ratio. The fraction moves in 100 steps each way.

Each drift case locks the model on the table of one temperature end, moves the fraction from 0 to 1 over 50 us from 1 us after lock and back to 0 over 50 us, with the pumps stopping at vi = 0.5 and 1.2 V. It passes when lock comes within 40 us, the drift runs to its end, lock never falls and loss_of_lock never rises. The bench holds 30 such cases, at tt, ss and ff, at M = 4 to 8, from each end. A case that fails stays in the bench as a listed miss, which the bench prints and does not count as a failure.

The outcomes of `python3 model/run_logic_bench.py bench` at commit a32b31a are given below, with the band that the search took at the start and that band's margin over both ends from `python3 model/band_search.py --drift tests/cases/ring_temperature_CORNER.csv`.

| Case | From -40 C | From 105 C |
|---|---|---|
| tt, M = 4 | band 7, +9.6%, pass | band 7, +9.6%, pass |
| tt, M = 5 | band 10, +8.3%, pass | band 10, +8.3%, pass |
| tt, M = 6 | band 11, +2.9%, pass | band 12, +3.9%, pass |
| tt, M = 7 | band 13, +7.0%, pass | band 13, +7.0%, pass |
| tt, M = 8 | band 13, -2.9%, listed miss | band 14, +4.2%, pass |
| ss, M = 4 | band 11, +4.5%, pass | band 10, +7.2%, pass |
| ss, M = 5 | band 12, +7.7%, pass | band 12, +7.7%, pass |
| ss, M = 6 | band 13, +2.9%, pass | band 13, +2.9%, pass |
| ss, M = 7 | band 14, +7.9%, pass | band 14, +7.9%, pass |
| ss, M = 8 | band 15, +11.8%, pass | band 15, +11.8%, pass |
| ff, M = 4 | band 1, -3.6%, listed miss | band 3, +3.2%, pass |
| ff, M = 5 | band 5, -4.2%, listed miss | band 7, -0.1%, pass |
| ff, M = 6 | band 8, -1.3%, listed miss | band 9, +3.0%, pass |
| ff, M = 7 | band 10, -0.8%, listed miss | band 11, +0.4%, pass |
| ff, M = 8 | band 11, -4.9%, listed miss | band 12, +2.1%, pass |

Six cases fail, each searched at -40 C in a band that cannot reach the target at vi = 1.2 V at 105 C. Lock falls 37.7 to 48.7 us into the drift out in five of them, and at ff and M = 7 it falls 0.2 us into the drift back. In every one of the six the next band up holds the target at both ends (band 12 at ff and M = 8 spans 783.5 MHz at vi = 0.5 V at -40 C to 846.8 MHz at vi = 1.2 V at 105 C). The case at ff, M = 5 from 105 C holds lock with a margin of -0.1% on the tables. While the loop tracks the drift, vp sits about 8 mV below rest, which lowers the band by about 0.2%, and vi turns at 0.500 V at the -40 C end without stopping on its limit. The bench took 0.59 CPU minutes in all (35.7 s, the model build 13.9 s of it), against 0.46 minutes with the eight drift cases of the ring scaled as a whole (commit 9ff15a5).

The 82 runs of the cases that do not drift gave the same logs and cycle records, line for line apart from the simulator's closing lines, as at commit 9ff15a5 before the second table was added.

## 2. Loop bandwidth over the drift

The model bench also trims the loop with the ring at one temperature end and measures the bandwidth with the ring at the other, at the band of the logic's search at the corner. The ring's Kv_i and Kv_p at each end are scaled from the corner's fit by the temperature table, taken linear in temperature between the ends, and the pumps, R_p and the detector keep their fit at the corner. The figure is the bandwidth at either code of the trim's final cycle that lies farthest from 2 MHz. No row judges it yet. The figures of `signoff sim signoff/belq.toml model --corner tt -j 1` at commit a32b31a are given below (bands 7 and 14, 3.02 CPU minutes for the whole bench).

| Trimmed at | Measured at | N = 8 | N = 16 |
|---|---|---|---|
| -40 C | 105 C | 1.74 MHz (pcode 14) | 1.64 MHz (pcode 14) |
| 105 C | -40 C | 2.25 MHz (pcode 16) | 2.34 MHz (pcode 16) |

bandwidth_drift_n8 is therefore 1.74 MHz and bandwidth_drift_n16 1.64 MHz, against 1.87 and 1.92 MHz trimmed and measured at the corner in the same run. The bench's other figures did not change with the drift runs. Run outside signoff at tt with the command of `make model-bench`, on commit 9ff15a5 and on the working copy that became commit a32b31a, it gave every figure but its CPU times unchanged.

## 3. Attempts on the search

The attempts below were made on the first ring (tables of commit fbfeb0d), with a model ring scaled as a whole by the measured ratio of the two ends at the end of vi toward which the lock point moved, and only at M = 4 and 8 at ss and ff.

1. Reach from the preset at the temperature of the count, the least over the nine tables (the present RTL). Every count phase gave band 11 at ff, M = 8 and -40 C, which kept -3.5% over both ends. The case failed (`python3 model/run_logic_bench.py bench`, commit 23fb378). The other seven cases passed, with margins down to 0.5% (ff, M = 7, searched at -40 C in band 10).
2. Reach that holds whatever the temperature at the count and afterwards, the low end at its fastest over the preset at its slowest and the high end at its slowest over the preset at its fastest (REACH_DOWN 9, 9, 9, 9, 9, 9, 9, 9, 7, 7, 7, 7, 5, 4, 7, 4 and REACH_UP 10, 10, 10, 10, 10, 10, 10, 11, 8, 8, 7, 7, 5, 4, 2, -1 on a working copy). Bands 11 and 12 then scored -3.7% and -4.0% at -40 C, so either could be taken, and the cold start took band 11 and failed the same way. It also brought back band 12 at ff and M = 8 on the corner table, the choice that design review R16 removes.
3. Reach up over the warming drift and reach down at the temperature of the count, as if the junction only warmed after start-up. The replay took band 12 at ff, M = 8 and -40 C, but the starts searched at 105 C then took bands that could not reach the target at -40 C: ff at M = 4 (-0.3%), 6 (-2.5%) and 8 (-6.3%).

A blend of the first two passed every case on the replay only in 4 of 121 mixes tried, with at most 0.47% to spare, so it would have been fitted to those tables and was not taken.

A band step in lock was also tried on a working copy of commit 963e9ed. On the first cycle that the phase window failed in lock, the logic stepped the band one code toward the reference (up when fb was late) and preset vi to vmid for one cycle, at most once in 128 cycles. In the ff case at M = 8 from -40 C the step came 71.65 us after release, from band 11 to 12, and lock fell three cycles later with a phase error of 1.85 ns. The model's ring was then scaled as a whole, so band 12 at the preset ran about 2% slow at the step, where the measured tables, interpolated linearly between the two ends, gave about 0.2% fast at the temperature at which band 11 ran out of reach. The step also failed vi_at_range_end_step0.8, whose premise is that the logic reports the loss once vi stops on its limit: the band stepped instead and vi ended at 0.893 V. It was not kept. The model's ring now moves each point by its own measured ratio, so such a step can be judged on the logic bench.

## 4. Cause

A count at one temperature cannot tell which band keeps the target at the other end at ff. The preset frequency of adjacent bands moves by 9 to 13% between the two ends at ff, so a count read at an unknown temperature places a band only within that spread, which is wider than the difference between the two bands' margins (attempt 2). The six failing cases stay in as listed misses (pending keys logic_bench:listed_miss:temperature_drift_*). Holding them needs either a ring whose adjacent bands overlap by more than the drift, or a path that tracks the drift in lock, such as a band step. A step is best taken before vi reaches its limit, which needs a measure of vi that the logic does not have, and the phase window fails only after vi has stopped on its limit.
