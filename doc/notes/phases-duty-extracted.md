# Output phases: duty cycle on the extracted ring

## 1. Design

The output duty cycle is set in the output buffer (analog/outbuf.spice). The ring node swings from the starving rail vsn to vdd, with a starved falling edge and a stronger rising one, and the input inverter's high threshold turns it into a full swing on the node mid. The input stage pulls mid down more slowly than it pulls it up, so the output stage's threshold on mid moves the output's rising edge more than its falling one. The output stage's nmos to pmos ratio therefore places the duty cycle, and the input stage, sized for matching in the note on the quadrature error under mismatch, is left as it is.

The duty cycle also depends on where 800 MHz falls. The band and vi of the operating point set the ring node's edges, and in one band the duty at ck_t falls by 3 to 4% from vi = 0.5 to 1.2 V (duty_pct in the ring tables in tests/cases, from the vco bench). The phases bench runs every sample of a corner in the band that the logic's search takes for 800 MHz and at the vi where the corner's ring table puts that band on 800 MHz (note on the operating point from the ring table). The results in section 3 come from the earlier form of the bench, which searched vi in each sample.

## 2. Near miss with a ratio set on the schematic

With the new input stage the output stage was first set to 3.6/4.4 um, which centred the duty on the schematic ring (49.9, 50.9 and 49.7% at tt, ss and ff without mismatch, from the buffer deck described in the note on the quadrature error). On the extracted ring the same buffer gave 48.3, 48.3 and 49.6% without mismatch (phases bench with the extracted cell netlist and no mismatch, ring table of the schematic for the first guess, so band 13 at vi = 1.13 V at tt, band 15 at 0.91 V at ss and band 12 at 0.72 V at ff). Two mismatch samples at ss on the extracted ring gave 47.49 and 47.56% (`signoff sim signoff/belq.toml phases --corner ss --samples 2`), within 0.5% of the specification's 47%.

Fix. The output stage is now 3.2/4.8 um. The buffer deck on the extracted ring's node waveforms at the same operating points gave 49.4, 49.6 and 50.7% at tt, ss and ff.

## 3. Results

The table gives the worst output's duty cycle over the 20-sample runs with the bench and buffer of commit 89d257f (`signoff sim signoff/belq.toml phases --corner C --samples 20`, layout of commit 64fb047, and with `--schematic` for the schematic ring without wire loads). The specification asks for 47 to 53% in every sample.

| Corner | Netlist | Band, vi (V) | Lowest (%) | Highest (%) | ck_cross_ps, mean (ps) |
|---|---|---|---|---|---|
| tt | extracted | 14, 0.753 to 0.787 | 49.36 | 51.33 | 4.6 |
| ss | extracted | 15, 0.893 to 0.932 | 48.63 | 49.62 | -3.0 |
| ff | extracted | 12, 0.699 to 0.741 | 50.88 | 51.62 | 9.3 |
| tt | schematic | 11, 1.068 to 1.102 | 49.08 | 50.87 | 0.1 |
| ss | schematic | 13, 0.913 to 0.952 | 51.69 | 52.80 | 23.3 |
| ff | schematic | 8, 1.035 to 1.064 | 48.72 | 49.61 | -5.8 |

The ring tables in tests/cases now come from the extracted ring, so on the schematic ring, which is faster, the search reaches 800 MHz in lower bands at vi above 1 V, where the duty is lower.

ck_cross_ps is CK_c's fall less CK_t's rise, both single-ended at vdd/2. The differential crossing lies about halfway between them, so the single-ended duty error of CK_t and CK_c shows here at about the period's share: 1% of duty is about 12.5 ps.
