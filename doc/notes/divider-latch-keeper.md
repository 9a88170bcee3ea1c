# Divider modulus latch keeper

The first cut of the counter held each modulus bit in a latch made of a transmission gate, an inverter and an always-on keeper inverter of 0.42/1.0 um. At ss with 1.71 V and -40 C (tb_divider at 800 MHz, m = 8, schematic, crossing run outside the three signoff corners) the counter divided by 4 instead of 16. The hold nodes stopped at 0.5 to 0.7 V while the latch was transparent, because the 1 um keeper nfet still carried about 55 uA against about 40 uA through the 0.42 um pass pfet, and the keeper pulled the node back to zero when the latch closed. The same netlist had passed every tt, ss and ff run, so the margin was small everywhere.

The keeper is now a clocked inverter that is off while fb is low, so the pass gate never fights it. Each latch has eight transistors instead of six, and the counter has 110. The crossing runs and the corner matrix were repeated on the new netlist.
