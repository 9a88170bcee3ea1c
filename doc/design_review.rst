==============================
BELQ design review of the plan
==============================

1. Findings
===========

The plan was reviewed by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run). The table below gives each fault that was shown with its failing case, its fix, and the test or run that covers it. A row whose test does not exist yet says so, and its part stands in the pending list (signoff/pending) under the key given.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R1   | A modulus step on every edge makes the       | high     | Pairs M + x, M - x from a 32-cycle sequence.  | Model, nominal and scaled gains                 |
|      | bang-bang sign equal the dither bit, so the  |          | The sign is taken on undisplaced edges, with  | (run_model.py null): one crossing in all ten    |
|      | window sum has no null and pcode walks to a  |          | a 6-bit weight g. The correlation as planned  | cases, LMS converges from 4 codes either side.  |
|      | rail.                                        |          | had no null on the model, so the logic        | Per-corner fit and transistor sign check are    |
|      |                                              |          | correlates s (x[j-3] - g x[j]) (row C1).      | not built yet (key lms_sign_transistor).        |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R2   | The slowest band reached 406 MHz at ff, and  | high     | Typical span of at most 260 MHz to at least   | vco bench at tt, ss and ff on the schematic     |
|      | the fastest 806 MHz at ss.                   |          | 1.42 GHz, 16 bands about 10% apart.           | (rows range_low, range_high). The extracted     |
|      |                                              |          |                                               | ring and the model lock at M = 4 at ff and      |
|      |                                              |          |                                               | M = 8 at ss are not built yet (keys ring_layout,|
|      |                                              |          |                                               | model_corner_lock).                             |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R3   | A 6-bit Gray count wrapped at 72 edges a     | high     | 8-bit Gray counter, also used by the lock     | Not built yet (band search, key band_search).   |
|      | window during band search at ff, M = 4.      |          | detector.                                     |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R4   | Mid-code bandwidth of 2.4 to 2.8 MHz, and a  | high     | I_p of 2.2 uA a code, I_i of 5 uA, C_I of     | Model (run_model.py bandwidth) at pcode 15, 16, |
|      | 4-bit g moved the trim by 0.6 MHz a step.    |          | 8 pF, g of 6 bits.                            | 17 and after trim, N = 8 and 16, and the model  |
|      |                                              |          |                                               | bench fitted at each corner (rows bandwidth).   |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R5   | A lost reference left lock asserted while vi | high     | Watchdog in the feedback domain clears lock,  | Not built yet (key watchdog).                   |
|      | ran out of range.                            |          | sets loss_of_lock, stops the pumps and        |                                                 |
|      |                                              |          | presets vi.                                   |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R6   | A calibration failing low walked pcode to 0, | high     | Updates only while the dither runs, floor at  | Model run with Kv_p x 0.25 ends with            |
|      | an unstable loop.                            |          | code 6, failure returns pcode to 16.          | cal_failed and pcode 16. The logic bench cases  |
|      |                                              |          |                                               | (inverted sampler, LMS without dither) are not  |
|      |                                              |          |                                               | built yet (row logic_bench).                    |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R7   | A MODULUS write during bias start-up started | high     | The bias timer always completes first, and    | Not built yet (keys sequencer, register_port).  |
|      | band search on an unsettled ring.            |          | only an accepted write that changes M         |                                                 |
|      |                                              |          | restarts the sequence.                        |                                                 |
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
| S1   | Static phase taken from ten cycles that      | high     | Static phase and lock residual are taken      | Loop bench, settling run of 4 us (rows          |
|      | start in lock shows only about 15% of an     |          | from the last 16 reference cycles of the      | static_phase, lock_typical, lock_corners).      |
|      | integral-path offset, so a 200 ps error      |          | settling run, with PFD, pumps, bias and       |                                                 |
|      | reads as about 30 ps.                        |          | reference buffer as transistors.              |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S2   | A reference that starts late or pauses       | high     | Re-enter at loop settling only when band      | Not built yet (keys sequencer, watchdog).       |
|      | during band search makes the watchdog        |          | search has completed for the current M, and   |                                                 |
|      | re-enter at loop settling with a band that   |          | otherwise restart from bias start-up or band  |                                                 |
|      | was never searched.                          |          | search, whatever the relock bit says.         |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S3   | Binary search keeps a band that cannot       | medium   | Store the count error of every band tried     | Not built yet (key band_search); the model case |
|      | reach the target on a chip between the       |          | and finish on the band with the smallest      | that sweeps ring speed between the corners is   |
|      | tested corners (0.67 of typical speed,       |          | absolute error.                               | listed with it.                                 |
|      | 800 MHz).                                    |          |                                               |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S4   | Lock judged by cycle count alone stays high  | high     | A phase-window detector compares ref and fb   | Not built yet (key lock_detection).             |
|      | with a steady 3.4 ns phase error when vi     |          | with copies delayed by about 1 ns. It must    |                                                 |
|      | sits at the end of its range.                |          | hold throughout the lock check, and           |                                                 |
|      |                                              |          | loss_of_lock is set when it fails for         |                                                 |
|      |                                              |          | several cycles.                               |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| S5   | The model agreement figure passes with a     | high     | The RMS difference is taken over the first    | Loop bench figures step_error_pct and           |
|      | loop gain error of 50% or more, because the  |          | ten reference cycles after the step, and a    | step_tau_ratio, the goal in signoff/belq.toml,  |
|      |                                              |          |                                               | and the tests of scripts/measure.py.            |
|      | RMS of two decaying responses over a long    |          | project goal holds the ratio of the times to  |                                                 |
|      | window is small.                             |          | fall to 37% of the step within 20%.           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

3. Changes to the plan
======================

One change to the architecture was made after the review, because the model showed that the plan's correlator cannot work. It was checked in the same way, by working the failing case through the model. The table gives it.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| C1   | With the planned correlation s (x[j] + g     | high     | The LMS correlates s (x[j-3] - g x[j]): the   | Model, nominal and scaled gains                 |
|      | x[j-1]) the window sum stayed at or above    |          | dither seven edges back changes sign with     | (run_model.py null and bandwidth). TARGET reset |
|      | zero from pcode 4 to 31 at nominal Kv_p for  |          | the bandwidth. g acts as a coarse target      | value 21. Recorded in the model studies,        |
|      | every g, so the LMS walks to code 31. The    |          | selector: codes 11 to 31 trim to the 2 MHz    | sections 2, 4 and 5.                            |
|      | frequency-dither candidate had no null       |          | point at nominal gains.                       |                                                 |
|      | either.                                      |          |                                               |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
