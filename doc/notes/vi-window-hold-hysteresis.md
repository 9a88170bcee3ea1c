# vi window: hold latch hysteresis

With the preamplifier in place, both thresholds moved outward by 4 to 5 mV at tt without mismatch (upper +3.8 mV, lower -4.9 mV), on a cut that fed the StrongARM outputs straight into a NAND hold latch as the bang-bang sampler does. A run that stepped vi across the upper threshold in lock showed the cause: the decision kept its previous value by more than 4 mV either way. When the hold latch had to flip, its output swung against the falling latch node through the Miller capacitance of the NAND inputs and slowed that node, which favoured the previous decision. The runs were scratch decks at tt on a cut that was not committed.

Each latch node now drives one small inverter (0.42/0.64 um), and the inverters set a NOR hold latch. Every inverter output makes the same move in every cycle whatever the last decision was. The same step test then showed no hysteresis beyond 1 mV, and the bench gave -0.08 and +0.24 mV at tt (commit ba83af4).
