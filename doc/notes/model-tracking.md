# Tracking path of the loop model

The model follows the junction's drift in lock through three blocks beside the ring. The tracking pump moves vt by one step for each reference period that track_up or track_dn is high, presets vt to vmid while track_preset is high, and stops it at vt's ends. The ring multiplies its whole tuning law by f(vt) / f(vmid), taken piecewise linear in vt from the corner's track table, and each of the table's points moves between the two temperature ends as the ring's own points do. The vi window comparator samples vi on the rising reference edge against vmid - 0.15 V and vmid + 0.15 V and holds its decision until the next edge. The logic (belq_track) turns the decisions into pulses.

The pump's step, vt's gain and the window's thresholds are at their design values in sections 1 to 3: 0.33 mV a pulse, 0.4 of f a volt of vt, vmid -/+ 0.15 V. The pump's bench, the vco bench points with vt and the comparator's bench had not landed when those runs were made. The logic bench still runs on the design values. The model bench now fits all three at the corner (section 4). The logic bench figures come from scratch track tables made from the temperature tables with that gain (every band at vi = vmid scaled by 1 + 0.4 (vt - vmid)), because the committed track tables (tests/cases/ring_track_*.csv) were not yet made. Without them the logic bench stops with an error, as it should.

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

## 4. Tracking fits and the phase excursion of a pulse

The model bench fits the tracking path at the corner. vt's gain comes from two ring points at vt = vmid -/+ 20 mV at the band, vi and vp of every lock point it fits (the bands the search can take at N = 8 and 16), run through the vco bench's deck on the extracted ring, and is taken as (1/f) df/dvt about their mean. The model's ring follows the corner's track table at the corner's temperature. Where the table's slope at vmid, the secant over its two points next to vmid, lies within 20% of the fitted gain, the table's ratios are used as they are. Otherwise every ratio's distance from 1 is scaled so that this slope equals the fitted gain. At every lock point of the runs below the table's secant fell 30 to 49% short of the fitted gain, because the gain of this vt device peaks near vmid, so every figure below comes from a scaled table. The pump's step a pulse at vt = vmid comes from the pump bench's step run, and the window's thresholds from the window deck without mismatch.

The table gives the fits and the excursions from `signoff sim signoff/belq.toml model --corner X -j 1` on the extracted ring of main at commit 35cb18a with the model bench of commit 462cd90 (the runs were made on that code before it was committed). Each excursion is the largest over the judged bands and both signs. The ff run stopped in the jitter estimate's ISF check ("half-charge kicks miss the phases of their full-charge kicks" at N = 16), after its tracking fits and model runs, so the bench printed no figure there. The ff column is read from that run's own files (the ring points at vt = vmid -/+ 20 mV, the step run's log, the window deck's log and each model run's log), and signoff judged no row at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| vt gain at N = 8 (1/V, per band) | 2.21 (band 7), 2.59 (band 8) | 2.48 (band 11) | 2.12 (band 1), 2.44 (band 2) |
| vt gain at N = 16 (1/V) | 2.40 (band 14) | 1.89 (band 15) | 2.09 (band 11) |
| Table scale | 1.43 to 1.95 | 1.50 to 1.57 | not printed |
| Pump step up, down (mV a pulse) | 0.0405, 0.0441 | 0.0359, 0.0375 | 0.0454, 0.0509 |
| Window thresholds (V) | 0.7014, 1.0011 | 0.6674, 0.9516 | vmid - 0.1571, vmid + 0.1576 |
| One pulse, N = 8 | 9.90 ps | 8.75 ps | 11.17 ps |
| One pulse, N = 16 | 8.85 ps | 5.92 ps | 9.91 ps |
| track_phase_hit (max 30 ps) | 9.90 ps, met | 8.75 ps, met | 11.17 ps, not judged |
| Burst at the fastest rate, track_burst_phase_ps | 21.59 ps | 20.09 ps | 22.93 ps |

A single pulse is a step δ in frequency. The proportional path alone would hold it at a timing error of δ / ω_c, where ω_c = Kv_p I_p R_p / N. At tt, N = 8, band 8, the up pulse moves the ring by 0.0405 mV times 2.71 per volt, δ = 0.0110%, and with band 8's Kv_p of 158.9 MHz/V, its trimmed 10 codes of 2.18 uA and 19.99 kOhm the crossover is 1.38 MHz (ω_c = 8.6e6 rad/s), which gives 12.7 ps. The model reads 9.90 ps, because the integral path takes over the error while it builds. The same arithmetic gives 7.2 to 12.7 ps against the model's 5.9 to 9.9 ps at every lock point at tt and ss.

A burst of pulses every 16 reference cycles is a ramp of frequency at R = δ / (16 T_ref), and a type-II loop follows a ramp with a steady error R / ω_n², where ω_n² = I_i (Kv_i / f) f_ref / C_I is the integral path's natural frequency squared. At tt, N = 8, band 8, R = 0.0110% / 320 ns = 344 per second, and with I_i = 4.40 uA, Kv_i / f = 0.634 per volt and the model's C_I of 8 pF, ω_n = 2 pi 0.665 MHz, which gives 19.7 ps against the model's 21.6 ps. At the plan's 0.02% a pulse and 0.41 to 0.58 MHz (design review R23) the same arithmetic gives 47 to 94 ps. The burst's error is therefore the loop's steady error to a ramp and not the hit of a pulse. It is not well under a picosecond, as the architecture's section 9.1 states for one pulse every 16 cycles, and both the burst figure and that statement go to the design review. The burst is printed as model.track_burst_phase_ps and judged by no row.

## 5. Run times

With the tracking fits (commit 462cd90, runs of section 4) the bench's own cpu_minutes read 4.48 at tt and 3.77 at ss, of which the tracking fits took 0.54 and 0.43 (the vt points, the pump's step run and the window deck), against 4.35 at tt on main at commit 35cb18a on the same host. The ff run printed no figure, and its whole signoff command took 6.97 CPU minutes (user time) up to the ISF check, which comes before the jitter estimate's last steps. Earlier figures follow.

The model bench took 3.44 CPU minutes at tt, 3.26 at ss and 5.72 at ff, against 2.9, 3.0 and 4.4 before and a budget of 7. The ff bench's share of the new runs is mostly its drift trims.

## 6. Logic bench on the ring with vt

The logic bench now runs the tracking pump at its measured step a pulse at vt = vmid, 0.0405 and 0.0441 mV up and down at tt, 0.0359 and 0.0375 mV at ss and 0.0454 and 0.0509 mV at ff (section 4), instead of the plan's 0.33 mV. At 0.33 mV the track tables of the ring with vt moved the ring by three to eight times what the pump can, so the drift cases passed on a path that is not built. The runs at 0.33 mV moved vt by at most 0.0300, 0.0630 and 0.0525 V at tt, ss and ff to hold vi at the window's edge. At the smaller measured step that takes 741, 1755 and 1156 pulses, or 237, 562 and 370 us at one pulse every 16 cycles, and the ramps are 360, 850 and 560 us each way, a margin of 1.5.

`python3 model/run_logic_bench.py bench` on the code of this section gave 165 cases, no failure and 12 listed misses in 165.8 CPU seconds, above the bench's aim of about 2 CPU minutes because the ramps are longer. 23 of the 30 drift cases hold lock with loss_of_lock and track_limit low. The other 7 hold lock with loss_of_lock low but raise track_limit, so the architecture's aim is not met on this ring in the model.

| Case | Cause |
|---|---|
| temperature_drift_tt_m8_from105, temperature_drift_ss_m6_from105, track_pull_in_fast | lock at vi = 0.598, 1.074 and 0.641 V, 59 to 102 mV outside the window; one pulse moves vi by 0.13 to 0.15 mV, so the 256 pulses of 4096 cycles pull it in by at most 38 mV and track_limit rises 81.9 us after lock |
| temperature_drift_ss_m{4,5}_from-40, temperature_drift_ff_m{4,5,8}_from-40 | near the far end the drift asks more than the path's full rate, where the table's vt gain is lowest, and vi stays outside the window for 4096 cycles while the pulses run (413 to 785 us into the drift) |
| track_relock_ff_m8 | an up pulse starts on the last reference edge before the stop and stays high until lock falls 154.7 ns later, about eight pulses of charge without a reference, because the tracking logic ends a pulse only on the next reference edge |
| track_pull_in_slow | tt at M = 8 locks at vi = 0.641 V, and a ring slowed by 14% takes vi only to 0.971 V, so the case's premise is not reached |
| vi_at_range_end_step0.8 | vi ends at 1.163 V, short of its end, cause not yet traced |

coldstart_speed0.6_m8 passes on these tables and left the list. The track table's secant gain about vmid (1.0 to 2.1 per volt) is about half the gain that the model bench fits there, so the model's path is slower near vmid than the ring's. The false flag after a lock outside the window belongs to the tracking logic's limit rule or the pump's step, and the pulse held through a reference stop to the tracking logic.

## 7. Drifted bandwidth on the ring with vt

On the temperature tables the gains move far more between the ends than before the vt device. At tt, N = 8, band 8, Kv_i / f is 0.582 per volt at -40 C and 0.351 at 105 C, and Kv_p / f 0.421 and 0.283, ratios of 1.66 and 1.49. On the tables before the vt device (commit 558594c) the same figures were 0.326 and 0.274 (1.19) and 0.271 and 0.240 (1.13). Over the judged bands the Kv_p / f ratio is 1.49 to 1.50 at tt, 1.56 to 1.61 at ss and 1.47 to 1.49 at ff. The vt device carries most of the rail current at vt = vmid, so the ring's gain follows that device's current over temperature. Because 2.4 / 1.6 = 1.5, no trim point can hold both ends in range once the gain moves by more than 1.5.

The attempts ran the straight-line model (`python3 model/run_model.py drift` with ii = 4.375 uA, the trim and measure scales taken from the tables' Kv_i / f and Kv_p / f over the plan's 0.375 and 0.25 per volt, the judged bands of the model bench). Without a change this gives 3.047 and 3.162 MHz at tt, 3.495 and 3.544 at ss and 1.242 and 2.758 at ff (N = 8 and 16), against the model bench's 3.11 and 3.36 at tt and 3.87 and 3.95 at ss. Each figure is the worst over both trims, both codes of the final cycle and the judged bands.

| Attempt | tt N = 8, 16 | ss N = 8, 16 | ff N = 8, 16 | Result |
|---|---|---|---|---|
| 1. Both pump currents follow the ring's Kv_p / f ratio between the ends | 1.779, 2.226 MHz | 2.252, 2.333 MHz | 1.639, 1.693 MHz | met in the model, circuit not built |
| 2. The trim nearer 2 MHz, LMS weight g at 16 and 26 | 3.047, 3.162 MHz | 3.495, 3.544 MHz | 1.242, 2.758 MHz | missed; g did not move the drift study's trim |
| 3. Both pump currents follow the ring's Kv_i / f ratio | 2.608, 2.574 MHz | 2.367, 2.304 MHz | 1.330, 2.707 MHz | missed |

The geometric mean of the two ratios gave 2.392 and 2.392 MHz at tt, 2.308 and 2.216 at ss and 1.475 and 1.498 at ff, missed at ff. Attempt 1 needs a bias whose current follows the ring's proportional gain over temperature, for example a replica of the vt device, which is not drawn. Attempt 2 did not change any trim, and the cause (the g plusarg in the drift study's trim runs) was not traced.
