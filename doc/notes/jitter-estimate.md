# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of BELQ is an estimate from simulated sensitivities and device noise, never a measured jitter. `scripts/jitter.py` makes it at the corner in SIGNOFF_CORNER for N = 8 and 16 with the dither off. The model bench calls its `estimate(fit_n8, fit_n16, corner, folder, pcode_n8, pcode_n16)` with the block fits and the trimmed codes, and the figures `rj_n8_ps` and `rj_n16_ps` are the rows jitter_n8 and jitter_n16.

The code is split by step. `scripts/jitter_isf.py` gives the ring's sensitivity from the charge kicks, `jitter_ring.py` the ring's device noise and free-running phase noise, `jitter_pump.py` the pump, bias and R_p noise, `jitter_reference.py` the reference buffer and PFD, and `jitter_loop.py` the sampled closed loop and the integration. `jitter_files.py` reads ngspice's noise files, and `jitter.py` puts the estimate together and holds its command line and plot.

## 1. Method

### 1.1 Ring sensitivity

`bench/tb_ring_isf.spice` runs two copies of ring_core, each with its eight outbuf loads and the clock-tree input models of tb_vco.spice (clkbuf_16 and prescaler lumped into their input capacitance, as in the VCO sweep), at the band, vi and vp of the fit. Both run on one time grid at 200 steps a cycle with trapezoidal integration, so numerical error is common to both. One ring takes 28 charge kicks of 4 fC in one transient, about a cycle apart so that each settles, and the phase shift of each kick against the unkicked twin gives the sensitivity at that phase in rad/C:

- 20 kicks on p0, stepping 1/20 of a cycle;
- 4 kicks on the shared source rail of the nmos devices (vsn), stepping 1/32 of a cycle, as its sensitivity repeats every eighth of a cycle;
- two pairs of a 4 fC and a 2 fC kick on p0 one cycle apart at one phase, the second pair half a cycle after the first, for the linearity check.

A short coarse run in the same deck first gives the period, so that the trains step by close fractions of it. In a run with 24 points on p0 (tt, N = 16), keeping every second point moved the ring's phase noise at 1 MHz by 0.2 to 0.4 dB, so 20 points are used.

The shift is read on the kicked ring's own edges, from 0.6 of a cycle after a kick to just before the next, and the phase of a kick is taken from the kicked node's last rising edge before it. A first version read both against the twin's edges; the kicked ring trails the twin by up to 50 ps after a train, so the window caught edges already disturbed by the next kick and the phases were off by up to 0.04 cycle. The half-charge kicks then differed from the full ones by 21% of the peak at N = 8, against 0.6% after the fix.

The sensitivity of the other seven nodes follows from the pseudo-differential symmetry: node k has the sensitivity of p0 delayed by k/8 of a cycle and carries the same devices at the same delay, so the devices of p0 count eight times. The rail is shared, so its own devices count once.

### 1.2 Device noise

Each source is read as a noise current into a node held by a voltage source, through a 1 V/A current sensor, with the sparse solver forced because KLU gives wrong .noise results. Every generator (flicker, channel thermal and the others) is taken separately from ngspice's per-device output, and the generators must add up to ngspice's own output spectrum or the file is rejected.

- Ring (`bench/tb_noise_ring.spice`): all eight nodes and the rail are held at 24 points of the twin's last cycle, and the noise into p0 and into the rail is read at each point, and into the other seven nodes at every third. A generator seen at p0 and the rail (inverter and latch nmos) acts through the difference of the two sensitivities, one seen at p0 alone (pmos, band switches) through p0's, and one seen at the rail alone (the starving devices) through the rail's. The part of each generator at baseband adds coherently over the cycle, which carries the flicker noise up to the carrier; the parts near the carrier's harmonics are taken at the carrier frequency. vi, vp and the band bits are ideal here.
- Pumps, bias and R_p (`bench/tb_noise_pump.spice`): bias, cp_int and cp_prop at the lock vi, vp at rest and the trimmed pcode. The noise into held vi and vp is read with both pumps on (the PFD reset pulse in lock) and idle, and weighted by the duty of the reset pulse (reset time over the reference period): white noise by the duty, flicker noise by its square. An AC run gives the admittances of vi and vp, from which C_I, C_p and R_p are read at the corner, and which turn the noise currents into voltages.
- R_p and the vmid divider: the body of the kit's xhigh_po resistor is a voltage-dependent behavioural element and is silent in .noise, so their thermal noise is added as 4kT/R. R_p is the resistance read from the vp admittance; for the divider an AC current into its tap gives its source resistance and its path to vi and vp. Any other xhigh_po instance in the pump bench stops the run.
- Tracking pump on vt (`bench/tb_noise_track.spice`, `jitter_track.py`): the bias and the tracking pump with every input low, as between pulses in lock, vt held at the lock point's vt (the corner's vmid) and loaded by 0.25 pF for the ring core's vt gate. The noise current into held vt over the admittance of vt (the pump's capacitor, about 20 pF) gives the noise voltage on vt, and the ring's vt gain at the lock point (the model bench's fit, in Hz per volt) turns it into frequency noise, shaped by 1/(1 + L) like the noise on vi and vp. The vmid divider's thermal noise is added through its AC path to vt, as for vi and vp.
- Reference buffer and PFD (`bench/tb_noise_ref.spice`): a transient with the reference leading the feedback by 1 ns, then the feedback leading, gives every node crossing of the up path (ref_in to up and up_b) and the dn path (fb to dn and dn_b). At each crossing the buffer, PFD and sampler are held where they stand and the noise current into the crossing node is read. The edge moves by the noise charge over half the transition (at the crossing's slope) divided by the node's charging current, which the holding source carries. Internal nodes of series stacks cross on under 5% of the path's largest current and set no edge, so they are left out; with them the share came to 14 ps (tt, N = 16), mostly from one stack node of the reset gate carrying 0.9 uA. The feedback divider (prescaler and counter) and the reference source are not counted.

### 1.3 Closed loop

The loop is the model's, sampled once a reference period. A timing error e at the PFD pumps I_i e into C_I and I_p e into C_p with R_p to vmid. After j cycles the feedback edge has moved by a_i e j (integral path) and a_p e (1 - r^j) (proportional path), with

a_i = Kv_i I_i T^2 / (N C_I), a_p = Kv_p I_p R_p T / N, r = exp(-T / (R_p C_p)),

so the open loop is L(z) = a_i z^-1 / (1 - z^-1)^2 + a_p (z^-1 / (1 - z^-1) - r z^-1 / (1 - r z^-1)) on z = exp(j 2 pi f T). The ring's free-running phase noise and every noise voltage on vi and vp (through Kv_i and Kv_p) are shaped by 1/(1 + L); the reference buffer's and PFD's timing noise by N H = N L/(1 + L). Kv_i and Kv_p are the fit's gains at the operating point, I_p is the unit current times the trimmed code, and C_I and C_p are read at the corner. The total is integrated from 100 kHz to 25 MHz at the output frequency.

## 2. Results

The table gives the estimate at each corner, from `scripts/jitter.py` run with SIGNOFF_CORNER set, on the block fits of scripts/belq_bench.py (fit_ring, fit_pumps, fit_detector) and the model's trimmed codes, schematic netlists with the 2.5 uA integral pump. Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt, N = 8 | tt, N = 16 | ss, N = 8 | ss, N = 16 | ff, N = 8 | ff, N = 16 | Budget |
|---|---|---|---|---|---|---|---|
| Random jitter, 100 kHz to 25 MHz | 6.11 ps | 6.41 ps | 6.43 ps | 6.22 ps | 6.04 ps | 6.00 ps | 15 ps (limit) |
| Ring | 5.44 ps | 5.58 ps | 5.57 ps | 5.56 ps | 5.44 ps | 5.37 ps | 12.5 ps, 6 ps |
| Bias (vmid and ibias) | 2.50 ps | 2.88 ps | 2.86 ps | 2.43 ps | 2.40 ps | 2.46 ps | 3 ps |
| Pumps | 0.98 ps | 0.92 ps | 1.13 ps | 1.09 ps | 0.84 ps | 0.82 ps | |
| R_p | 0.75 ps | 0.86 ps | 0.89 ps | 0.75 ps | 0.67 ps | 0.68 ps | 1 ps |
| Reference buffer and PFD | 0.11 ps | 0.11 ps | 0.30 ps | 0.28 ps | 0.11 ps | 0.11 ps | 1 ps with the divider |
| Free-running ring at 1 MHz (dBc/Hz) | -101.8 | -95.8 | -100.6 | -95.2 | -102.7 | -96.6 | -96 at 800 MHz |
| Band, vi (V) | 6, 0.893 | 13, 0.769 | 10, 0.843 | 14, 0.956 | 0, 0.881 | 10, 0.839 | |
| Trimmed pcode | 16 | 14 | 16 | 18 | 16 | 16 | |
| -3 dB of this transfer (MHz) | 1.77 | 1.70 | 2.31 | 2.05 | 1.47 | 1.49 | |
| Same with C_I = 8 pF, C_p = 1 pF (MHz) | 1.77 | 1.69 | 2.27 | 2.03 | 1.46 | 1.49 | |
| Model's trimmed bandwidth (MHz) | 1.76 | 1.68 | 2.25 | 2.01 | 1.45 | 1.48 | |
| Half against full kick | 0.1% | 0.5% | 1.1% | 0.6% | 0.5% | 2.6% | |

Both rows hold at every corner, the worst at 6.43 ps (ss, N = 8), 8.6 ps inside the limit. The transfer's -3 dB point, taken with the model's own capacitors, agrees with the model's within 1% at the same parameters (also at pcode 15, 16 and 17 at tt, where it reads 0.6 to 0.7% above the model). C_I reads 8.39, 9.35 and 7.47 pF, C_p 1.06, 1.19 and 0.94 pF and R_p 20.9, 24.1 and 17.8 kOhm at tt, ss and ff.

The ring's noise is flicker noise. At 1 MHz from 800 MHz at tt, 87% of the ring's phase noise is flicker: the three starving devices on the rail give 44%, the inverter nmos 33% and the latches 9%. The ring at 400 MHz runs in a slower band with more capacitance on each node, so its share does not double at N = 8, as the plan assumed. The free-running ring misses its -96 dBc/Hz budget by 0.2 dB at tt and by 0.8 dB at ss, which the rows absorb. The bias share is the vmid buffer (the flicker noise of its output mirror diode is the largest single part) and the thermal noise of the vmid divider (about 40% of the vmid noise current into vp at 1 MHz), both reaching vp through R_p.

The plot `doc/jitter_sources_tt.png`, written by `scripts/jitter.py --plot`, shows the output phase noise by source at both moduli at tt.

The tracking pump's share (rj_n8_track_ps and rj_n16_track_ps, in the total) was added later and read, from `signoff sim signoff/belq.toml model --corner X -j 1` on the extracted ring of main at commit 35cb18a with the model bench of commit 462cd90, 0.0101 and 0.0105 ps at tt, and 0.0119 and 0.0088 ps at ss (the ff run stopped in the ISF check before this step), an estimate from device noise like every figure here. The noise on vt reads 0.026 to 0.027 nV/√Hz at 1 MHz with 20.3 and 22.7 pF on vt at tt and ss. With every input low the pump's sources are steered into the dummy node, so vt sees only the off switches and the junctions, and its share stays three orders below the ring's.

## 3. Limits of the method

The estimate assumes each device's noise is a stationary process scaled by its bias at each point of the cycle, and takes the harmonics of the white noise at the carrier frequency. The feedback divider (prescaler and counter), the reference source and the supplies are not in it. The kicks, the noise points and the loop use the schematic netlists; the benches name the ring's source rail (vsn) and the bias divider's tap (vref) inside the blocks, so a renamed node stops the run rather than dropping a source.

## 4. Run time

The estimate took 2.6, 2.6 and 3.3 CPU minutes at tt, ss and ff (both moduli, all benches, one thread a run, two runs at once), measured on a machine running other simulations at the same time. Run alone at ff, each ISF transient took about 60 s, the ring noise runs of a modulus 10 s, the pump bench 3 s and the reference path 13 s.

The ISF deck asks for KLU, which ngspice does not take here by default. On the extracted ring in the model bench at tt (`signoff sim signoff/belq.toml model --corner tt`), an ISF run took 48 s with Sparse 1.3 (commit dd65ae6) and 40 s with KLU (commit 07a0166). rj_n8_ps and rj_n16_ps read 5.197 and 5.185 ps in the first run and 5.203 and 5.188 ps in the second, whose fits also ran their points at other steps. The whole estimate took 2.42 and 2.27 CPU minutes in those runs, and 2.55 at ss and 2.76 at ff (commits 6b3bc2d and ec666a1) on a busier machine.
