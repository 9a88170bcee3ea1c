# Phases bench: false first operating point and settling at ff_rc_high

## 1. Symptom

Two crossings of the specification's ranges gave no verdict on the quadrature and duty cycle rows, and in both cases the bench failed, not the circuit (note "Crossings: output duty at ss_cold under mismatch", section 4).

At ss_cold, mismatch sample 19 failed in its first settling run (mismatch run of `make crossing-ss_cold` at commit 9ff15a5). The operating point that ngspice found with the start condition held came out false. It put xring.vsn at -3.24 V, the internal nodes of the ring's xhigh_po resistor (xring.x4.t1 and xring.x4.t2) at 22.2 and -25.7 V and the ring nodes p4 to p7 at -1.16 to -1.35 V. CK_t stayed at 0 V through the settling window, and the bench reported "signal never crosses 0.855 V rising".

At ff_rc_high the run without mismatch and 15 of the 20 mismatch samples failed the settling test (`make crossing-ff_rc_high`, runs at commits a32b31a and 0545e2e). The ring drifted 227 to 273 ppm over the record against the 200 ppm allowed after 7 ns of settling. The 5 samples whose vi was trimmed, and which therefore settled 8 ns longer, drifted 34 to 37 ppm.

## 2. Cause

The bench held a carried state to within 1 V of the supply, but it never looked at the operating point of its first run. It also measured the settled frequency before it checked the run's last state, so the false start surfaced as a missing edge. Why ngspice converged to that solution in sample 19 alone was not traced. The seeds are fixed, so the bench as it was failed that sample on every run.

At ff_rc_high, 7 ns from the operating point is too short for the ring to reach its final frequency. After the failed record the ring had run for 20 ns, and one more window of 7 ns took every sample to within 14 ppm. Which node settles slowly at that crossing was not traced.

## 3. Fix

The changes are in the bench's own code (commit fbdb1ac). The circuit, the decks in bench/ and the limits are unchanged. The restart runs a copy of the phases deck that the bench writes with uic added to its transient line.

Every run that starts from an operating point has the initial transient solution in its ngspice log read back. A node more than 1 V outside 0 V to vdd, the margin of the carried-state check, marks the operating point false. Branch currents and the models' internal nodes are left out. A log without that table, or with a line that cannot be read, fails the run.

A false first operating point is followed by one restart with uic from the power-up start condition of tb_vco.spice, with every node discharged, p0 at vdd and vi and vp at their sources. The restart needs no operating point and settles for 14 ns at 50 steps a cycle. At ss_cold, sample 19 started this way still ran 0.11% fast after 7 ns and 0.014% after 14 ns, in a 30 ns run of the power-up deck outside signoff that is not kept. A restart that ends outside the supply or gives no edges fails the run, and the message names the false operating point and the restart's error. The bench prints power_up_start (1 after a restart).

A record that drifts beyond 200 ppm carries on from its last state through another settling window of 7 ns at 50 steps a cycle, and the record is taken again. The count of windows is fixed at three (SETTLE_WINDOWS). A record that still drifts after the third fails with "not settled after 3 settling windows". The bench prints settle_windows. A sample whose first record holds still runs exactly the decks it ran before.

## 4. Runs

At ss, `signoff sim signoff/belq.toml phases --corner ss --samples 20 -j 4 --out build/phases_fix/ss` at commit fbdb1ac gave every figure of every sample as an earlier run of the same command, made after commit 127b88f, whose commit was not recorded. Quadrature ran from -8.007 to 7.167 ps (mean and 3 sigma), and the worst-output duty from 51.181 to 51.865%. Every sample took one window and no restart, in 0.123 to 0.162 CPU minutes (2.69 in all, against 0.125 to 0.176 and 2.82 in the earlier run).

The phases runs at ss_cold and ff_rc_high were then made again at commit fbdb1ac with the commands of the Makefile's crossing recipe, `BELQ_RING_TABLES=build/crossings/tables signoff sim bench/crossings.toml phases --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/phases` and the same with `--samples 20 -j 4 --out build/crossings/CROSSING/phases_mismatch`. The other benches and crossings were not rerun. The crossings document ("BELQ at the crossings of the ranges") was written by `make crossings -o crossing-ss_cold -o crossing-ff_hot_low -o crossing-ff_rc_high -o crossing-ss_rc_low`. The table gives the two crossings.

| Crossing | Run | Restarts | Settling windows | Quadrature (ps) | Worst-output duty (%) | CPU minutes |
|---|---|---|---|---|---|---|
| ss_cold | one run, no mismatch | 0 | 1 | -0.137 | 50.83 | 0.13 |
| ss_cold | 20 samples | 1 (sample 19) | 1 in every sample | mean -0.16, 3 sigma 7.99 (-8.15 to 7.84) | 50.71 to 51.49 | 2.89 |
| ff_rc_high | one run, no mismatch | 0 | 2 | -0.036 | 49.95 | 0.30 |
| ff_rc_high | 20 samples | 0 | 2 in 15 samples, 1 in 5 | mean -0.27, 3 sigma 5.92 (-6.18 to 5.65) | 49.56 to 50.48 | 5.81 |

Signoff judged both rows met at both crossings. The 19 samples at ss_cold that ran before and the 5 trimmed samples at ff_rc_high gave the same figures as in the earlier runs. Sample 19 at ss_cold recorded 3.50 ps and 51.29% after its restart. The 15 samples at ff_rc_high that took a second window drifted -13.4 to 2.5 ppm over the second record and took 0.29 to 0.37 CPU minutes each, against 0.20 to 0.23 for the trimmed samples with one window.
