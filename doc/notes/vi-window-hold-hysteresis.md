# vi window: hold latch hysteresis

With the preamplifier in place, both thresholds moved outward by 4 to 5 mV at tt without mismatch (upper +3.8 mV, lower -4.9 mV), on a cut that fed the StrongARM outputs straight into a NAND hold latch as the bang-bang sampler does. Scratch runs that stepped vi from 0.1 V away to near the upper threshold showed the cause. After a step down from above, the decision stayed high at vmid + 0.150 V, and after a step up from below it stayed low at vmid + 0.156 V, with the tap at vmid + 0.1498 V. When the hold latch had to flip, its output swung against the falling latch node through the Miller capacitance of the NAND inputs and slowed that node, which favoured the previous decision. The runs were at tt on a cut that was not committed.

Each latch node now drives one small inverter (0.42/0.64 um), and the inverters set a NOR hold latch. An inverter's output starts low in every cycle, whatever the last decision was, so the load on the latch nodes no longer depends on it. The same step test then showed no hysteresis beyond 1 mV, and the bench gave -0.08 and +0.24 mV at tt (commit ba83af4).
