# Band switch node below ground at ss

## 1. Failure

A phases bench run on the schematic ring at ss in band 13 (`signoff sim signoff/belq.toml phases --corner ss --schematic`, bench of commit 89d257f) showed the switch node of bit 1 on ring node p2 (xring.sw21), whose switch is closed in band 13, dipping to -0.51 V as p2 falls. The closed switch was a 0.42 um nfet, and the bottom plate of its 2.1 x 4.35 um capacitor followed the ring node's falling edge faster than the switch could pull it back to vss, so the switch's drain junction was forward biased for part of each cycle. A forward-biased junction injects charge into the substrate next to the ring, and the closed switch's resistance adds to the band's time constant.

## 2. Cause

The plate dips by the share of the ring node's fall that the switch cannot return within the edge, which scales with the switch's resistance times its capacitor. Scaling the ring core by two keeps that product, so the doubled first widths (0.84, 0.84, 1.68 and 2.52 um for bits 0 to 3) dip as before. The table gives the lowest plate of each closed bit on the scaled schematic ring at vi = 1.2 V, the fastest edge of each band, in the band where that bit is the only one closed (bands 14, 13, 11 and 7). The runs used the circuit of bench/tb_vco.spice with a control block that measures the minimum of every switch node over 10 ns after 10 ns, through scripts/spice.py at each corner. That deck was run outside the project and is not kept.

| Switch widths, bits 0 to 3 (um) | Corner | Bit 0 (V) | Bit 1 (V) | Bit 2 (V) | Bit 3 (V) |
|---|---|---|---|---|---|
| 0.84, 0.84, 1.68, 2.52 | tt | -0.343 | -0.480 | -0.349 | not run |
| 0.84, 0.84, 1.68, 2.52 | ss | -0.391 | -0.514 | -0.372 | not run |
| 0.84, 0.84, 1.68, 2.52 | ff | -0.305 | -0.457 | -0.335 | -0.294 |
| 1.26, 1.68, 2.52, 3.36 | tt | -0.222 | -0.250 | -0.238 | not run |
| 1.26, 1.68, 2.52, 3.36 | ss | -0.257 | -0.277 | -0.257 | not run |
| 1.26, 1.68, 2.52, 3.36 | ff | -0.196 | -0.230 | -0.225 | -0.229 |
| 1.26, 2.1, 2.52, 3.36 | ss | not run | -0.223 | not run | not run |

## 3. Fix

The switches are 1.26, 2.1, 2.52 and 3.36 um wide (commit dd37d0e), 1.5, 2.5, 1.5 and 1.33 times their doubled first widths. An open switch's junction loads its ring node through the tie, so the widths go no further than the -0.3 V limit needs. The stronger switches also make each band capacitor count more, so the top two bands move apart. The worst band overlap of the scaled schematic ring with these switches was 8.3% at tt (`signoff sim signoff/belq.toml vco --corner tt --schematic`, commit dd37d0e), against 20.0% for the first ring's schematic (commit 0634879). The wiring of the extracted ring closes the bands up again, and there the overlap was 30.3% at tt (vco bench run of commit e47b429).

The vco bench now records the lowest bottom plate of every closed switch at vi = 1.2 V in every band that has one, and the project row vco_switch_plate holds it above -0.3 V at every corner. On the extracted ring with the balanced buffers it gave -0.210 V at tt, in band 11 (`signoff sim signoff/belq.toml vco --corner tt`, commit e47b429).
