==============================
BELQ design review of the plan
==============================

1. Findings
===========

The plan was reviewed by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run). The table below gives each fault that was shown with its failing case, its fix, and the test or run that covers it. A row whose test does not exist yet says so, and its part stands in the pending list (signoff/pending) under the key given.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| R1   | A modulus step on every edge makes the       | high     | Pairs M + x, M - x from a 32-cycle sequence.  | @R1@                                            |
|      | bang-bang sign equal the dither bit, so the  |          | The sign is taken on undisplaced edges and    |                                                 |
|      | window sum has no null and pcode walks to a  |          | correlated with the dither one and three      |                                                 |
|      | rail.                                        |          | edges back, with a 6-bit weight g.            |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R2   | The slowest band reached 406 MHz at ff, and  | high     | Typical span of at most 260 MHz to at least   | @R2@                                            |
|      | the fastest 806 MHz at ss.                   |          | 1.42 GHz, 16 bands about 10% apart.           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R3   | A 6-bit Gray count wrapped at 72 edges a     | high     | 8-bit Gray counter, also used by the lock     | Not built yet (band search, key band_search).   |
|      | window during band search at ff, M = 4.      |          | detector.                                     |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R4   | Mid-code bandwidth of 2.4 to 2.8 MHz, and a  | high     | I_p of 2.2 uA a code, I_i of 5 uA, C_I of     | @R4@                                            |
|      | 4-bit g moved the trim by 0.6 MHz a step.    |          | 8 pF, g of 6 bits.                            |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R5   | A lost reference left lock asserted while vi | high     | Watchdog in the feedback domain clears lock,  | Not built yet (key watchdog).                   |
|      | ran out of range.                            |          | sets loss_of_lock, stops the pumps and        |                                                 |
|      |                                              |          | presets vi.                                   |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R6   | A calibration failing low walked pcode to 0, | high     | Updates only while the dither runs, floor at  | @R6@                                            |
|      | an unstable loop.                            |          | code 6, failure returns pcode to 16.          |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R7   | A MODULUS write during bias start-up started | high     | The bias timer always completes first, and    | Not built yet (keys sequencer, register_port).  |
|      | band search on an unsettled ring.            |          | only an accepted write that changes M         |                                                 |
|      |                                              |          | restarts the sequence.                        |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| R8   | The full transistor loop may not fit the CI  | medium   | Time 0.2 us of the full deck at tt and ss     | @R8@                                            |
|      | budget.                                      |          | first, and take the two-run form where a      |                                                 |
|      |                                              |          | corner projects over 20 minutes.              |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+

2. Cases from the second review
===============================

A second reading of the plan and the specification found the cases below. Each held for the plan as written. The table gives the fix that the design takes and where it stands.

+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
| ID   | Failing case                                 | Severity | Fix                                           | Test or run                                     |
+======+==============================================+==========+===============================================+=================================================+
| S1   | Static phase taken from ten cycles that      | high     | Static phase and lock residual are taken      | @S1@                                            |
|      | start in lock shows only about 15% of an     |          | from the last 16 reference cycles of the      |                                                 |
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
| S5   | The model agreement figure passes with a     | high     | The RMS difference is taken over the first    | @S5@                                            |
|      | loop gain error of 50% or more, because the  |          | ten reference cycles after the step, and a    |                                                 |
|      | RMS of two decaying responses over a long    |          | project goal holds the ratio of the times to  |                                                 |
|      | window is small.                             |          | fall to 37% of the step within 20%.           |                                                 |
+------+----------------------------------------------+----------+-----------------------------------------------+-------------------------------------------------+
