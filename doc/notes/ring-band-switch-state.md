# Ring core: open band switch nodes

## 1. Design

Each band capacitor runs from a ring node to a switch node, and an nmos switch grounds that node while its band bit is 0. While the bit is 1 a tie device, a minimum nfet_01v8 with its gate on the band bit, joins the switch node to its own ring node. The open switch node then carries the ring waveform, and the capacitor has no DC voltage across it. The ring swings between the shared source rail vsn and vdd, so the open switch sees a drain voltage at or above vsn and stays off over the whole cycle. No junction on the node is forward biased at either end of the swing. With the bit at 0 the tie is off and the switch holds the node at vss as before.

The tie is strong on purpose. It shorts the open capacitor, so the capacitor is removed whatever the tie's resistance, and the node settles within a cycle after a band change. A weak device to a mid-supply level would need a resistance well above the capacitor's reactance and a long channel whose gate capacitance would load the node. Each tie shares its switch's drain diffusion and, with the tie of the neighbouring bit, its ring node contact, so that it adds as little junction capacitance as possible to the ring node in band 15.

## 2. Failure without a defined level

With nothing on it, an open switch node kept the charge it held when its switch opened. From a low start the node swung below vss by a threshold, the open switch conducted at the bottom of each cycle and the node settled there (clamped state). From a higher start it stayed above vss and the capacitor was fully removed (floating state) until junction leakage pulled it down, which takes about a microsecond at 105 C and far longer at -40 C. The frequency of a band therefore depended on its history.

The table gives the frequency of band 15 at vi = vp = 0.85 V, 100 ns after each start, on the vco bench circuit (tb_vco.spice with the tree inputs lumped as in vco_sweep.py) and the schematic before the ties.

| Corner | Discharged start (MHz) | DC operating point start (MHz) | Difference |
|---|---|---|---|
| ss | 979.9 | 956.9 | 2.4% |
| ff | 1690.8 | 1663.2 | 1.6% |

At ff band 15, vi = 1.2 V, the discharged start itself ended clamped: the bit 3 switch node swung from -0.47 to 1.15 V while its ring node swung from 0.25 to 1.93 V.

Keepers from each switch node to vss (long nmos, about 2 ns with the capacitor) were tried first. They pull the node's average to vss, so the open switch conducts on every cycle, and band 13 at ss fell from 620 to 467 MHz. They were removed.

## 3. Results with the ties

The vco bench prints start_state_pct, the worst difference between the two start states of bands 15 and 5 at vi = vp = 0.85 V, measured over five periods after 100 ns. One start is the bench's own (discharged nodes, one ring node high). The other is the DC operating point, which converges with the ties in place at every corner. The table gives the figure for the ring as it stands (`signoff sim signoff/belq.toml vco`, schematic) and for the first cut with the ties alone, before the tuning redesign described in the note on the integral tuning gain (`vco_sweep.py`, schematic).

| Corner | start_state_pct, ring as it stands | start_state_pct, ties alone | fmin, ties alone (MHz) | fmax, ties alone (MHz) |
|---|---|---|---|---|
| tt | 0.0031 | 0.0014 | 245.8 | 1417.5 |
| ss | 0.0104 | 0.0028 | 165.8 | 1087.7 |
| ff | 0.0110 | 0.0000 | 369.6 | 1861.2 |

At ss band 15, vi = 0.85 V, the ring node and the bit 3 switch node both swing from 0.36 V up, to 1.74 and 1.69 V. At ff band 15, vi = 1.2 V, they start at 0.25 V. In band 0 at ss the closed bit 3 switch node moves by +-0.15 V about vss.

The ties cost speed in band 15, where the band capacitors are out and the switch nodes' own capacitance loads the ring nodes. At ss, vi = 0.85 V, band 15 fell from 980 MHz (floating) to 908.5 MHz. With the ties present but held off it ran at 918.5 MHz, so their junctions and overlaps cost 6.3% and their channels 1%. fmax at ss fell from 1173 to 1088 MHz. The shared diffusions and narrower switches of bits 1 to 3 take most of that back, and the ring as it stands reaches 1181 MHz.

## 4. Bench time

Each start-state run simulates 100 ns, so the four runs take 38% of the vco bench's time steps (20,900 of 54,200 at tt). To make room, the grid was cut from four start-up and six measured cycles a point to three and four, with tighter frequency estimates, which took it from 50,100 time steps to 30,000. The whole bench now takes slightly fewer time steps than before the ties (54,200 against 55,300 at tt). It took 251, 291 and 387 CPU seconds at tt, ss and ff in the signoff runs above, on a machine shared with other runs, and more at ff because band 15 runs faster there.
