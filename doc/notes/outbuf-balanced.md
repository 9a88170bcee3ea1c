# Output buffer: balanced buffer on a ring node pair

## 1. Design

Each output buffer (analog/outbuf.spice) takes one node pair of the ring, p<k> on inp and p<k+4> on inn, and drives outp in phase with inp and outn in phase with inn. Four are placed, on (p0, p4) for CK_t and CK_c, (p2, p6) for DQS_t and DQS_c, (p1, p5) for the prescaler clock and a dummy, and (p3, p7) for two dummies.

Each half is an input inverter into a mid node, followed by an output inverter. The two mid nodes are joined by a cross-coupled pmos pair, so that a mid node is pulled up as soon as the other mid node falls. A rising edge of inp pulls midp down through the input nmos, and the pmos pair then pulls midn up. A rising edge of inn does the same the other way round. Both edges of each output therefore follow a rising edge of one input, and the two inputs rise half a period apart, which keeps the duty cycle near 50% without a strong input pmos.

The table gives the sizes as built (commit 389b050) and as first chosen (commit f3a5b35). Every device is twice its first size, and the output stage's ratio was then turned to centre the duty cycle (section 3.5).

| Device | Function | W/L as built (um) | W/L first chosen (um) | Reason |
|---|---|---|---|---|
| xmn1p, xmn1n | input nmos | 2.8/0.3 | 1.4/0.3 | sets the rising output edge and so the quadrature, and carries most of the input area |
| xmp1p, xmp1n | input pmos | 2.2/0.15 | 1.1/0.15 | starts pulling the mid node up on the input's falling edge, before the pmos pair does |
| xmpc1, xmpc2 | cross-coupled pmos | 1.6/0.15 | 0.8/0.15 | raises a mid node after the other falls, and a wider pair would add its own mismatch to the rising edge |
| xmn2p, xmn2n | output nmos | 8.8/0.15 | 3.6/0.15 | threshold below vdd/2 because the mid node rises later than it falls |
| xmp2p, xmp2n | output pmos | 7.2/0.15 | 4.4/0.15 | drives the clock-tree input model; its mismatch is the second largest share of the rising edge |

The input gate area on each ring node is 1.17 um2, against 0.63 um2 for the old single-ended buffer's 1.1/0.3 um nmos and 2.0/0.15 um pmos.

## 2. Results at the first sizes

The table gives the 20-sample phases runs of the buffer at its first sizes (commit f3a5b35) on the schematic ring (`BELQ_RING_TABLES=TABLES signoff sim signoff/belq.toml phases --corner C --schematic --samples 20 -j 3`, where TABLES is a scratch folder outside the repository), with seeds 1 to 20. The ring tables were made for the scaled schematic ring with this buffer (`build/bin/python3 scripts/corner_tables.py --corner C --workdir WORK --out TABLES`). The buffer share is quad_error_ps less ring_diff_quad_error_ps in each sample, that is, the outputs' rising edges against the crossings of the ring node pairs.

| Corner | Band, vi (V) | quad_error_ps mean (ps) | sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Ring share mean, sigma (ps) | Buffer share mean, sigma (ps) | duty_pct range (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 11, 1.045 to 1.074 | 0.05 | 2.58 | -7.70 | 7.80 | -0.63, 2.08 | 0.68, 2.07 | 50.82 to 51.27 |
| ss | 13, 1.024 | 0.27 | 3.02 | -8.79 | 9.33 | -0.56, 2.22 | 0.83, 2.57 | 51.55 to 52.14 |
| ff | 9, 0.792 | -0.02 | 2.27 | -6.83 | 6.80 | -0.57, 1.91 | 0.56, 1.74 | 50.79 to 51.14 |

The quadrature and duty rows are met at all three corners on the schematic ring. Mean and 3 sigma stay within the design review's aim of 8 ps at tt and ff, and reach 9.3 ps at ss. The buffer share has a sigma of 1.7 to 2.6 ps, against an aim of 1.5 ps, which is not reached. The duty cycle at ss lies 0.6% above the aim of 48.5 to 51.5%. The differential quadrature error (diff_quad_error_ps) has a mean of -0.16, 0.01 and -0.18 ps and a sigma of 2.69, 3.18 and 2.28 ps at tt, ss and ff.

The load on the ring was checked on the VCO bench circuit without mismatch, run through scripts/spice.py on bench/tb_vco.spice in a scratch copy of the tree with each buffer in turn. In band 15 at vi = 1.2 V and ss the ring runs at 1363.9 MHz with this buffer and 1360.1 MHz with the first balanced buffer of commit dd37d0e, whose input devices are those of the old single-ended buffer. The ring tables give 1764.7 against 1759.8 MHz in the same band at tt. The extracted ring was not run.

On the same circuit at the tt operating point (band 11, vi = 1.083 V, 806.5 MHz) the four buffers and their loads draw 3.76 mW (buffer_mw), against 3.80 mW with the first balanced buffer and the budget of 4.0 mW. This figure includes the clkbuf_16 cells of the clock-tree input models, which the datasheet lists apart from the buffers.

The vco bench at tt (`signoff sim signoff/belq.toml vco --corner tt --schematic`, commit f3a5b35) gave a range from 261.8 to 1764.7 MHz. Its band overlap of 8.5% misses the limit of 10%, and with the first balanced buffer it was 8.3%, so the miss comes from the scaled ring's band plan, not from the buffer. That bench prints no buffer power. Its start-state row printed no figure at tt, where it is not judged.

## 3. Steps

### 3.1 First balanced buffer

The first balanced buffer (commit dd37d0e) had the old input inverter in each half (nmos 1.1/0.3, pmos 2.0/0.15 um), a weak cross-coupled inverter pair (0.42 and 0.84 um) between the mid nodes and output inverters of 3.2/4.8 um. Its phases run at tt (commit 8553e58, `BELQ_RING_TABLES=TABLES signoff sim signoff/belq.toml phases --corner tt --schematic --samples 20 -j 2`, on a tt ring table made with this buffer in a scratch folder) gave a mean of 0.66 ps and a sigma of 3.41 ps, so mean and 3 sigma spanned -9.57 to 10.89 ps and the quadrature row was missed. The ring share had a sigma of 2.08 ps and the buffer share 2.85 ps, no better than the old single-ended buffer's 2.3 to 3.1 ps. The duty cycle lay between 48.10 and 48.92%.

Cause. The coupling pair was too weak to make the halves switch together, so each half still switched at its own input's threshold. A gate offset of one sigma on each device in turn (gate offset study, section 3.2) showed that the rising edge of outp followed the input nmos of its own half (1.3 ps a sigma), the output pmos (0.8 ps) and, through the coupling, the other half's input pmos (0.6 ps) and the coupling pmos (0.5 ps).

### 3.2 Study deck

The study decks ran in a scratch folder outside the repository. The ring node waveforms come from one phases deck run without mismatch at band 11, vi = 1.0 V and tt (783 MHz), and at the ss and ff operating points of the ring tables. They drive 40 buffers as piecewise-linear sources, each buffer with its own mismatch (the kit's mismatch switch on, seed 1) and both outputs loaded by 22 fF, 47 Ohm, 22 fF and 7 fF in place of the clkbuf_16. The buffer share of one sample is the difference of two buffers' rising edges, so its sigma is the square root of two times the sigma of outp's rise over the 40 buffers. For the first balanced buffer this gave 3.25 ps against the phases bench's 2.85 ps. With 40 buffers the sigma is itself uncertain by about 11%.

The gate offset study drives one buffer without mismatch for each device, with a 10 mV source in series with that device's gate, and scales each delay change to one sigma of threshold from 5 mV um (nfet) and 6 mV um (pfet) over the root of the gate area. Its sum over the devices was 1.75 ps for the first balanced buffer's rise against 2.30 ps from the mismatch deck, and it ranks the devices.

At the crossing of p0 and p4 at tt the rising node moves at 7 mV/ps and the falling one at 9 mV/ps. A buffer that compares the two nodes would see 16 mV/ps, where an inverter on one node sees 7.

### 3.3 Topologies tried

The table gives the study deck's figures at tt for the topologies tried. Each keeps the output inverters and has an input gate area of no more than 0.63 um2 on each ring node.

| Input stage | Rise sigma (ps) | Buffer share sigma (ps) | outp duty (%) |
|---|---|---|---|
| first balanced buffer (section 3.1) | 2.30 | 3.25 | 49.2 |
| nmos 2.0/0.3 to vss and cross-coupled pmos 0.6/0.15, no input pmos | 1.50 | 2.12 | 62.9 |
| nmos pair 2.0/0.3 on a common tail (nmos 2.0/0.3, gate at vdd), pmos diode and cross-coupled loads 0.84/0.15 | 1.50 | 2.12 | 52.8 |
| nmos 1.8/0.3, input pmos 0.6/0.15, cross-coupled pmos 0.6/0.15 | 1.29 | 1.82 | 56.1 |
| nmos 1.5/0.3, input pmos 1.2/0.15, cross-coupled pmos 0.42/0.15, output 3.6/4.4 um | 1.43 | 2.02 | 52.1 |
| nmos 1.4/0.3, input pmos 1.1/0.15, cross-coupled pmos 0.42/0.15, output 2.7/3.3 um | 1.55 | 2.20 | 50.7 |

Neither the pmos pair without an input pmos nor the nmos pair on a common tail switched at the crossing. In both the rising edge followed the nmos of its own half and hardly the other half's. The pmos pair only holds the mid node until the own nmos overcomes it, and the tail at gate vdd does not limit the current, so the source node follows the higher input. A tail of 0.5/0.15 um, which limits the current, left the decision to the cross-coupled pmos, and the gate offset study then gave a rise sigma of about 30 ps. An nmos with its gate on one input and its source on the other pulled the mid node down too slowly, and the output pmos then added 2 ps a sigma in the gate offset study. nfet_01v8_lvt input devices and an nmos of 3.0/0.15 um matched no better than the regular 2.1/0.3 and 1.5/0.3 um devices. A strong cross-coupled pair without an input pmos placed the duty cycle at 58 to 63%.

### 3.4 Duty cycle at ss

With the nmos 1.5/0.3, input pmos 1.2/0.15, pmos pair 0.42/0.15 and output 3.6/4.4 um (commit bb5777c) the phases run at tt (`signoff sim signoff/belq.toml phases --corner tt --schematic --samples 20 -j 2`, on tables made with that buffer in a scratch folder, since remade) gave mean and 3 sigma from -7.37 to 7.42 ps, a ring share sigma of 2.08 ps and a buffer share sigma of 1.94 ps. The duty cycle lay between 52.02 and 52.51%. The mismatch deck at ss put outp's duty between 52.8 and 54.0%, beyond the limit of 53%. The ring ran at 1357.1 MHz in band 15 at vi = 1.2 V and ss, 0.22% slower than with the first balanced buffer.

Fix (commit f3a5b35). The cross-coupled pmos went from 0.42 to 0.8 um, which raises midp soon after midn falls. Without mismatch, from 0.6 to 0.8 um the duty moved from 51.5 to 50.8% at tt and from 52.4 to 51.4% at ss. The input devices went to 1.4/0.3 and 1.1/0.15 um, so that the ring is no slower than with the first balanced buffer. Section 2 gives the results.

### 3.5 Twice the sizes, on the extracted ring

On the extracted redrawn ring the buffer at its first sizes left a buffers' share with a sigma of 2.42 ps at tt, against a ring share of 1.33 ps, so mean and 3 sigma spanned -9.26 to 8.29 ps (`signoff sim signoff/belq.toml phases --corner tt --samples 20`, commit 1e546fb). Doubling every device halves each one's mismatch variance, at the cost of the larger input load, which the redrawn ring's top band could spare (984.1 MHz at ss with the first sizes in the ring bench, 942.8 MHz with twice them). With twice the sizes the buffers' share fell to 1.56 ps at tt and mean and 3 sigma spanned -6.91 to 6.28 ps.

The doubled output stage (7.2/8.8 um) put the duty cycle between 51.68 and 52.27% at tt. Without mismatch it was 51.69% at tt and 51.19% at ff, 51.09 and 50.70% at 8.0/8.0 um, and 50.44 and 50.16% at 8.8/7.2 um (`signoff sim signoff/belq.toml phases --corner tt,ss,ff --samples 0`, the ss runs of which needed the ring tables remade for the slower ring). The output stage is 8.8/7.2 um (commit 389b050).

The table gives the 20-sample runs of the buffer as built on the extracted ring (`signoff sim signoff/belq.toml phases --corner tt,ss,ff --samples 20`, commit 389b050).

| Corner | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Ring share mean, sigma (ps) | Buffer share mean, sigma (ps) | duty_pct range (%) | ck_cross_ps mean (ps) |
|---|---|---|---|---|---|---|
| tt | -6.95 | 6.37 | -0.02, 1.32 | -0.26, 1.61 | 50.44 to 51.00 | 5.16 |
| ss | -8.17 | 7.29 | -0.11, 1.41 | -0.33, 1.92 | 51.44 to 52.13 | 17.67 |
| ff | -6.32 | 5.75 | -0.02, 1.28 | -0.27, 1.45 | 50.14 to 50.64 | 1.89 |

## 4. What remains

The buffers' share is now the larger one, with a sigma of 1.5 to 1.9 ps on the extracted ring against the ring's 1.3 to 1.4 ps. The rising edge follows the own input nmos, the output pmos and the cross-coupled pmos, as in section 3.3, and a further halving would need the buffer to weigh both nodes of the pair at their crossing, which the designs here did not achieve without a bias. At ss mean and 3 sigma reach -8.17 ps, beyond the design review's aim of 8 ps and within the specification's 10 ps. The duty cycle at ss lies up to 0.6% above the aim of 48.5 to 51.5%, and within 47 to 53%.
