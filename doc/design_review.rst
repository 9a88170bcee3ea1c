==============================
BELQ design review of the plan
==============================

1. Findings
===========

The plan was reviewed by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run). The table below gives each fault that was shown with its failing case, its fix, and the test or run that covers it. A row whose test does not exist yet says so, and its part stands in the pending list (signoff/pending) under the key given.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R1   | A modulus step on every edge makes the bang- | high     | Pairs M + x, M - x from a 32-cycle sequence.  | Model, nominal and scaled gains (run_model.py   |
|      | bang sign equal the dither bit, so the       |          | The sign is taken on undisplaced edges, with  | null): one crossing in all ten cases, LMS       |
|      | window sum has no null and pcode walks to a  |          | a 6-bit weight g. The correlation as planned  | converges from 4 codes either side. Model bench |
|      | rail.                                        |          | had no null on the model, so the logic        | at every corner: null_crossings_n8 and          |
|      |                                              |          | correlates s (x[j-3] - g x[j]) (row C1).      | null_crossings_n16 (project rows model_null_n8, |
|      |                                              |          |                                               | model_null_n16). The loop bench prints the LMS  |
|      |                                              |          |                                               | update's sign on transistors at tt from 4 codes |
|      |                                              |          |                                               | above and below the null (project row           |
|      |                                              |          |                                               | lms_sign_transistor): 0 at tt in the CI run of  |
|      |                                              |          |                                               | commit 933c686 on the extracted ring (20 to 19  |
|      |                                              |          |                                               | to 18 and 12 to 13 to 14 about null 16).        |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R2   | The slowest band reached 406 MHz at ff, and  | high     | Typical span of at most 260 MHz to at least   | vco bench at tt, ss and ff on the extracted     |
|      | the fastest 806 MHz at ss.                   |          | 1.42 GHz, 16 bands about 10% apart.           | ring core (rows range_low, range_high). Model   |
|      |                                              |          |                                               | bench cold starts at M = 4 to 8 at every corner |
|      |                                              |          |                                               | (project row model_corner_lock). The logic      |
|      |                                              |          |                                               | bench case coldstart_speed0.6_m8, which scales  |
|      |                                              |          |                                               | the tt table to 0.6 of its speed, failed on the |
|      |                                              |          |                                               | first drawing (top band 1.11 GHz at tt) and     |
|      |                                              |          |                                               | passes on the scaled ring (1.20 GHz, CI run of  |
|      |                                              |          |                                               | commit b3f1773).                                |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R3   | A 6-bit Gray count wrapped at 72 edges a     | high     | 8-bit Gray counter, also used by the lock     | Logic bench cases count_72_reads_fast and       |
|      | window during band search at ff, M = 4.      |          | detector.                                     | coldstart_ff_m4 (row logic_bench).              |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R4   | Mid-code bandwidth of 2.4 to 2.8 MHz, and a  | high     | I_p of 2.2 uA a code, I_i of 5 uA, C_I of 8   | Model (run_model.py bandwidth) at pcode 15, 16, |
|      | 4-bit g moved the trim by 0.6 MHz a step.    |          | pF, g of 6 bits.                              | 17 and after trim, N = 8 and 16, and the model  |
|      |                                              |          |                                               | bench fitted at each corner at both codes of    |
|      |                                              |          |                                               | the final cycle (rows bandwidth_n8,             |
|      |                                              |          |                                               | bandwidth_n16).                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R5   | A lost reference left lock asserted while vi | high     | Watchdog in the feedback domain clears lock,  | Logic bench cases reference_stop_low and        |
|      | ran out of range.                            |          | sets loss_of_lock, stops the pumps and        | reference_stop_high at M = 4 and 8, and         |
|      |                                              |          | presets vi.                                   | reference_stop_relock_off_m8 (row logic_bench). |
|      |                                              |          |                                               | The Icarus reset test stops the reference in    |
|      |                                              |          |                                               | lock and sees no unknown on either flag (row    |
|      |                                              |          |                                               | logic_reset).                                   |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R6   | A calibration failing low walked pcode to 0, | high     | Updates only while the dither runs, floor at  | Model run with Kv_p x 0.25 ends with cal_failed |
|      | an unstable loop.                            |          | code 6, failure returns pcode to 16.          | and pcode 16. Logic bench cases                 |
|      |                                              |          |                                               | lms_without_dither and calibration_fails (row   |
|      |                                              |          |                                               | logic_bench). The inverted sampler was run once |
|      |                                              |          |                                               | on a copy outside the bench (cal_failed, pcode  |
|      |                                              |          |                                               | 16, lock at 25.45 us) and is not a bench case.  |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R7   | A MODULUS write during bias start-up started | high     | The bias timer always completes first, and    | Logic bench case modulus_writes: writes at      |
|      | band search on an unsettled ring.            |          | only an accepted write that changes M         | cycles 1, 10, 49 and 51 after reset and an      |
|      |                                              |          | restarts the sequence.                        | illegal write in lock (row logic_bench).        |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R8   | The full transistor loop may not fit the CI  | medium   | Time 0.2 us of the full deck at tt and ss     | Timing runs recorded in the loop bench          |
|      | budget.                                      |          | first, and take the two-run form where a      | document, section 3. Every corner projects over |
|      |                                              |          | corner projects over 20 minutes.              | 20 minutes, so the loop bench uses the two-run  |
|      |                                              |          |                                               | form everywhere.                                |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

2. Cases from the second review
===============================

A second reading of the plan and the specification found the cases below. Each held for the plan as written. The table gives the fix that the design takes and where it stands.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| S1   | Static phase taken from ten cycles that      | high     | Static phase and lock residual are taken from | Loop bench, settling run of 4 us (rows          |
|      | start in lock shows only about 15% of an     |          | the last 16 reference cycles of the settling  | static_phase, lock_typical, lock_corners).      |
|      | integral-path offset, so a 200 ps error      |          | run, with PFD, pumps, bias and reference      |                                                 |
|      | reads as about 30 ps.                        |          | buffer as transistors.                        |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S2   | A reference that starts late or pauses       | high     | Re-enter at loop settling only when band      | Logic bench cases reference_late and            |
|      | during band search makes the watchdog re-    |          | search has completed for the current M, and   | reference_pause_in_search, and re-entry at      |
|      | enter at loop settling with a band that was  |          | otherwise restart from bias start-up or band  | settling in reference_stop_relock_off_m8 (row   |
|      | never searched.                              |          | search, whatever the relock bit says.         | logic_bench).                                   |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S3   | Binary search keeps a band that cannot reach | medium   | Store the count error of every band tried and | Logic bench cold starts at ring speeds 0.6 and  |
|      | the target on a chip between the tested      |          | finish on the band with the smallest absolute | 1.45 of typical and on the three corner tables, |
|      | corners (0.67 of typical speed, 800 MHz).    |          | error.                                        | and the band_reach cases (row logic_bench).     |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S4   | Lock judged by cycle count alone stays high  | high     | A phase-window detector compares ref and fb   | Logic bench case vi_at_range_end: no lock and   |
|      | with a steady 3.4 ns phase error when vi     |          | with copies delayed by about 1 ns. It must    | loss_of_lock set (row logic_bench).             |
|      | sits at the end of its range.                |          | hold throughout the lock check, and           |                                                 |
|      |                                              |          | loss_of_lock is set when it fails for several |                                                 |
|      |                                              |          | cycles.                                       |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S5   | The model agreement figure passes with a     | high     | The RMS difference is taken over the first    | Loop bench figures step_error_pct and           |
|      | loop gain error of 50% or more, because the  |          | ten reference cycles after the step, and a    | step_tau_ratio, the goal in signoff/belq.toml,  |
|      | RMS of two decaying responses over a long    |          | project goal holds the ratio of the times to  | and the tests of scripts/measure.py.            |
|      | window is small.                             |          | fall to 37% of the step within 20%.           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

3. Changes to the plan
======================

One change to the architecture was made after the review, because the model showed that the plan's correlator cannot work. It was checked in the same way, by working the failing case through the model. The table gives it.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| C1   | With the planned correlation s (x[j] + g     | high     | The LMS correlates s (x[j-3] - g x[j]): the   | Model, nominal and scaled gains (run_model.py   |
|      | x[j-1]) the window sum stayed at or above    |          | dither seven edges back changes sign with the | null and bandwidth). TARGET reset 8 (R29).      |
|      | zero from pcode 4 to 31 at nominal Kv_p for  |          | bandwidth. g acts as a coarse target          | Recorded in the model studies, sections 2, 4    |
|      | every g, so the LMS walks to code 31. The    |          | selector: codes 11 to 31 trim to the 2 MHz    | and 5.                                          |
|      | frequency-dither candidate had no null       |          | point at nominal gains.                       |                                                 |
|      | either.                                      |          |                                               |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

4. Review of the first loop
===========================

The first closed loop was reviewed in the same way, with the model studies, notes and logic as they stood. The table gives each case that held, the fix that the design takes and the test or run that covers it.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R9   | The trim holds a response shape, so an       | high     | The vi device is an nfet_01v8_lvt, which      | Model bench at tt, ss and ff: bw_n8_mhz and     |
|      | integral gain twice the plan (ss, convex vi  |          | holds Kv_i/f at the operating points within   | bw_n16_mhz at both codes of the final cycle     |
|      | curve) trimmed to 2.61 MHz at N = 16.        |          | 0.42 to 0.51 per volt at every corner, and    | (rows bandwidth_n8, bandwidth_n16), Kv_i/f      |
|      |                                              |          | the integral pump runs at 1.875 uA into 8 pF, | printed. Spread table in the model studies,     |
|      |                                              |          | chosen on the corner fits (R29).              | section 9 (run_model.py spread).                |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R10  | A ring 0.2 to 0.4% off its preset read as a  | high     | The ring's frequency error is read over many  | Loop bench figures freq_error_start_ppm and     |
|      | loop gain error in the step comparison.      |          | periods at both ends of the whole transistor  | freq_error_end_ppm (project row                 |
|      |                                              |          | run, the preset is refined to below 200 ppm,  | loop_frequency_error), step_error_pct and       |
|      |                                              |          | and the model starts with the same error.     | step_tau_ratio; a measurement test with a ring  |
|      |                                              |          |                                               | 0.3% fast in tests/test_belq_bench.py.          |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R11  | The extracted ring may lose enough of the    | high     | The schematic ring keeps fmax at ss at or     | Ring core configuration, bench ring on the      |
|      | schematic's 1173 MHz at ss to miss 800 MHz.  |          | above 1.17 GHz (1181 MHz after the R9         | extracted layout with its eight output buffers  |
|      |                                              |          | change). The drawn ring reaches 840 MHz or    | (locked row ring_range_high, 800 MHz at every   |
|      |                                              |          | more in band 15 at vi = 1.2 V at ss without   | corner; project row ring_range_margin, 840 MHz  |
|      |                                              |          | lvt ring devices or lighter capacitors.       | at ss): 1109.8, 867.2 and 1435.2 MHz at tt, ss  |
|      |                                              |          |                                               | and ff in the CI run of commit 933c686. The     |
|      |                                              |          |                                               | first drawing gave 898.1 MHz at ss; the larger  |
|      |                                              |          |                                               | buffer input of the quadrature repair took 31   |
|      |                                              |          |                                               | MHz. The scaled and redrawn ring with its four  |
|      |                                              |          |                                               | balanced buffers gives 1197.1, 942.8 and 1580.8 |
|      |                                              |          |                                               | MHz (CI run of commit b3f1773).                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R12  | The smallest count error picked the band     | high     | Band search counts 64 cycles a step and       | Logic bench cases band_reach_m4 to m8 at 1.08   |
|      | above a target at 1.11 times a band, which   |          | scores each band by the reach it keeps on its | to 1.14 times a band, on both sides of the      |
|      | needed vi below 0.5 V.                       |          | tighter side, from the bands' measured reach  | typical ring speed (row logic_bench).           |
|      |                                              |          | (replacing the weight of 5/4, R16). The model |                                                 |
|      |                                              |          | takes the measured band table and its         |                                                 |
|      |                                              |          | quadratic vi curve.                           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R13  | The frozen code depended on the parity of    | medium   | Calibration freezes the code after the last   | Logic bench case freeze_update_count (23, 24    |
|      | the update count, about 6% of bandwidth.     |          | update whose window sum was zero or negative. | and 25 updates freeze the same code).           |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R14  | Open band switch nodes floated, so a band's  | medium   | While a band bit is 1 a tie device joins the  | vco bench figure start_state_pct, two start     |
|      | frequency depended on its history by 1 to    |          | open switch node to its own ring node, so the | states after 100 ns (project row                |
|      | 2.4%.                                        |          | capacitor has no DC voltage across it and the | vco_start_state at ss and ff).                  |
|      |                                              |          | open switch stays off over the whole swing.   |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R15  | Only vi follows the ring after lock. At ff   | high     | The extracted ring's bands were measured at   | Logic bench cases                               |
|      | and M = 8 the search took band 12 with vi at |          | -40 and 105 C at every corner (make           | temperature_drift_{ss,ff}_m{4,8}_from{-40,105}, |
|      | 0.67 to 0.77 V, which reaches only 4.4%      |          | temperature-tables, 4.5 to 12% at ff). The    | each a 50 us ramp of the ring from one end's    |
|      | below that point, while the ring's frequency |          | band search scores each band by the reach it  | table to the other's: 7 of 8 hold lock.         |
|      | moves by several percent between -40 and 105 |          | keeps on its tighter side, with each band's   | temperature_drift_ff_m8_from-40 is a listed     |
|      | C.                                           |          | least reach over the nine tables. Searched at | miss in the pending list.                       |
|      |                                              |          | -40 C at ff and M = 8, band 11 reaches only   |                                                 |
|      |                                              |          | 772 MHz at 105 C: three aims of the search    |                                                 |
|      |                                              |          | and a band step in lock were tried (note      |                                                 |
|      |                                              |          | "Lock over the junction's temperature         |                                                 |
|      |                                              |          | drift").                                      |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R16  | At ff and M = 8 one 32-cycle count put band  | high     | Each search step counts 64 cycles, and each   | Logic bench cases                               |
|      | 12 at 33 or 34, and with the 5/4 weight a    |          | band is scored by the margin it keeps on its  | search_band_{tt,ss,ff}_m{4..8} (the RTL's cold  |
|      | reading of 33 won in about 5% of starts. In  |          | tighter side from its own measured reach. At  | start ends on a band of the replica's list) and |
|      | band 12 the trim gave 1.594 MHz at N = 16.   |          | ff and M = 8 every count phase gives band 11. | tests/test_band_search.py. Model bench at every |
|      |                                              |          | model/band_search.py replays the search over  | corner: bandwidth_n8 and bandwidth_n16 at each  |
|      |                                              |          | every count phase, and the model bench judges | band the search can take (both bands 10 and 11  |
|      |                                              |          | the bandwidth at every band it gives.         | at ss, N = 8).                                  |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R17  | The clean-clone CI run of commit 933c686     | high     | Each bench runs what its rows judge. The      | Clean-clone CI run of commit 8c37272 (document  |
|      | took 274 CPU minutes and 58 minutes on 8     |          | whole transistor run takes ten reference      | "BELQ bench run times"): 26 minutes 0 seconds   |
|      | cores, which a machine of two cores cannot   |          | cycles after its lead, with trtol kept at 7   | on 8 cores, benches 93.3 CPU minutes in all,    |
|      | finish within 120 minutes.                   |          | beside the logic's bridges (xtrtol) and KLU.  | flow 17.0, loop 18.0, 9.6 and 11.6, model 4.9   |
|      |                                              |          | Presets are as long as their settling, the    | to 5.4, phases 4.9 to 5.9 for 20 samples, vco   |
|      |                                              |          | settling form runs at a 1 ns step limit, and  | 1.1 to 2.1, logic 0.6. Every budget is met but  |
|      |                                              |          | the logic is built once for each control      | the flow's 10. The CI runs of commits e3b26f6   |
|      |                                              |          | value. A phases sample runs at the band and   | and eef707c, on a more loaded host, took 159.0  |
|      |                                              |          | vi of the corner's ring table and is measured | and 155.0 CPU minutes and about 44 minutes. On  |
|      |                                              |          | against its own period. The vco bench runs    | the scaled ring the CI run of commit b3f1773    |
|      |                                              |          | both ends of vi in every band and its start   | took 152.8 CPU minutes for the benches and 41   |
|      |                                              |          | states at ss and ff only. The model bench     | minutes 15 seconds, on a host where the first   |
|      |                                              |          | runs its grid once and fits only the bands    | ring's benches also run 1.4 to 2 times slower.  |
|      |                                              |          | the search can take. The flow's detailed      | The CI run of commit cbed5f3, with the flow's   |
|      |                                              |          | router takes the access points of global      | one pin access pass, took 51.5 CPU minutes for  |
|      |                                              |          | routing's pin access.                         | the benches (flow 6.6) and 15 minutes 26        |
|      |                                              |          |                                               | seconds, and met every budget. The CI run of    |
|      |                                              |          |                                               | commit a54bc3d, with the ring's wire loads, the |
|      |                                              |          |                                               | 30 drift cases and the phases bench's second    |
|      |                                              |          |                                               | settling window, took 59.0 CPU minutes for the  |
|      |                                              |          |                                               | benches and 20 minutes 25 seconds, and met      |
|      |                                              |          |                                               | every budget.                                   |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R18  | Locked at tt, M = 8, BAND = 0x00 written to  | medium   | A BAND or PCODE write loads its value only    | Logic bench cases handback_band_m8 and          |
|      | hand the band back applied band 0 at once,   |          | with the override bit set, in every mode.     | handback_pcode_m8: lock stays high,             |
|      | and lock fell. PCODE = 0x00 set code 0, with |          | With the bit clear it changes the override    | loss_of_lock low, band and code unchanged. Both |
|      | no phase margin.                             |          | bit alone. The LMS sign runs and the model's  | failed on the register block of commit dd65ae6. |
|      |                                              |          | studies write the bit.                        |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R19  | On the extracted first ring the quadrature   | high     | Ring core at twice its devices and band       | Phases bench, 20 samples at tt, ss and ff on    |
|      | error's mean and 3 sigma spanned -14.7 to    |          | capacitors, band switches widened to hold a   | the extracted ring (rows quadrature and         |
|      | 10.4 ps at ss over 20 samples. The ring's    |          | closed switch's plate above -0.3 V. A vss     | duty_cycle): -6.9 to 6.4, -8.2 to 7.3 and -6.3  |
|      | share had a sigma of 2.6 ps and a mean of    |          | track between every two node tracks and       | to 5.7 ps at tt, ss and ff, duty cycle 50.1 to  |
|      | -1.4 to -2.2 ps from its edge tracks, the    |          | outside the bundle, and the stages in the     | 52.1% (clean-clone CI run of commit b3f1773).   |
|      | single-ended buffers' share 2.3 to 3.1 ps.   |          | column order 0, 1, 3, 2, so every node has    | Ring share sigma 1.3 to 1.4 ps, and under 0.1   |
|      |                                              |          | the same neighbours. A balanced buffer on     | ps without mismatch, buffers' share 1.5 to 1.9  |
|      |                                              |          | each node pair p<k>, p<k+4>, with a           | ps (note "Output phases: quadrature error under |
|      |                                              |          | cross-coupled pmos pair, at twice its first   | mismatch", section 6). vco bench at every       |
|      |                                              |          | sizes (notes "Ring core layout: symmetric     | corner (project row vco_switch_plate): -0.210,  |
|      |                                              |          | node tracks" and "Output buffer: balanced     | -0.228 and -0.210 V.                            |
|      |                                              |          | buffer on a ring node pair").                 |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

3. Cases from the review of the scaled ring
===========================================

A reading of the design after the scaled ring, its balanced buffers, the flow, the faults and the crossings had landed worked cases by arithmetic and by replaying the band search on the committed temperature tables, and found the cases below in what BELQ reports and what its benches leave out. The table gives each with its fix and the run that covers it.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R20  | The band search replayed on the ff           | high     | The model's ring follows both measured        | Logic bench, 30 drift cases on the wire-loaded  |
|      | temperature table gave bands whose margin at |          | temperature tables point by point: each       | ring tables of commit 558594c: 24 hold lock,    |
|      | the far temperature end is -2.5 to -7.2% for |          | band's vi points and Kv_p/f move from the     | and 6 are listed misses, all searched at -40 C  |
|      | most starts at M = 4 to 8 (ff, M = 7 from    |          | start end's table to the far end's. The logic | (tt M = 8, -2.9%, and ff M = 4 to 8, -0.8 to    |
|      | -40 C locked in band 9 at vi = 1.01 V, whose |          | bench ramps the ring from each end to the     | -4.9% from model/band_search.py --drift). The   |
|      | top at 105 C is 649.5 MHz against 700 MHz),  |          | other and back over 50 us each way at M = 4   | model bench prints bandwidth_drift_n8 and       |
|      | and the logic bench ran only M = 4 and 8 at  |          | to 8, tt, ss and ff. The tracking path that   | bandwidth_drift_n16 at every corner, which no   |
|      | ss and ff with the ring scaled as a whole.   |          | holds lock over the drift is the next step of | row judges yet.                                 |
|      |                                              |          | the plan ("BELQ architecture", section 9.1).  |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R21  | The ss_cold mismatch case of the first ring  | medium   | make crossings also runs the phases bench     | 20-sample phases runs at ss_cold, ff_hot_low,   |
|      | (worst duty 46.04 to 47.29%) was never       |          | over 20 mismatch samples at each crossing,    | ff_rc_high and ss_rc_low: quadrature met at all |
|      | rerun, and the crossings were judged from    |          | and the crossings document takes signoff's    | four (-8.15 to 7.84, -7.09 to 6.29, -6.18 to    |
|      | one run without mismatch while the datasheet |          | verdicts over the samples. The phases bench   | 5.65 and -8.01 to 7.16 ps), duty 50.48 to       |
|      | called them met.                             |          | restarts a false first operating point from   | 51.88% at worst. bandwidth_n16 is missed at     |
|      |                                              |          | power-up and settles for up to three windows  | ff_hot_low (1.575 MHz), a pending row.          |
|      |                                              |          | (note "Phases bench: false first operating    |                                                 |
|      |                                              |          | point and settling at ff_rc_high").           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R22  | Datasheet section 5 gave the flow's slack of | medium   | scripts/datasheet_tables.py writes the        | Unit tests on a cut-down run in                 |
|      | an earlier run than the one it named,        |          | datasheet's and README's tables from a named  | tests/cases/datasheet (known tables, missing or |
|      | ring_core.toml still described eight output  |          | run's values, table and logs (make            | garbled files fail, text outside the markers    |
|      | buffers, and the note on the temperature     |          | datasheet), taking every verdict and worst    | kept byte for byte). The datasheet's tables of  |
|      | drift gave the first ring's figures.         |          | figure from signoff's own outputs.            | the CI run of commit a54bc3d come from the      |
|      |                                              |          | ring_core.toml names the four balanced        | generator.                                      |
|      |                                              |          | buffers; the locked row's text that still     |                                                 |
|      |                                              |          | names eight is a pending row.                 |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

5. Cases from the review of the tracking path
=============================================

A second reviewer read the plan's section on the tracking path and the duty-cycle corrector against the same material and worked its cases by arithmetic (R23 to R27). The table gives each case with the fix that the design takes and the test or run that covers it.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R23  | A tracking DAC filtered over 2 to 5 us turns | high     | A tracking pump (track_pump) steps vt by      | Rows track_pulse_step (0.0129, 0.0121 and       |
|      | a 0.6% step into 68 to 235 ps of phase,      |          | about 0.04 mV a pulse into 20 pF of MIM, from | 0.0135% at tt, ss and ff) and track_phase_hit,  |
|      | because the integral path alone follows a    |          | 40 nA switched for one reference cycle, at    | one isolated pulse in the model with the gains  |
|      | slow frequency disturbance and its natural   |          | most one pulse every 16 cycles. Each pulse    | fitted at the lock points (11.6, 8.5 and 11.5   |
|      | frequency is 0.41 to 0.58 MHz.               |          | moves the ring by at most 0.02%. The plan's   | ps). The model bench prints the burst of 64     |
|      |                                              |          | statement that a burst at the fastest rate    | pulses apart (26.9, 21.6 and 23.6 ps). The loop |
|      |                                              |          | leaves well under a picosecond does not hold: | bench runs four pulses at the end of the        |
|      |                                              |          | the loop's steady error to the frequency ramp | settling run on transistors and on the model    |
|      |                                              |          | of such a burst is the ramp rate over the     | from the same fit (-5.5, -4.2 and -8.0 ps on    |
|      |                                              |          | integral path's natural frequency squared,    | transistors against -6.4, -5.6 and -6.1 ps in   |
|      |                                              |          | 21.6 to 26.9 ps at the built step in the CI   | the model). Figures from the clean-clone CI run |
|      |                                              |          | run of commit d043c2d (note "Tracking path of | of commit d043c2d.                              |
|      |                                              |          | the loop model").                             |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R24  | A span of 10% each way does not cover the    | high     | The ring core's vt device is a nfet_01v8_lvt  | Rows track_span_up and track_span_down on the   |
|      | measured drift: at ff, M = 7 from -40 C the  |          | of 36/0.35 um with about 35 Ohm of            | track bench (up 15.69% at tt, a pending row,    |
|      | window's upper edge needs +13.9% (+14.8%     |          | res_xhigh_po in its source, and carries most  | 18.68% at ss and 16.03% at ff, down 54.35% at   |
|      | with the threshold at its 3-sigma low), and  |          | of the rail at vt = vmid. The window's        | least), window_threshold_low and                |
|      | a single gate-driven device's gain varies by |          | thresholds are referred to vmid by a resistor | window_threshold_high over ten mismatch samples |
|      | about 2 over bands and corners.              |          | string with vmid's own share of the supply    | (-18.3 to 24.2 mV as mean and 3 sigma at        |
|      |                                              |          | (vi_window). A first device, a nfet_01v8 of   | worst), and the logic bench drift cases (all 30 |
|      |                                              |          | 56/0.5 um, met the span with room but put its | hold lock with loss_of_lock low, 7 raise        |
|      |                                              |          | knee at vmid and raised bandwidth_n8 at ss to | track_limit and are listed misses). Figures     |
|      |                                              |          | 2.47 MHz (note "Ring core: tracking input     | from the clean-clone CI run of commit d043c2d.  |
|      |                                              |          | vt").                                         |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R25  | A detector that compares DQS_t's average     | high     | The corrector compares the average of DQS_t   | Not built yet. The duty-cycle corrector is the  |
|      | with DQS_c's cannot see the duty error that  |          | and DQS_c with vdd/2 from a kit divider in    | plan's next step, and it stands in the pending  |
|      | both outputs share (51.4 to 52.1% at ss), so |          | both input orders and trims both halves of    | list under dqs_duty_corrector.                  |
|      | a search on it runs to an end of its range.  |          | the DQS buffer's output stage with one code   |                                                 |
|      |                                              |          | ("BELQ architecture", section 9.2).           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R26  | The bandwidth trimmed at one temperature end | medium   | The model bench trims at each end and judges  | Rows bandwidth_drift_n8 and bandwidth_drift_n16 |
|      | leaves its range at the other, because the   |          | at the other with vi held in the window by    | (3.11 to 3.95 MHz at tt and ss and 1.22 to 1.27 |
|      | ring's gains move with temperature after the |          | the tracking path. On the ring with vt the    | MHz at ff), missed and pending with three       |
|      | code is frozen (ff trimmed cold, 1.55 to     |          | gains move further (Kv_p / f by 1.47 to 1.61  | recorded attempts (note "Tracking path of the   |
|      | 1.57 MHz at 105 C).                          |          | between the ends), because the vt device      | loop model", section 7). Figures from the       |
|      |                                              |          | carries most of the rail. The pumps' bias     | clean-clone CI run of commit d043c2d.           |
|      |                                              |          | following the ring's Kv_p / f meets every     |                                                 |
|      |                                              |          | corner in the model; that bias circuit is not |                                                 |
|      |                                              |          | built.                                        |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R27  | A tracking state reset to mid at a re-entry  | medium   | vt is preset to vmid only while the sequence  | Logic bench relock cases at ff, M = 4 and 8,    |
|      | after a reference loss leaves the kept band  |          | is idle, in bias start-up and in band search  | after a ramp to the far end (M = 4 returns      |
|      | short of its target at the far temperature   |          | (track_preset), and kept at every other re-   | without a new search; M = 8 is a listed miss,   |
|      | end, and a register write that loads a track |          | entry. No register writes vt: TRACK holds the | because an up pulse that starts on the last     |
|      | state moves the ring by 3 to 6% at once.     |          | enable and reads the count and the limit      | reference edge runs until the watchdog ends     |
|      |                                              |          | flag.                                         | it), the TRACK write case, and the tracking     |
|      |                                              |          |                                               | logic's own testbench (bench/tb_belq_track.sv,  |
|      |                                              |          |                                               | 63 checks, preset only in those steps, no write |
|      |                                              |          |                                               | moves the count). Figures from the clean-clone  |
|      |                                              |          |                                               | CI run of commit d043c2d.                       |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

6. Cases found after the review
===============================

The table gives a fault that the review did not find and that a later run showed.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R28  | At -40 C on 1.71 or 1.80 V the bias stays    | high     | The kick pulls vpg to vss.                    | Rows bias_start_current, bias_start_vmid and    |
|      | under 2.2 uA, its kick holding vpg on vng.   |          |                                               | their cold forms.                               |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R29  | ss at -40 C, 1.71 V trims to 2.81 MHz; the   | medium   | Integral pump 1.875 uA, TARGET reset 8.       | Rows bandwidth_n8_cold, bandwidth_n16_cold.     |
|      | model lacked the corner's capacitors.        |          |                                               |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
