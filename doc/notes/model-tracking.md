# Tracking path of the loop model

The model follows the junction's drift in lock through three blocks beside the ring. The tracking pump moves vt by one step for each reference period that track_up or track_dn is high, presets vt to vmid while track_preset is high, and stops it at vt's ends. The ring multiplies its whole tuning law by f(vt) / f(vmid), taken piecewise linear in vt from the corner's track table, and each of the table's points moves between the two temperature ends as the ring's own points do. The vi window comparator samples vi on the rising reference edge against vmid - 0.15 V and vmid + 0.15 V and holds its decision until the next edge. The logic (belq_track) turns the decisions into pulses.

The pump's step, vt's gain and the window's thresholds are at their design values in every figure below: 0.33 mV a pulse, 0.4 of f a volt of vt, vmid -/+ 0.15 V. The pump's bench, the vco bench points with vt and the comparator's bench had not landed when these runs were made. The logic bench figures come from scratch track tables made from the temperature tables with that gain (every band at vi = vmid scaled by 1 + 0.4 (vt - vmid)), because the committed track tables (tests/cases/ring_track_*.csv) were not yet made. Without them the logic bench stops with an error, as it should.

## 1. Drift ramp

The path's fastest slew is one step every 16 reference cycles, 0.4 x 0.33 mV = 0.013% per 320 ns, or 0.041% a microsecond. With vi at either edge of the window (0.7 and 1.0 V) a band moves by at most 7.8% at tt, 4.7% at ss and 14.3% at ff between -40 and 105 C on the temperature tables, which the path follows at its fastest rate in 190, 115 and 349 us. A ramp of 200 us each way is therefore not followed at tt or ff. The logic bench ramps over 300 us at tt, 200 us at ss and 550 us at ff each way, a margin of at least 1.5, in 400 steps of the drift fraction.

## 2. Logic bench

The table gives the outcome of the bench on the real tracking logic (`python3 model/run_logic_bench.py bench` with the scratch track tables, commit 9020acd). It ran 165 cases with no failure and five listed misses in 121.9 CPU seconds with the model already built, and a build takes about 22 s more, so about 2.4 CPU minutes in all against the bench's budget of 1 CPU minute (44.5 s before the tracking path, the build 19.8 s of it).

| Cases | Outcome |
|---|---|
| 30 temperature_drift cases | 27 hold lock with loss_of_lock and track_limit low, among them the six that were listed misses before |
| 30 track_rules_drift cases | all pass |
| track_relock_ff_m4, track_relock_ff_m8 | pass: relock through settling without a search, band and vt kept |
| track_pull_in, track_reference_stop, track_register_writes, track_limit_at_vt_end | pass |
| the other 96 cases | as before, coldstart_speed0.6_m8 and vi_at_range_end still listed misses |

Three drift cases fail and are listed misses: tt, M = 8 from -40 C, and ss, M = 6 from either end. Each locks with vi outside the window (1.053, 1.086 and 1.107 V). The pulses pull vi in at their fastest rate, which moves the ring by 3.4% in 4096 cycles, about 85 mV of vi, so vi stays outside for 4096 cycles and track_limit rises 81.9 us after lock while vt is still moving. Lock holds in all three. The search lands vi as far as 0.1 V from the window, so a limit of 4096 cycles at the design step raises a false flag after such a lock. Either the limit must count only while vt sits at an end or while no pulse can follow, or the step must be larger, and both belong to the tracking logic and the pump.

## 3. Bandwidth over temperature

The model bench trims at each temperature end with vt at vmid and vi at its lock point, and measures at the other end with vi where the tracking leaves it: pulled into the window after lock, then moved by the drift, and stopped at the threshold it crosses. The figures of `signoff sim signoff/belq.toml model --corner CORNER -j 1` follow (ss and ff at commit 5bb4e60, tt at commit 9020acd, the same model bench code). The row takes the figure farthest from 2 MHz over both codes of the final cycle and both trims.

| Corner | N = 8, trimmed cold | N = 8, trimmed hot | N = 16, trimmed cold | N = 16, trimmed hot | Rows |
|---|---|---|---|---|---|
| tt | 1.739 MHz | 2.246 MHz | 1.629 MHz | 2.332 MHz | met |
| ss | 1.827 MHz | 2.345 MHz | 1.962 MHz | 2.543 MHz | n16 missed |
| ff | 1.477 MHz | 1.791 MHz | 1.383 MHz | 1.903 MHz | both missed |

Three attempts were made on the model with the gains fitted at each corner (`python3 model/run_model.py drift --fitted` with the bench's scales). Attempts 1 and 2 are circuit changes described here and not drawn, and attempt 3 changes a register's reset value. Each figure is the worst of the two codes of the final cycle.

1. The pumps' bias follows the ring's Kv_i over temperature (both pump currents scaled by Kv_i at the trim over Kv_i where measured). The bandwidth overshoots: tt 2.50 MHz at N = 16 trimmed cold, ss 2.68 MHz at N = 16 trimmed cold, ff 1.49 MHz at N = 8 trimmed hot. Missed on both sides.
2. The pumps' bias follows the ring's Kv_p (a replica of the vp device in the bias). Every case lands within 1.6 to 2.4 MHz except ff trimmed hot: 1.482 MHz at N = 8 and 1.523 MHz at N = 16. The trim at 105 C itself lands there, so the bias cannot help it.
3. Attempt 2 with the LMS weight g at 10 instead of 21, which brings the ff trim at 105 C to 1.88 to 1.97 MHz. It moves the other trims up, and ss at N = 16 trimmed cold reaches 2.507 MHz. Missed.

No attempt meets every case, so bandwidth_drift_n8 (missed at ff, 1.477 MHz) and bandwidth_drift_n16 (missed at ss, 2.543 MHz, and at ff, 1.383 MHz) stay in the pending list with the present design's figures. Attempt 2 comes closest. It would need the trim at ff to land higher at 105 C without raising ss, which a weight chosen by the corner cannot give.

## 4. Phase excursion of the tracking pulses

The model bench gives the pump a burst of 64 pulses, one every 16 cycles, of each sign, in lock at the first judged band with its trimmed code and the gains fitted there, and prints the peak phase excursion from the mean of the 32 cycles before the burst. A burst at the fastest rate is a ramp of frequency, and the integral path's steady error to it sets the peak, which a single pulse (about 12 ps) does not show.

| Corner | N = 8 | N = 16 | track_phase_hit |
|---|---|---|---|
| tt | 34.8 ps | 41.3 ps | 41.3 ps, missed |
| ss | 44.2 ps | 34.5 ps | 44.2 ps, missed |
| ff | 33.8 ps | 34.2 ps | 34.2 ps, missed |

The error scales with the step in frequency, so at the design gain a step of about 0.2 mV (0.008% a pulse) would meet 30 ps at every corner, at the cost of the drift ramps, whose slew falls in proportion. No attempt on it is recorded yet.

## 5. Run times

The model bench took 3.44 CPU minutes at tt, 3.26 at ss and 5.72 at ff, against 2.9, 3.0 and 4.4 before and a budget of 7. The ff bench's share of the new runs is mostly its drift trims.
