# Ring core at twice its first size

## 1. Design

Every ring, latch, starving and switch device of the ring core, every band capacitor, the vi devices and the band bit inverters are twice their first size (commit dd37d0e). Widths double at the same lengths, the fixed resistor doubles its width, and each band capacitor takes the next larger of the binary shapes (2.1 x 4.35, 4.35 x 4.35, 4.35 x 8.85 and 8.85 x 8.85 um). Loads and drives scale together, so the frequency plan and the tuning gains hold to first order, while the mismatch variance of each device halves. The parts that do not scale, the buffers' inputs and the wiring, make the scaled ring a little faster. The band switches were widened beyond twice their first widths so that a closed switch holds its plate above -0.3 V (note "Band switch node below ground at ss").

The wide band capacitors set a column pitch of 10.4 um, and the ring core was redrawn with a vss track between every two node tracks (note "Ring core layout: symmetric node tracks"). The balanced output buffers came in at the same time and were then doubled too (note "Output buffer: balanced buffer on a ring node pair").

## 2. Range

The table gives the ring bench (band 15 at vi = 1.2 V, `signoff sim signoff/ring_core.toml ring --corner C`, extracted unless marked) before and after each step.

| Ring and buffers | Commit | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|---|
| first ring, single-ended buffers, schematic | 0634879 | 1654.7 | 1277.0 | 2165.4 |
| first ring, single-ended buffers, extracted | 8c37272 (CI run) | 1109.8 | 867.2 | 1435.2 |
| scaled ring, first balanced buffers, schematic | 7b952f4 | 1752.9 | 1360.5 | 2351.5 |
| scaled ring, first balanced buffers, extracted | 7b952f4 | 1251.0 | 984.1 | 1653.7 |
| scaled ring, balanced buffers at twice their sizes, extracted | e47b429 | 1197.1 | 942.8 | 1580.8 |

The extracted ring now runs at 0.70 to 0.72 of its schematic, against 0.65 to 0.68 for the first drawing, because the wiring is a smaller part of each node.

## 3. Tuning

The table gives the vco bench's rows and the narrowest tuning span of a band on the extracted ring, from the committed ring tables before (commit 0634879, the first drawing with the single-ended buffers) and after (commit 389b050, the redrawn ring with the balanced buffers as built). scripts/corner_tables.py writes the tables from the vco bench's own points at each corner, so their grid gives the rows.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_low, band 0 at vi = 0.5 V (MHz) | 228.3 | 235.5 | 162.9 | 170.6 | 328.1 | 337.7 |
| range_high, band 15 at vi = 1.2 V (MHz) | 1111.0 | 1200.5 | 867.9 | 944.7 | 1437.5 | 1587.0 |
| band_overlap, worst pair (%) | 39.6 | 30.3 | 28.9 | 20.7 | 48.0 | 39.8 |
| narrowest span, vi = 0.5 to 1.2 V (%) | 27.7 | 25.6 | 26.7 | 24.5 | 27.6 | 27.1 |

The band steps are larger than before, because the wider switches make each band capacitor count more and the fixed wiring is a smaller part of the node. The bands the logic's search takes for 800 MHz moved from 14, 15 and 11 to 13, 15 and 11 at tt, ss and ff. At tt, 800 MHz lies where bands 13 and 14 overlap, so band 13 locks at vi = 1.04 V in the loop bench (commit e47b429), where the proportional gain is lower than in the middle of the band.

## 4. Power

The loop bench's whole transistor run at tt gives the power in lock at 800 MHz by block group. Before (CI run of commit 8c37272) the ring core took 1.295 mW and the output buffers 1.080 mW, 2.873 mW for the analog blocks. After (`signoff sim signoff/belq.toml loop --corner tt`, commit e47b429) the ring core takes 3.072 mW and the output buffers 1.706 mW, 5.266 mW for the analog blocks, against the specification's 14 mW and the plan's 3.5 and 4.0 mW for the two groups.
