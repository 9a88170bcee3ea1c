# Tracking pump: switched sources made the step depend on the pulse spacing

The first pump switched its sources on the rail side, with the source gates held at their bias. When the switch opened, the node between switch and source was left at its on level and drained into vt through the source until the source cut off. That tail is a slow subthreshold decay, so the charge it delivered depended on the time to the next pulse. A development deck holding vt at 0.85 V through an ideal source (one pump on the bias, one 20 ns up pulse, tt) gave 3.4 fC in the pulse and 0.8 fC more over the next 180 ns, against 4.0 fC expected for the 0.2 uA source.

The second form switched the source gates between their bias and the rail, which leaves no charge on a source node. Each turn-on then took the gate charge from the reference diode, which dipped by 77 mV on the down side and recovered over about 10 ns. The rail switch of the sink also opened one inverter delay before the gate was pulled down, so the falling gate drove the floating source node to -0.5 V and the sink kept drawing from vt for a microsecond. A development deck with eight down pulses at tt gave 0.212 mV a pulse at 40 ns spacing, 0.239 mV at 320 ns and 0.249 mV at 1 us. Neither deck is kept.

Fix. The sources now run all the time and are steered by minimum switches into vt or into a dummy node that a 5T follower holds at vt, as in the integral pump. The same deck, with the step options of the note on the charge tolerance, gives 0.2446, 0.2450 and 0.2450 mV for up pulses and 0.2506, 0.2513 and 0.2513 mV for down pulses at the three spacings on the pump of commit 048b10d. The follower has an lvt pair for vt at 0.35 V and lvt loads for the top of the range. With regular loads its output was 56 mV low at vt = 1.3 V at tt, and the up step at the top of the range 7% low, because the switch node then moved at the start of each pulse.
