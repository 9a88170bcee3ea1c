# CPU time of the model and vco benches

The plan gives the vco bench 3 CPU minutes a corner and the model bench 7 (design review R17). In the CI run of commit 933c686 on the extracted ring they took 6.4 to 7.2 and 13.5 to 14.0. Both ran the same 48 ring points (16 bands at vi = 0.5, 0.85 and 1.2 V), and each ran more besides.

## 1. What each bench runs

The vco bench runs what its rows judge. range_low, range_high and band_overlap need both ends of vi in every band, 32 points. At ss and ff, the corners of the row vco_start_state, it adds the two 100 ns start-state runs of bands 15 and 5, whose step and window come from an estimate of the preset frequency taken from the band's two ends. It is their geometric mean in band 5 and weights the high end 0.58 in band 15, which switches in the second vi device, and it comes within 1.2% of the measured preset on the corner tables of the extracted ring of layout commit 0eaa6ae. The bench reads those corners from the row in signoff/belq.toml. The operating points at 400 and 800 MHz and the 0.85 V points are run only by `make vco`, which draws the tuning curves.

The model bench still measures the whole 48-point grid, because the cold starts read every band at all three vi from the corner's band table. At each band that `judged_bands` returns for N = 8 and 16 it runs the gain steps on the target's side of the preset, the four points around the lock vi and the pumps at that vi. The first band of each list carries the null, the cold starts' pump fits and the jitter estimate. The detector fit is the PFD's reset pulse alone, because the model takes nothing else from the detector benches.

## 2. Changes and what they saved

The table gives each change with the CPU time it saved at tt, read from the log times of the runs in `signoff sim signoff/belq.toml BENCH --corner tt` before (commit dd65ae6) and after (commit 07a0166 for the model bench, 62afe6c and a197f3c for the vco bench). Every run shared the machine with other benches.

| Change | Saved at tt (CPU minutes) |
|---|---|
| vco bench: 32 points instead of 48 and 6, no start-state runs at tt | 2.1 to 2.3 |
| Reference buffer run dropped (the model does not use its delay) | 0.50 |
| PFD bench circuit run to the end of its aligned cycle (25 ns against 48 ns) | 0.42 |
| Fit points sized from the band table instead of a wide first window | 0.73 |
| One vmid run for both N instead of one each | 0.02 |
| KLU instead of Sparse 1.3 in the sweep decks (48-point grid 170 s to 160 s) | 0.17 |
| KLU in the ISF deck (40 s against 48 s a run, two runs) | 0.27 |

Three smaller changes followed (commits 6b3bc2d, ec666a1 and bfaa62c). The sweep's fallback step now follows the points already measured, where it had started from the first guess of 2500 MHz and run the second band's top point at 7.6 ps steps (2530 time points against about 540 for the others). The model's bandwidth study runs at the judged modulus alone. The gain step on the far side of the target is no longer run, because the lock voltage's interpolation never uses it, and the vco bench's start-state runs no longer need two preset points.

A start-state run of the ff deck took 43.5 s with KLU against 60.1 s with Sparse 1.3, both run at once on the same load (frequencies 1259.92 MHz in both, 470.73 and 470.69 MHz). In the sweep the gain is smaller, because a sweep point restarts from its initial condition and most of its time goes to rejected steps at the edges.

## 3. Figures after the changes

The table gives the bench's own cpu_minutes figure for runs of `signoff sim signoff/belq.toml BENCH --corner X`, one bench of this work at a time, on a machine that other benches shared (load average 4.5 to 7 on 8 cores).

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| vco | 1.65, 1.47 | 3.23 | 3.76, 3.32 | 3 |
| model | 7.27, 8.07, 8.72 | 6.58, 7.27 | 8.00 | 7 |

The vco runs are of commits 62afe6c and a197f3c (tt), bfaa62c (ss), and a197f3c and 74f54f9 (ff). The model runs are of commits 07a0166, ec666a1 and 74f54f9 (tt), 6b3bc2d and a197f3c (ss) and ec666a1 (ff). From commit ec666a1 on, the model bench runs the same points.

The same work takes up to 40% more CPU time when the machine is busy. The same sweep ran at 4.3 to 6.0 ms a time point, an ISF run took 40 s in one model bench run at tt and 68 to 73 s in another, the model's grid took 2.67 and 3.36 CPU minutes, and the model's Verilator build 56 to 75 s. Run side by side at ff under one load, the vco bench of commit dd65ae6 took 4.70 CPU minutes (48 grid points, 6 operating points, the start states) and that of commit 74f54f9 took 3.32. In that pair fmin_mhz read 328.15 and 328.17 MHz, fmax_mhz 1437.5 MHz in both, overlap_pct 47.97% and 47.65% (the top point of band 14 now runs at the step of the other points instead of 7.6 ps) and start_state_pct 0.0056% and 0.0103%.

## 4. Where the time goes

In the model bench at ss (commit a197f3c) the grid took 2.59 CPU minutes, the fits 0.98, the model's build and runs 1.29 and the jitter estimate 2.65, its two ISF runs about half of that. In the vco bench at ff the 32 points took about 2.1 CPU minutes and the four start-state runs about 2.0, the operating-point start about 9 s longer than the discharged one.

Each of these is what a row judges, at the project's steps of 50 a cycle for frequency and 200 for the ISF, so the budgets of 3 and 7 are met at tt (vco) and in the quieter runs at ss (model) only. The plan's budget table gives the vco bench the rows range_low, range_high and band_overlap, and the start-state runs that design review R14 added take about half of the vco bench at ss and ff.

## 5. A second judged band

With `judged_bands` changed for one run to return the two bands of lowest search cost (`signoff sim signoff/belq.toml model --corner ff`, commit 74f54f9 with that change left uncommitted), the bench fitted bands 2 and 1 at N = 8 and bands 11 and 12 at N = 16. The fits took 1.85 CPU minutes against 1.34 for one band each (commit ec666a1), about 0.25 a band, and the whole bench 7.44 on a quieter machine than the one-band runs at ff and tt had. The bandwidth after trim read 1.730 MHz in band 2, 1.639 MHz in band 1, 1.607 MHz in band 11 and 1.590 MHz in band 12, so bandwidth_n16 at ff misses 1.6 MHz in band 12, as design review R16 found (1.594 MHz), once the list holds that band.
