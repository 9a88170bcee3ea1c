==================================
BELQ loop model and bandwidth trim
==================================

1. Model
========

The loop model places one real-number SystemVerilog module for each analog block around the synthesised ``belq_logic``, wired as in the chip, and runs under Verilator with event times at 1 fs. Between events the pumps hold closed-form trajectories and the ring integrates its phase exactly on them, so the model has no time step. Both ring gains scale with the band's frequency, which makes the loop at N = 8 the same as at N = 16 in units of time. The build, the parameters and the cycle record are given in "BELQ loop model", sections 2 and 3.

Every figure in this document comes from the model with the nominal parameters of the frequency plan (Kv_i 300 MHz/V and Kv_p 200 MHz/V at 800 MHz, I_i 5 uA, C_I 8 pF, I_p 2.2 uA a code, R_p 20 kOhm, C_p 1 pF, reset pulse 120 ps), unless a gain is said to be scaled. These are the plan's nominal gains and currents, not a fit to any corner of the design as built, so no row here is a corner result. The integral pump as built sources and sinks 4.375 uA (seven units of 0.625 uA in its netlist) instead of the plan's 5 uA, and only the spread study of section 9 runs at that current. The fits at each corner, with the pump currents, ring gains and reset pulse measured on the transistor benches, are made by the model bench (scripts/model_bench.py, ``make model-bench CORNER=tt``), and the rows that it judges stand in the "BELQ quadrature clock PLL datasheet", section 5, with their runs.

The studies were run once each with the arguments of ``make model-studies PLOTS=doc`` (``build/bin/python3 model/run_model.py STUDY --build build/model --out build/model_runs`` and the study's own options, given with each plot and table), at commit a4b360f and uncommitted changes by other work in the tree. The uncommitted changes were to model/ files only, none to rtl/.

2. Calibration as built
=======================

The dither sets the modulus in pairs, M + x[j] on one falling reference edge and M - x[j] on the next, from 16 values that repeat every 32 reference cycles. The counter loads the modulus at its terminal count, so a value set in cycle c shapes the feedback period that ends at the edge sampled in cycle c + 2. The sign sampled in an odd window cycle c therefore belongs to the undisplaced edge that closes pair (c - 3) / 2.

The correlator sums s (x[j-3] - g x[j]) over the 16 undisplaced edges of a window, with s = +1 for an early edge (bb = 1) and g = TARGET / 32. A positive sum is a slow loop and raises pcode by one code. The sequence is, from j = 0, x = -1 -1 +1 +1 -1 -1 +1 -1 -1 -1 -1 +1 +1 +1 +1 +1. The floor at code 6, the top at 31 and the failure after four updates at a rail are as specified.

This correlator differs from the plan, which correlates with the dither one and three edges back, s (x[j] + g x[j-1]). Section 4 shows that the planned form has no null. A late displaced edge pulls the next and the third undisplaced edges early at every code, so both planned terms correlate positively and no positive weight balances them. What changes sign with the bandwidth is the correlation with the dither seven edges back, x[j-3]: a wide loop has already pulled the phase back by then and a narrow one has not.

3. Lock
=======

Both moduli lock from a ring 3% slow at the preset vi and a feedback edge 1 ns late, at pcode 16 with the dither off. The third case runs the calibration sequence at M = 8: 150 cycles of settling, dither and LMS for 26 windows (24 updates), then the code frozen. The table gives the offset over the last 16 cycles and the time from which every offset stays within 10 ps of it.

+---------------------+------------------+----------------+-------------+----------+--------------------+
| Case                | Offset           | Peak-to-peak   | Settled     | vi       | pcode              |
+=====================+==================+================+=============+==========+====================+
| M = 4               | 0.00 ps          | 0.00 ps        | 3.94 us     | 0.932 V  | 16                 |
+---------------------+------------------+----------------+-------------+----------+--------------------+
| M = 8               | 0.00 ps          | 0.00 ps        | 3.94 us     | 0.932 V  | 16                 |
+---------------------+------------------+----------------+-------------+----------+--------------------+
| M = 8, calibrated   | 0.02 ps          | 0.01 ps        | 1.08 us     | 0.932 V  | 17 (cycled 16, 17) |
|                     |                  |                | after freeze|          |                    |
+---------------------+------------------+----------------+-------------+----------+--------------------+

The calibrated case ends one code above the nominal null because the ring runs 3% below its nominal frequency, which lowers both gains by 3%. The pump currents are matched in these runs, so the offsets carry no static error.

.. figure:: model_lock.png

   Offset and code. Model, nominal parameters: ``build/bin/python3 model/run_model.py lock --build build/model --out build/model_runs --plot doc``, at commit a4b360f and uncommitted changes by other work in the tree.

4. Calibration null (design review R1)
======================================

With the LMS open and the dither on, the window sum was recorded at every fixed pcode from 4 to 31, at N = 8 and 16, with Kv_p scaled by 0.6, 1 and 1.6 and with Kv_i scaled by 0.62 and 1.4. The loop starts in lock, the first three windows are discarded and the next seven are averaged. A quiet loop gives the same sum in every window. In every run the sums that the driver derives from the recorded sign and moduli equal the LMS's own sums, which checks the edge alignment of section 2.

The adopted correlator crosses zero exactly once in every case, and the null code follows Kv_p as a constant bandwidth requires (16 x 1 = 26.7 x 0.6 = 10 x 1.6). The table gives the null, the first code whose mean sum is at or below zero.

+-------------------+------------+-------------+-----------+
| Gains             | N = 8      | N = 16      | Crossings |
+===================+============+=============+===========+
| nominal           | 16         | 16          | 1, 1      |
+-------------------+------------+-------------+-----------+
| Kv_p x 0.6        | 26         | 27          | 1, 1      |
+-------------------+------------+-------------+-----------+
| Kv_p x 1.6        | 10         | 10          | 1, 1      |
+-------------------+------------+-------------+-----------+
| Kv_i x 0.62       | 15         | 16          | 1, 1      |
+-------------------+------------+-------------+-----------+
| Kv_i x 1.4        | 16         | 17          | 1, 1      |
+-------------------+------------+-------------+-----------+

The same records were correlated in the planned form, s (x[j] + g x[j-1]), with g = 0, 0.5, 1 and 63/32, and the frequency-dither candidate was run with the modulus M + x[k] from a balanced 32-cycle sequence whose running sum stays within two steps, correlated with the step of the feedback period that ends at the sampled edge. The table gives what each did.

+----------------------------+------------------------------------------------------------------------+
| Scheme                     | Result                                                                 |
+============================+========================================================================+
| pairs, s (x[j] + g x[j-1]) | No crossing at nominal gains, at Kv_p x 1.6 and at Kv_i x 0.62 for any |
|                            | g. At nominal gains the sum is 0 to +8 at codes 4 to 8 and +4 to +34   |
|                            | above, and at Kv_p x 1.6 it is 0 to +34 over every code. At Kv_p x 0.6 |
|                            | one crossing, the sum turning positive at codes 5 to 12, and at Kv_i   |
|                            | x 1.4 with g of 0.5 or less one crossing, the sum negative only at     |
|                            | code 4, both far below the 2 MHz point.                                |
+----------------------------+------------------------------------------------------------------------+
| frequency dither, s x      | No crossing anywhere: the sum stays at -20 to -30 of 32, because the   |
|                            | sign follows the dither's own running sum, not the loop.               |
+----------------------------+------------------------------------------------------------------------+
| pairs, s (x[j-3] - g x[j]) | Exactly one crossing in all ten cases (table above).                   |
+----------------------------+------------------------------------------------------------------------+

The closed LMS was started four codes above and four below the nominal null and ran 24 updates. In all four runs it reached the null at the fourth update and then cycled between codes 15 and 16. With Kv_p scaled by 0.25 the code climbed to 31, sat there for four updates, set cal_failed and returned to 16.

+------------+-------+-------+------------+------------+
| Run        | Start | Final | Cycle      | cal_failed |
+============+=======+=======+============+============+
| N = 8      | 20    | 16    | 15, 16     | 0          |
+------------+-------+-------+------------+------------+
| N = 8      | 12    | 16    | 15, 16     | 0          |
+------------+-------+-------+------------+------------+
| N = 16     | 20    | 16    | 15, 16     | 0          |
+------------+-------+-------+------------+------------+
| N = 16     | 12    | 16    | 15, 16     | 0          |
+------------+-------+-------+------------+------------+
| N = 16,    | 16    | 16    | none       | 1          |
| Kv_p x0.25 |       |       |            |            |
+------------+-------+-------+------------+------------+

.. figure:: model_null.png

   Mean window sum against pcode for the adopted, the planned and the frequency-dither correlator, and the nominal null against g. Model, nominal and scaled gains: ``build/bin/python3 model/run_model.py null --build build/model --out build/model_runs --plot doc --jobs 2``, at commit a4b360f and uncommitted changes by other work in the tree.

5. Weight default
=================

Because the window sums are sums of signs, the null moves with g in steps, not smoothly. From the nominal records, g codes 0 to 10 put the null at 18 (N = 8) and 17 (N = 16), codes 11 to 31 put it at 16 at both moduli, and codes 32 to 63 put it at 9. Code 16 gives 1.99 MHz (section 6), and 21 (g = 0.66), the middle of the range that trims to code 16, was the TARGET reset value of these studies; the product resets TARGET to 8, chosen on the model fitted at the corners and crossings (note "Loop: trimmed bandwidth above 2.4 MHz at ss and -40 C"). Values below 11 trim one or two codes higher (2.11 MHz at code 17) and values of 32 and above put the null at code 9. g is therefore a coarse selector of the target, not a fine trim.

6. Bandwidth (design review R4)
===============================

The bandwidth is the -3 dB point of the phase transfer from reference to feedback, measured on the model: the loop closes with feedback 1 ns late, the offsets of 1024 cycles give the step response, and the transfer is the transform of its differences. One run at each trimmed code modulates the reference phase by 50 ps at the measured -3 dB frequency, and the feedback followed with a gain of 0.712 at both moduli, against 0.707 expected.

Trimmed codes come from a closed LMS started at 16 and run for 24 updates. The table gives the bandwidth at fixed codes and after trim.

+-------------------------+------------+------------+-------------+------------+
| Case                    | pcode      | N = 8      | N = 16      | Peaking    |
+=========================+============+============+=============+============+
| fixed                   | 15         | 1.88 MHz   | 1.88 MHz    | 1.0 dB     |
+-------------------------+------------+------------+-------------+------------+
| fixed                   | 16         | 1.99 MHz   | 1.99 MHz    | 0.9 dB     |
+-------------------------+------------+------------+-------------+------------+
| fixed                   | 17         | 2.11 MHz   | 2.11 MHz    | 0.8 dB     |
+-------------------------+------------+------------+-------------+------------+
| trimmed, nominal        | 16         | 1.99 MHz   | 1.99 MHz    | 0.9 dB     |
+-------------------------+------------+------------+-------------+------------+
| trimmed, Kv_i x 0.62    | 16         | 1.89 MHz   | 1.89 MHz    | 0.6 dB     |
+-------------------------+------------+------------+-------------+------------+
| trimmed, Kv_i x 1.4     | 16         | 2.10 MHz   | 2.10 MHz    | 1.2 dB     |
+-------------------------+------------+------------+-------------+------------+
| trimmed, Kv_p x 0.6     | 26         | 1.95 MHz   | 1.95 MHz    | 0.9 dB     |
+-------------------------+------------+------------+-------------+------------+
| trimmed, Kv_p x 1.6     | 10         | 1.99 MHz   | 1.99 MHz    | 0.9 dB     |
+-------------------------+------------+------------+-------------+------------+

The trimmed code is the one held after the 24th update. The LMS cycles between two adjacent codes, so the frozen code can also be the other code of its cycle. The next table gives the bandwidth at both codes of the final cycle, the same at N = 8 and N = 16.

+-------------------------+------------+----------------------+
| Case                    | Cycle      | Bandwidth            |
+=========================+============+======================+
| trimmed, nominal        | 15, 16     | 1.88 to 1.99 MHz     |
+-------------------------+------------+----------------------+
| trimmed, Kv_i x 0.62    | 15, 16     | 1.77 to 1.89 MHz     |
+-------------------------+------------+----------------------+
| trimmed, Kv_i x 1.4     | 16, 17     | 2.10 to 2.21 MHz     |
+-------------------------+------------+----------------------+
| trimmed, Kv_p x 0.6     | 25, 26     | 1.88 to 1.95 MHz     |
+-------------------------+------------+----------------------+
| trimmed, Kv_p x 1.6     | 9, 10      | 1.81 to 1.99 MHz     |
+-------------------------+------------+----------------------+

Every code of every cycle lies within the specification's 1.6 to 2.4 MHz. The frozen codes also lie within 10% of 2 MHz, but the other code of the cycle does not in two cases: 1.77 MHz at code 15 with Kv_i x 0.62 and 2.21 MHz at code 17 with Kv_i x 1.4.

.. figure:: model_bandwidth.png

   Phase transfer at pcode 15, 16, 17 and after trim. Model, nominal parameters: ``build/bin/python3 model/run_model.py bandwidth --build build/model --out build/model_runs --plot doc --jobs 2``, at commit a4b360f and uncommitted changes by other work in the tree.

7. Start condition of the loop deck
===================================

The ``step`` run reproduces the transistor loop's start: N = 16, band 8, pcode 16, vi at 0.85 V with the ring at 800 MHz there, the loop closed on a reference edge with feedback due 1 ns late, dither off. The first recorded offset is 995.6 ps, because the proportional pump speeds the ring for the nanosecond before fb arrives. The offset undershoots to -103 ps at 0.44 us and stays within 10 ps of zero from 2.06 us. The cycle record is ``step.csv`` in the run's output folder.

.. figure:: model_step.png

   Offset, vi and vp after the loop closes. Model, nominal parameters: ``build/bin/python3 model/run_model.py step --build build/model --out build/model_runs --plot doc``, at commit 0657bfc, redrawn with room for the caption below the axis label.

8. CPU time
===========

The plan gives the model bench 7 CPU minutes a corner. The table gives the CPU time of each subcommand in the runs of section 1, runs and measurements with the build excluded, as each study prints it (``cpu_s``). The build ran once, ahead of the lock study. The bandwidth study runs both codes of each final cycle as well as the frozen one, so it has 48 runs.

+-------------+-------+-----------+
| Subcommand  | Runs  | CPU time  |
+=============+=======+===========+
| build       |       | 13.7 s    |
+-------------+-------+-----------+
| lock        | 3     | 1.0 s     |
+-------------+-------+-----------+
| null        | 453   | 24.1 s    |
+-------------+-------+-----------+
| bandwidth   | 48    | 7.7 s     |
+-------------+-------+-----------+
| step        | 1     | 0.7 s     |
+-------------+-------+-----------+
| spread      | 90    | 12.3 s    |
+-------------+-------+-----------+

9. Bandwidth over the gain spread (design review R9)
====================================================

The LMS null holds a shape of the loop's response, so the trimmed bandwidth follows the integral path's share of the loop. The table gives the -3 dB bandwidth at both codes of the final one-code cycle, with the integral pump at 4.375 uA, as built before design review R29 took it to 1.875 uA, and the ring gains scaled from the plan's (Kv_i 300 MHz/V and Kv_p 200 MHz/V at 800 MHz). Model: ``build/bin/python3 model/run_model.py spread --build build/model --out build/model_runs --jobs 2 --param ii=4.375e-6``, at commit a4b360f and uncommitted changes by other work in the tree, 24 updates from code 16.

+-----+-------+--------------+--------------+--------------+--------------+--------------+
| N   | Kv_p  | Kv_i x 0.6   | Kv_i x 1     | Kv_i x 1.4   | Kv_i x 2     | Kv_i x 2.3   |
+=====+=======+==============+==============+==============+==============+==============+
| 8   | x 0.6 | 1.60 to 1.67 | 1.78 to 1.84 | 1.94 to 2.01 | 2.21 to 2.27 | 2.27 to 2.34 |
+-----+-------+--------------+--------------+--------------+--------------+--------------+
| 8   | x 1   | 1.74 to 1.86 | 1.84 to 1.96 | 2.05 to 2.17 | 2.18 to 2.30 | 2.25 to 2.36 |
+-----+-------+--------------+--------------+--------------+--------------+--------------+
| 8   | x 1.6 | 1.67 to 1.86 | 1.78 to 1.96 | 1.87 to 2.05 | 2.18 to 2.37 | 2.25 to 2.43 |
+-----+-------+--------------+--------------+--------------+--------------+--------------+
| 16  | x 0.6 | 1.67 to 1.74 | 1.84 to 1.91 | 2.01 to 2.08 | 2.21 to 2.27 | 2.34 to 2.40 |
+-----+-------+--------------+--------------+--------------+--------------+--------------+
| 16  | x 1   | 1.74 to 1.86 | 1.84 to 1.96 | 2.05 to 2.17 | 2.18 to 2.30 | 2.36 to 2.47 |
+-----+-------+--------------+--------------+--------------+--------------+--------------+
| 16  | x 1.6 | 1.67 to 1.86 | 1.78 to 1.96 | 2.05 to 2.24 | 2.18 to 2.37 | 2.25 to 2.43 |
+-----+-------+--------------+--------------+--------------+--------------+--------------+

The ring's linearised vi device held Kv_i/f at the operating points within 0.42 to 0.51 per volt at every corner on the vco bench with the schematic ring of design review R9, which is 1.1 to 1.35 times the plan. That range was not measured again for this document. The columns at x 1 and x 1.4, which bracket it, trim within 1.78 to 2.24 MHz at both codes. A Kv_i of twice the plan or more, which the first ring reached at the slow corner, takes the upper code to 2.27 to 2.47 MHz, and at x 2.3 the upper code lies above the specification's 2.4 MHz in four of the six cases. The lowest figure, 1.60 MHz at the lower code with Kv_i and Kv_p both x 0.6 at N = 8, sits just above the lower limit. The choice of the pump current against the bandwidth fitted at each corner is recorded in the note on the integral pump current.

10. Not run
===========

The rows of this document are at the nominal parameters with scaled gains standing in for the corners. The corner fits, the lock time from reset and the jitter estimate come from the model bench (scripts/model_bench.py) and are given in the "BELQ quadrature clock PLL datasheet", section 5, with their runs. Noise is not modelled in these studies. Static offsets with mismatched pumps and the sampler's own offset have not been studied against the null.
