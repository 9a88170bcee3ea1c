# Output phases: quadrature error under mismatch

## 1. Design

The phases bench (scripts/phases_bench.py, deck bench/tb_phases.spice) runs once for each mismatch sample. It loads the ring as the vco bench does, with its output buffers (eight single-ended ones on the first ring, four balanced ones since), the prescaler on p1 and the clock-tree input models on the four outputs, and runs it with vp at rest in the band and at the vi that the corner's ring table gives for 800 MHz (note on the operating point from the ring table). It then records eight cycles at 200 steps a cycle or more and measures the rising edges at vdd/2. The results below come from the earlier form of the bench, which searched the band and vi in each sample. The quadrature error is the CK_t to DQS_t rise spacing less a quarter of the measured period, averaged over the eight cycles. The bench also prints the same figure at the ring nodes p0 and p2 (ring_quad_error_ps), so that the ring's share and the buffers' share of a sample's error can be told apart.

Each output buffer (analog/outbuf.spice) is two inverters. The ring swings from the starving rail vsn, about 0.4 V, to vdd, so the input inverter's threshold is set high with a strong pmos against a weak nmos. That nmos sets the output's rising edge and so the quadrature.

## 2. Failure with the first buffer

The first buffer had a 0.55/0.15 um input nmos. With it the error spread far beyond the specification's 10 ps. The table gives the 20-sample run at tt on the schematic ring, which then still carried its estimated wire loads (`signoff sim signoff/belq.toml phases --corner tt --schematic --samples 20`, an early form of the phases bench with the first buffer).

| Figure | Mean (ps) | Sigma (ps) | Lowest (ps) | Highest (ps) |
|---|---|---|---|---|
| quad_error_ps | 3.2 | 13.2 | -20.2 | 20.5 |
| ring_quad_error_ps | -0.7 | 3.5 | -6.4 | 4.7 |

Mean and 3 sigma span -36.3 to 42.7 ps. The buffers' share, the output figure less the ring's in each sample, had a sigma of 12.6 ps.

Cause. The input nmos is narrow and short, so its threshold and current mismatch are large, and it pulls the inverter's output down slowly against the pmos. A deck of 24 buffers, each with its own mismatch, driven by one ring node waveform from a mismatch-free phases run and loaded by a lumped clock-tree input (22 fF, 47 ohm, 22 fF and 7 fF), gave a sigma of the rise delay of 7.1, 10.9 and 6.9 ps at tt, ss and ff. The fall delay, which the pmos sets, had 1.7 to 3.0 ps. This deck was run outside the project and is not kept.

## 3. Fix

The same deck compared input stages, all with the first output stage (2.4/5.4 um). Quad sigma is the square root of two times the rise delay's sigma, the buffers' share of one sample's quadrature error. The top band's frequency at ss (band 15, vi = 1.2 V) is from the phases bench circuit on the schematic ring without wire loads, run without mismatch, and shows the load that the input adds to each ring node.

| Input nmos (um) | Input pmos (um) | Rise delay sigma at tt (ps) | Quad sigma at tt (ps) | Top band at ss (MHz) |
|---|---|---|---|---|
| 0.55/0.15 | 2.0/0.15 | 7.1 | 10.1 | 1335 |
| 1.1/0.15 | 4.0/0.15 | 2.6 | 3.7 | not run |
| 0.84/0.36 | 2.0/0.15 | 2.1 | 2.9 | not run |
| 1.1/0.3 | 2.0/0.15 | 1.7 | 2.4 | 1270 |
| 1.2/0.5 | 2.0/0.15 | 1.3 | 1.8 | 1217 |
| 1.65/0.45 | 2.0/0.15 | 1.0 | 1.4 | not run |

A wider and longer nmos improves the match by more than the square root of its area, which points to the narrow device's own mismatch. The input nmos is now 1.1/0.3 um. The larger ones cost more of the top band than the extracted ring can spare. With 1.1/0.3 um the extracted ring reaches 867.2 MHz at ss in band 15 at vi = 1.2 V, against 898.1 MHz with the first buffer and the 840 MHz that design review R11 asks for (`signoff sim signoff/ring_core.toml ring --corner ss`). At tt and ff it reaches 1109.8 and 1435.2 MHz. A narrower pmos against a longer nmos (1.4/0.15 with 1.1/0.45 um) matched a little better (1.5 ps) for a little more load (1260 MHz) and raised the fall delay's sigma from 2.8 to 4.0 ps.

With the 1.1/0.3 um input and the output stage first set to 3.6/4.4 um (see the note on the duty cycle on the extracted ring), the 20-sample run at tt on the schematic ring without wire loads gave a mean of 0.5 ps and a sigma of 5.0 ps, so mean and 3 sigma spanned -14.4 to 15.5 ps, with shares of 3.6 ps from the ring and 2.8 ps from the buffers.

## 4. Results

The table gives the 20-sample runs with the bench and buffer of commit 89d257f on the extracted ring (`signoff sim signoff/belq.toml phases --corner C --samples 20`, layout of commit 64fb047) and on the schematic ring without wire loads (`--schematic`). Seeds are signoff's, 1 to 20. The buffers' share is the output figure less the ring's in each sample.

| Corner | Netlist | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Ring share sigma (ps) | Buffer share sigma (ps) |
|---|---|---|---|---|---|---|---|
| tt | extracted | -1.95 | 3.85 | -13.49 | 9.58 | 2.62 | 2.59 |
| ss | extracted | -2.13 | 4.19 | -14.69 | 10.44 | 2.60 | 3.08 |
| ff | extracted | -1.58 | 3.61 | -12.42 | 9.27 | 2.58 | 2.27 |
| tt | schematic | 0.01 | 5.00 | -14.99 | 15.01 | 3.55 | 2.78 |
| ss | schematic | 0.81 | 5.77 | -16.50 | 18.12 | 3.92 | 3.76 |
| ff | schematic | 0.12 | 4.27 | -12.68 | 12.93 | 3.18 | 2.37 |

## 5. What remains

The specification's 10 ps is not met after the three attempts above (sections 2, 3 and 4). The buffers' share is now about the ring's own, and on the extracted ring the two add to a sigma of 3.6 to 4.2 ps. The ring's share alone, with a mean of -1.4 to -2.1 ps, would take mean less 3 sigma to -9.1 to -9.9 ps. Most of that mean comes from the layout: without mismatch the extracted ring runs p0 to p2 1.4, 2.2 and 1.5 ps short of a quarter at tt, ss and ff (phases bench on the extracted cell netlist with mismatch off). The ring's devices are at the minimum length of 0.15 um, and its ties and smallest band switches are 0.42 um wide. Quadrature within 10 ps at 3 sigma needs the ring's own share brought down as well as the buffers', by larger ring devices or a buffer that takes both p<k> and p<k+4> and switches at their crossing, which the buffer's one input does not allow.

## 6. Scaled ring, symmetric tracks and balanced buffer

The ring core was then scaled by two (every ring, latch, starving and switch device and every band capacitor), redrawn with a vss track between every two node tracks and outside the bundle (note "Ring core layout: symmetric node tracks"), and each pair of single-ended buffers was replaced by a balanced buffer on p<k> and p<k+4> (note "Output buffer: balanced buffer on a ring node pair"). With the balanced buffer the ring's share is measured where the buffer switches, at the crossings of p0 with p4 and of p2 with p6 (ring_diff_quad_error_ps). The buffers' share is the output figure less that one in each sample. The first step's ring share is the single-ended one of section 4.

The table gives each step's 20-sample run, seeds 1 to 20. Steps 2 and 3 ran on the scaled schematic ring with ring tables made for it, and steps 4 to 6 on the extracted redrawn ring with the committed ring tables (`signoff sim signoff/belq.toml phases --corner C --samples 20`). Step 5 ran on the tables of step 4, with each sample's vi trimmed once to 800 MHz.

| Step | Commit | Netlist | Corner | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Ring share mean, sigma (ps) | Buffer share mean, sigma (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 1. first ring, single-ended buffers | 89d257f | extracted | tt | -1.95 | 3.85 | -13.49 | 9.58 | -1.4 (no mismatch), 2.62 | not kept, 2.59 |
| 1. first ring, single-ended buffers | 89d257f | extracted | ss | -2.13 | 4.19 | -14.69 | 10.44 | -2.2 (no mismatch), 2.60 | not kept, 3.08 |
| 1. first ring, single-ended buffers | 89d257f | extracted | ff | -1.58 | 3.61 | -12.42 | 9.27 | -1.5 (no mismatch), 2.58 | not kept, 2.27 |
| 2. ring x2, first balanced buffer | 8553e58 | schematic | tt | 0.66 | 3.41 | -9.57 | 10.89 | not kept, 2.08 | not kept, 2.85 |
| 3. balanced buffer with a cross-coupled pmos pair | f3a5b35 | schematic | tt | 0.05 | 2.58 | -7.70 | 7.80 | -0.63, 2.08 | 0.68, 2.07 |
| 3. balanced buffer with a cross-coupled pmos pair | f3a5b35 | schematic | ss | 0.27 | 3.02 | -8.79 | 9.33 | -0.56, 2.22 | 0.83, 2.57 |
| 3. balanced buffer with a cross-coupled pmos pair | f3a5b35 | schematic | ff | -0.02 | 2.27 | -6.83 | 6.80 | -0.57, 1.91 | 0.56, 1.74 |
| 4. redrawn ring, same buffer | 1e546fb | extracted | tt | -0.48 | 2.93 | -9.26 | 8.29 | -0.04, 1.33 | -0.44, 2.42 |
| 5. buffer at twice its sizes, output 7.2/8.8 um | 1e546fb with the buffer of step 5 | extracted | tt | -0.32 | 2.20 | -6.91 | 6.28 | -0.02, 1.32 | -0.29, 1.56 |
| 6. output stage 8.8/7.2 um | 389b050 | extracted | tt | -0.29 | 2.22 | -6.95 | 6.37 | -0.02, 1.32 | -0.26, 1.61 |
| 6. output stage 8.8/7.2 um | 389b050 | extracted | ss | -0.44 | 2.58 | -8.17 | 7.29 | -0.11, 1.41 | -0.33, 1.92 |
| 6. output stage 8.8/7.2 um | 389b050 | extracted | ff | -0.28 | 2.01 | -6.32 | 5.75 | -0.02, 1.28 | -0.27, 1.45 |

The redrawn ring halved the ring's share, from a sigma of 2.6 to 1.3 to 1.4 ps on the extracted ring, and without mismatch its share is under 0.1 ps at every corner. On the same extracted ring the balanced buffer at its first sizes left a buffers' share of 2.4 ps, the larger one, and at twice those sizes it is 1.5 to 1.9 ps. The input gates then load each ring node more, and the top band at ss fell from 984.1 to 942.8 MHz in the ring bench. The quadrature row is met at every corner, with mean and 3 sigma within 8 ps at tt and ff and from -8.17 to 7.29 ps at ss. The single-ended ring share at p0 and p2 has a sigma of 1.54, 1.71 and 1.44 ps at tt, ss and ff in step 6.

The output stage ratio moves the duty cycle and not the quadrature. At 7.2/8.8 um the duty cycle of step 5 lay between 51.68 and 52.27% at tt, and without mismatch at 51.7% at tt and 51.2% at ff. At 8.8/7.2 um it lies between 50.44 and 51.00% at tt, 51.44 and 52.13% at ss and 50.14 and 50.64% at ff (step 6).
