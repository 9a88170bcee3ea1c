# Crossings: output duty at ss_cold under mismatch

## 1. Failing case

At the crossing ss_cold (ss devices, high resistance and capacitance, 1.71 V, -40 C) the phases bench without mismatch met both of its rows, but the duty cycle only just: 47.13% at ck_t against the specification's 47 to 53%, in band 15 at vi = 0.870 V (`make crossing-ss_cold`, commit 19d5107). The ss corner at 105 C gave 48.63 to 49.62% over 20 mismatch samples (note "Output phases: duty cycle on the extracted ring").

The same bench with 20 mismatch samples at ss_cold missed the duty row. The worst output's duty ran from 46.04 to 47.29%, and 16 of the 20 samples fell below 47% (`BELQ_RING_TABLES=build/crossings/tables signoff sim bench/crossings.toml phases --corner ss_cold --samples 20 -j 2`, commit 19d5107, 5.9 CPU minutes). The quadrature row, already open at every corner (design review R19), gave a mean of -2.8 ps and a sigma of 5.1 ps, so mean and 3 sigma spanned -18.1 to 12.5 ps, against -14.7 to 10.4 ps at ss.

## 2. Cause

The low duty comes from the ring node, and the output buffer passes it on. The table gives the duty of ring node p0 at the middle of its swing in the record of each crossing's run without mismatch, read from the bench's own waveform file (record/phases.txt), beside the output buffer's duty from an ideal 50% input. The buffer was simulated alone with the crossing's signoff header, a rail-to-rail trapezoid input with 150 ps edges at 800 MHz and a clkbuf_16 with 200 fF as its load.

| Case | p0 swing (V) | p0 duty at mid-swing (%) | Buffer alone from 50% (%) |
|---|---|---|---|
| ss_cold | 0.218 to 1.734 | 46.1 | 49.9 |
| ss_rc_low | 0.310 to 1.733 | 48.9 | 48.0 (ss) |
| ff_rc_high | 0.349 to 1.905 | 47.6 | 49.5 (ff) |
| ff_hot_low | 0.381 to 1.727 | 49.8 | 48.2 |

The buffer has no resistors or capacitors of the kit, so at ss_rc_low and ff_rc_high it was run with the ss and ff headers, which differ from those crossings only in them. At ss_cold the buffer alone is closer to 50% than at any sign-off corner, while the ring node's own duty is 2.8% below that of ss devices at 105 C on the same supply. The node also swings lowest at ss_cold (vsn at 0.227 V). Which of the ring's edges moves the node's duty was not separated.

## 3. Fix

The output stage's ratio could not absorb it. Over mismatch the worst duty then spanned 48.63 to 51.62% at the sign-off corners, and with 46.04% at ss_cold the spread was 5.6% against the specification's window of 6%, so a shift large enough for ss_cold would have taken ff to within a few tenths of 53%. The balanced buffer of design review R19, which switches at the crossing of p<k> and p<k+4>, takes the single node's duty out of the output and was the planned fix (the duty-cycle corrector of the later version covers DQS). It has landed, and section 4 gives the rerun.

## 4. Rerun with the balanced buffer and the wire-loaded ring

The case was rerun at every crossing with the balanced buffers and the 4 fF wire load on each ring node, on the crossings' own ring tables (`make crossing-ss_cold crossing-ff_hot_low crossing-ff_rc_high crossing-ss_rc_low`, one crossing at a time, at commits b49eaab to 8bc5a43 with other work uncommitted in the tree; the commit of each run is in doc/crossings.rst). Each crossing's mismatch run is `BELQ_RING_TABLES=build/crossings/tables signoff sim bench/crossings.toml phases --corner CROSSING --samples 20 -j 4 --out build/crossings/CROSSING/phases_mismatch`, with signoff's fixed seeds, after the ring table bench has written that folder's table. No run was rerun.

The ring node's own duty is still low at ss_cold: p0 at mid-swing (0.234 to 1.736 V) is 46.09% in the run without mismatch, as on the first ring. The output no longer follows it. Each output's rising edge follows one input's rising edge and its falling edge the other input's, so its duty is the spacing from the rise of p<k> to the rise of p<k+4>, 49.93% of the period at ss_cold, plus the buffer's own share. Without mismatch the four outputs at ss_cold gave 50.69 to 50.83%.

Over the mismatch samples (the worst output of each sample, farthest from 50%):

| Crossing | Samples that ran | Worst-output duty (%) | Quadrature, mean and 3 sigma (ps) | Signoff's verdict |
|---|---|---|---|---|
| ss_cold | 19 of 20 | 50.71 to 51.49 | -0.35 and 7.77: -8.12 to 7.42 | not measured: sample 19 failed |
| ff_hot_low | 20 | 50.51 to 51.03 | -0.40 and 6.69: -7.09 to 6.29 | both rows met |
| ff_rc_high | 5 of 20 | 49.65 to 50.14 | 0.62 and 4.33 (5 samples) | not measured: 15 samples failed |
| ss_rc_low | 20 | 51.20 to 51.88 | -0.42 and 7.59: -8.01 to 7.16 | both rows met |

The duty at ss_cold, 46.04 to 47.29% on the first ring, is now 50.71 to 51.49% over the 19 samples that ran, 1.5% inside the window at its worst (sample 2, dqs_t). Split as above, from each sample's record (record/phases.txt, edges at vdd/2), the ring's rise-to-rise spacing gives 49.61 to 50.39% over every output and sample at ss_cold, and the buffers add 0.31 to 1.45%: the buffers' share, whose sample-to-sample sigma (0.18 to 0.32% by output) is also larger than the ring's (0.14 to 0.18%), now sets the duty. The same holds at ss_rc_low (ring 49.76 to 50.24%, buffers 0.77 to 1.76%), the highest duty of the crossings. The quadrature's sigma at ss_cold, 2.59 ps, is 1.98 ps from the ring nodes (ring_quad_error_ps) and 1.70 ps from the buffers, which are uncorrelated (r = -0.01); mean less 3 sigma lies 0.12 ps beyond the plan's 8 ps at ss_cold and 0.01 ps beyond it at ss_rc_low, while the specification's 10 ps holds.

Neither row has signoff's verdict at ss_cold, because signoff judges none of a row's samples when one fails. Sample 19 failed in its first settling run: ngspice's operating point with the start condition held came out false (xring.vsn at -3.24 V, the internal nodes of the ring's xhigh_po resistor at 22.2 and -25.7 V, ring nodes near -1.3 V), the state held through the settling window (vsn still at -3.26 V at 7 ns, CK_t flat at 0 V), and the bench reported "signal never crosses 0.855 V rising". The bench holds a carried state to within 1 V of the supply, but not the first operating point. The seeds are fixed, so a rerun would give the same, and none was made. At ff_rc_high the run without mismatch and 15 of the 20 samples failed the bench's settling test (the ring drifts 227 to 273 ppm over the record, against 200 ppm); the 5 samples that ran had their vi trimmed and so settled for 8 ns more (drift 34 to 37 ppm), so 7 ns of settling is too short at that crossing. Both failures were the bench's, and section 5 gives the rerun once the bench checked its first operating point and settled longer.

## 5. Rerun with the bench's start check and settling windows

The phases bench now checks the operating point of each run, restarts a false first one from the power-up start condition, and gives a drifting record up to two more settling windows (note "Phases bench: false first operating point and settling at ff_rc_high"). The runs without mismatch and the mismatch runs at ss_cold and ff_rc_high were made again with the commands of section 4, at commit fbdb1ac, after which the crossings document ("BELQ at the crossings of the ranges") was written with `make crossings -o crossing-ss_cold -o crossing-ff_hot_low -o crossing-ff_rc_high -o crossing-ss_rc_low`. The other benches and the two other crossings were not rerun, so their figures stand as in section 4.

The table gives the two crossings over all 20 samples.

| Crossing | Samples that ran | Worst-output duty (%) | Quadrature, mean and 3 sigma (ps) | Signoff's verdict |
|---|---|---|---|---|
| ss_cold | 20 | 50.71 to 51.49 | -0.16 and 7.99: -8.15 to 7.84 | both rows met |
| ff_rc_high | 20 | 49.56 to 50.48 | -0.27 and 5.92: -6.18 to 5.65 | both rows met |

At ss_cold, sample 19 started from power-up and recorded 51.29% (dqs_c) and 3.50 ps, and the other 19 samples gave the same figures as before. The worst duty is still sample 2 at dqs_t, 1.5% inside the window. At ff_rc_high, the run without mismatch and the 15 samples that had failed took a second window and then drifted -13.4 to 2.5 ppm, while the 5 trimmed samples ran as before. The run without mismatch gave 49.95% and -0.036 ps there. The duty cycle and quadrature rows are therefore met over mismatch at all four crossings, and neither stays in signoff/pending.
