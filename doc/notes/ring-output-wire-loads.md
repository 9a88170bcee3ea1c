# Ring output nets with their wire loads

## 1. Change

The nets p0 to p7 from the ring core's pins to the buffer inputs had no wire load, while every other net of the top level carried one. The floorplan puts the four balanced buffers in a column on the east side of the ring core (57 by 117 um as drawn), beside the pins at the east ends of the node tracks, and the prescaler beside the buffer on p1 and p5. The longest route from a pin to its buffer input is about 40 um. Every route is matched to it, so that no node is loaded more than another, and each node carries 4 fF (0.1 fF per um) in analog/belq_top.spice and in the benches of the ring with its buffers (tb_vco, and through it the phases bench, tb_ring_fmax and tb_ring_isf), from commit ebcdbed.

## 2. Effect

| Figure | Before (CI run of commit cbed5f3) | After (CI run of commit a54bc3d) |
|---|---|---|
| Ring bench, band 15 at vi = 1.2 V, ss | 942.8 MHz | 907.5 MHz |
| range_high at ss | 944.7 MHz | 909.2 MHz |
| Band for 800 MHz at tt, M = 8 | 13 | 14 |
| quadrature at ss, mean and 3 sigma | -8.17 to 7.29 ps | -8.01 to 7.17 ps |
| duty_cycle, every output and sample | 50.1 to 52.1% | 49.8 to 51.9% |
| static_phase at tt | -6.40 ps | 10.73 ps |
| power at tt | 5.27 mW | 4.76 mW |

The ring runs 1 to 4% slower over the bands and corners (ring tables of commit 558594c against those of commit 389b050). The ring bench keeps its margin of 840 MHz at ss. Power at tt fell because 800 MHz now lies in band 14 at vi = 0.68 V, where band 13 ran it at 1.04 V.

## 3. What it broke

Two logic bench cases failed on the new tables and are kept as listed misses (pending keys logic_bench:listed_miss:coldstart_speed0.6_m8 and logic_bench:listed_miss:vi_at_range_end). The cold start on the tt table at 0.6 of its speed, the plan's slow-corner move, tops out at 692.7 MHz in band 15. It had locked before only by running vi past its 1.2 V range in the model (720.3 MHz at 1.2 V). The measured ss table is 0.79 of tt at the top band, and the cold starts on it hold. vi_at_range_end slows the ring to 0.85 of its speed in lock to drive vi to its end, and band 14 still reaches 833.6 MHz there, so vi stops at 1.079 V. The same case at 0.8 drives vi to its end and passes.

At the crossing of ff devices, 105 C and 1.71 V, bandwidth_n16 fell from 1.714 to 1.575 MHz (model bench, `make crossings`), below the 1.6 MHz limit. The sign-off corners stay inside 1.6 to 2.4 MHz (1.69 MHz at ff at worst). Neither miss has been mended. The bandwidth over temperature belongs to the tracking path's issue, which adds rows for the bandwidth trimmed at one temperature end and judged at the other.
