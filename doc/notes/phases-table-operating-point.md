# Output phases: operating point from the ring table

## 1. Design

The phases bench runs once for each of the 20 mismatch samples at each corner. Each sample used to search its own band and vi for 800 MHz, one or two runs at 50 steps a cycle, before it recorded eight cycles at 200 steps a cycle. That took 1.0 to 1.2 CPU minutes a sample in the CI run of commit 933c686, against the plan's 0.5 (design review R17).

Every sample of a corner now starts at one operating point taken from the corner's ring table in tests/cases, which scripts/corner_tables.py --extracted wrote from the extracted ring without mismatch. The band is the one that the logic's search takes for 800 MHz on that table, and vi is interpolated between the table's two measured points either side of 800 MHz. The table costs no run. A run without mismatch inside each sample would cost as much as the search it replaces, because signoff sets the mismatch in the sample's own header.

The table below gives each corner's operating point and the bench's figures there without mismatch (`SIGNOFF_CORNER=C SIGNOFF_NETLIST=NETLIST python3 scripts/phases_bench.py` outside signoff, where spice.py writes the development header with mismatch off and NETLIST is the cells.spice of a phases sample, commit 0ed8fd2).

| Corner | Band | vi (V) | Record (MHz) | Settled at 50 steps a cycle (MHz) | quad_error_ps | diff_quad_error_ps | duty_pct |
|---|---|---|---|---|---|---|---|
| tt | 14 | 0.7653 | 800.03 | 798.43 | -1.48 | -1.90 | 50.47 |
| ss | 15 | 0.9112 | 801.58 | 799.59 | -1.54 | -2.22 | 49.61 |
| ff | 11 | 0.9834 | 799.65 | 797.71 | -1.16 | -1.34 | 49.51 |

A sample's run starts from the operating point with the start condition held (p0 at vdd), not with uic, and settles for 7 ns at 50 steps a cycle. In study runs of the bench's circuit without mismatch (outside the project, not kept) the ring started with uic was still 140 ppm fast of its final frequency after 7.3 ns and 21 ppm after 9.8 ns at tt. Started from the operating point it came within 40 ppm of its final frequency by 3.4 ns at tt and ss, and within 100 ppm by 5.9 ns at ff, where it starts 0.4% slow and its period varies by about 250 ppm from cycle to cycle at 50 steps. The record carries on from the settled state at 200 steps a cycle and is measured from half a period in, because the operating point of the carried state puts the devices' internal nodes at their DC values and lengthens the first period by about 0.3 ps. Runs use the KLU solver, which gave the same figures as the default sparse solver to 0.0001 ps at tt in about 10% less time.

Each sample is measured against its own period and prints its frequency (freq_mhz). The record must hold 200 steps a cycle, drift by no more than 200 ppm between its two halves, and lie within 1% of 800 MHz. A sample beyond 1% fails with its frequency, band and vi, because the table then no longer describes the simulated ring (a changed layout, or the schematic ring under `--schematic`).

The bench also prints the differential quadrature error (diff_quad_error_ps), the crossing of CK_t and CK_c to the crossing of DQS_t and DQS_c less a quarter of the differential CK period, from the same record. No row judges it.

## 2. Failure: one sample more than 1% from 800 MHz

With every sample at the table's vi (commit a89ec6e, `signoff sim signoff/belq.toml phases --corner C --samples 20 -j 2`), sample 14 at tt ran at 791.79 MHz, 1.03% slow, and failed, so neither row had a figure at tt. At ss and ff every sample passed. The same sample was the slowest at all three corners (0.74% slow at ss, 0.93% at ff).

Cause. Mismatch spreads a sample's frequency with a sigma of 2.2 to 2.9 MHz (0.28 to 0.36%), so 1% lies about 3 sigma out. That was the one sample of the 60 beyond it.

Fix (commit 92a90fc). A sample whose settled frequency, scaled by the record's speed-up from 50 to 200 steps a cycle, lies more than 0.8% from 800 MHz has its vi moved once along the table's slope, scaled by the sample's speed against the table. It then settles again for 8 ns at 50 steps from its state, which vi's 1 ns filter and the ring follow well within. The record's 1% limit is unchanged. The bench prints the move as vi_trim_mv and the settled frequency as settled_mhz. In the run of that commit, sample 14 at tt moved by 21.8 mV to 0.7871 V, within 0.2 mV of the vi that the search found for it, and recorded 800.92 MHz. Sample 14 at ff moved by 19.5 mV.

## 3. Comparison with the search at tt

The table compares the 20 samples at tt with the bench of commit dd65ae6, which searched each sample's vi, and with the bench of commit 0ed8fd2 (`signoff sim signoff/belq.toml phases --corner tt --samples 20 -j 2`, seeds 1 to 20, extracted ring of layout commit 64fb047). Every sample ran in band 14. Only sample 14 was trimmed, by 21.3 mV.

| Sample | vi, search (V) | vi, table (V) | Quadrature, search (ps) | Quadrature, table (ps) | Difference (ps) | Duty, search (%) | Duty, table (%) | Difference (%) | Frequency, search (MHz) | Frequency, table (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.7737 | 0.7653 | -7.17 | -7.22 | -0.048 | 50.96 | 51.02 | +0.054 | 800.26 | 796.79 |
| 2 | 0.7680 | 0.7653 | -3.38 | -3.37 | +0.009 | 50.93 | 50.94 | +0.018 | 800.09 | 798.95 |
| 3 | 0.7611 | 0.7653 | 1.65 | 1.65 | +0.001 | 50.42 | 50.39 | -0.026 | 800.51 | 802.24 |
| 4 | 0.7675 | 0.7653 | 6.94 | 6.95 | +0.008 | 50.57 | 50.58 | +0.013 | 800.10 | 799.16 |
| 5 | 0.7611 | 0.7653 | -6.87 | -6.86 | +0.010 | 51.01 | 50.98 | -0.026 | 798.94 | 800.66 |
| 6 | 0.7678 | 0.7653 | -2.80 | -2.82 | -0.017 | 50.85 | 50.86 | +0.017 | 800.10 | 799.03 |
| 7 | 0.7611 | 0.7653 | -1.40 | -1.40 | -0.000 | 50.61 | 50.58 | -0.026 | 800.71 | 802.44 |
| 8 | 0.7611 | 0.7653 | -3.17 | -3.17 | +0.001 | 49.35 | 49.33 | -0.025 | 799.43 | 801.14 |
| 9 | 0.7535 | 0.7653 | -0.21 | -0.21 | -0.001 | 50.75 | 50.68 | -0.073 | 799.71 | 804.49 |
| 10 | 0.7679 | 0.7653 | 0.99 | 1.00 | +0.003 | 50.70 | 50.72 | +0.017 | 800.13 | 799.03 |
| 11 | 0.7672 | 0.7653 | -8.65 | -8.66 | -0.007 | 51.02 | 51.03 | +0.012 | 800.08 | 799.28 |
| 12 | 0.7611 | 0.7653 | 3.64 | 3.64 | +0.002 | 50.61 | 50.58 | -0.026 | 800.26 | 801.98 |
| 13 | 0.7706 | 0.7653 | -3.91 | -3.92 | -0.012 | 50.47 | 50.51 | +0.034 | 800.16 | 797.96 |
| 14 | 0.7872 | 0.7866 | -4.29 | -4.30 | -0.001 | 50.88 | 50.89 | +0.004 | 800.97 | 800.70 |
| 15 | 0.7694 | 0.7653 | -1.21 | -1.21 | +0.007 | 50.55 | 50.58 | +0.026 | 800.16 | 798.43 |
| 16 | 0.7539 | 0.7653 | -2.91 | -2.88 | +0.027 | 50.88 | 50.81 | -0.071 | 799.70 | 804.33 |
| 17 | 0.7561 | 0.7653 | 0.55 | 0.55 | +0.005 | 50.89 | 50.83 | -0.058 | 799.78 | 803.50 |
| 18 | 0.7681 | 0.7653 | -5.81 | -5.82 | -0.010 | 51.32 | 51.34 | +0.019 | 800.12 | 798.92 |
| 19 | 0.7579 | 0.7653 | -2.68 | -2.65 | +0.030 | 50.57 | 50.52 | -0.046 | 799.79 | 802.79 |
| 20 | 0.7679 | 0.7653 | 1.60 | 1.59 | -0.005 | 50.88 | 50.89 | +0.016 | 800.09 | 799.00 |

The quadrature error moved by 0.048 ps at most and the duty by 0.073% at most, in samples 0.4 to 0.6% from 800 MHz. Mean and 3 sigma of the quadrature error span -13.49 to 9.58 ps with the search and -13.50 to 9.60 ps from the table. The worst duty was 49.35 to 51.32% with the search and 49.33 to 51.34% from the table.

## 4. Results

The table gives the 20-sample runs at each corner with the bench of commit 0ed8fd2 (`signoff sim signoff/belq.toml phases --corner C --samples 20 -j 2`, seeds 1 to 20, extracted ring of layout commit 64fb047). Mean and 3 sigma use the sample standard deviation, as signoff does.

| Corner | Band | Trimmed samples | Frequency (MHz) | Quadrature mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Differential mean (ps) | Differential sigma (ps) | Duty, lowest (%) | Duty, highest (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 14 | 796.8 to 804.5 | -1.95 | 3.85 | -13.50 | 9.60 | -3.34 | 3.23 | 49.33 | 51.34 |
| ss | 15 | none | 794.1 to 805.8 | -2.13 | 4.19 | -14.69 | 10.43 | -3.79 | 3.25 | 48.60 | 49.60 |
| ff | 11 | 14 | 796.3 to 804.2 | -1.65 | 3.52 | -12.21 | 8.91 | -2.58 | 2.90 | 48.81 | 49.64 |

The quadrature row stays missed (see the note on the quadrature error under mismatch). The duty row is met at every corner.

## 5. CPU time

Each sample's CPU time is the bench's own cpu_minutes, which counts its ngspice runs. CPU time on this machine moves by a quarter or more with the load of other work, so the two forms were run alone one after the other, one sample at a time (`signoff sim signoff/belq.toml phases --corner tt --samples 3 -j 1`, at a load of about 4 on 8 cores). The bench of commit 0ed8fd2 took 0.33 to 0.38 CPU minutes a sample, and the bench of commit dd65ae6 took 0.74 to 0.79.

In the 20-sample runs of section 4, two samples at a time at a load of about 5, the samples took 0.31 to 0.62 CPU minutes, and 9.2, 9.5 and 11.1 at ss, tt and ff in all. The search at tt took 0.56 to 1.13, and 16.6 in all, in a run of the same kind. A trimmed sample adds a settling run of about 0.1 CPU minutes (sample 14 took 0.59 at tt and 0.61 at ff).

Three quarters or more of a sample's time is the record, ten and a half periods at 200 steps a cycle of which eight are measured. In a settling run at tt ngspice spent 74% of its analysis time loading the devices into the matrix (rusage). The four clock-tree inputs (clkbuf_16, 40 devices each) are 160 of the bench's 377 devices. The vco sweep lumps them into their input capacitance, and the phases bench does not, because the output edges that its rows measure drive them.
