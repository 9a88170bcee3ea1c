| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, slowest band | at most 400 | 337.44 | MHz | ff | 170.68 | 337.44 | met on the schematic |
| Highest output frequency, fastest band | at least 800 | 944.74 | MHz | ss | 944.74 | 1587 | met on the schematic |
| Quadrature error, mean and 3 sigma | at least -10, at most 10 | 8.0383 | ps | ss, 3sigma of 3 samples | -5.0383 | 8.0383 | met on the schematic |
| Duty cycle of every output, every sample | at least 47, at most 53 | 52.134 | % | ss sample 2 | 50.184 | 52.134 | met on the schematic |
| Lock residual over the last 16 cycles | at most 20 | 0.46105 | ps | tt | 0.46105 | 0.46105 | met on the schematic |
| Lock residual over the last 16 cycles | at most 20 | 1.6483 | ps | ff | 0.46105 | 1.6483 | met on the schematic |
| Supply power in lock | at most 14 | 5.2664 | mW | tt | 5.2664 | 5.2664 | met on the schematic |
| Bandwidth within 10% of 2 MHz, N = 8 | at least 1.8, at most 2.2 | 1.6266 | MHz | ff | 1.6266 | 2.2252 | missed on the schematic (stretch) |
| Failed logic bench cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner | at least 0 | 0.076 | ns | tt | 0.076 | 0.076 | met |
| flow_route | at most 0 | 0 |  | tt | 0 | 0 | met |
| Frequency difference after two start states | at most 0.1 | 0.018575 | % | ff | 0.0073847 | 0.018575 | met on the schematic |
