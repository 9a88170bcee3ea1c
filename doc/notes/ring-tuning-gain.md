# Ring core: integral tuning gain

## 1. Design

The ring is starved from a shared source rail vsn, which sits 0.26 to 0.41 V above vss and is the low level of every ring node. The devices on the rail are listed in the table below.

| Device | Size | Gate | Role |
|---|---|---|---|
| xrfix | res_xhigh_po w=5.73 l=6.15 (2.2 kOhm at tt) | | fixed current, keeps the ring running with vi = vp = 0 |
| xsfix | nfet_01v8 w=2.4 l=0.5 | vdd | fixed current |
| xsvi | nfet_01v8_lvt w=18 l=2 | vi | integral tuning |
| xsvb | nfet_01v8_lvt w=8 l=2, in series with three nfet_01v8 w=3 switches on band3, band2, band1 | vi | extra integral gain in bands 14 and 15 |
| xsvp | nfet_01v8 w=4.4 l=0.5 | vp | proportional tuning |

The vi device is a low-threshold nfet, so it has gain from vi = 0.5 V at every corner. The fixed current is split between a resistor and a transistor because their currents move differently over the corners. At vsn = 0.35 V the resistor gives 13% less current at ss than at tt and the transistor 33% less, and at ff 18% and 50% more. With a transistor alone the vi device's share of the current, and with it the tuning span, was largest at ss and smallest at ff, and with a resistor alone the reverse. Bands 14 and 15 carry the least capacitance, so the starved falling edge is a smaller part of their period and they tune least. The extra vi device, switched in while band bits 3 to 1 are all 1, keeps their span above 25%.

Kv_i/f is highest between vi = 0.85 and 1 V, at 0.47 to 0.49 per volt, and falls to 0.19 to 0.28 per volt at 0.6 V and 0.33 to 0.36 at 1.1 V (tb_vco.spice circuit with vi ramped from 0.45 to 1.25 V, band 12 at tt, band 9 at ss and ff). Below 0.6 V the vi device is in weak inversion. Above 1 V it runs into triode, because vsn falls towards 0.26 V as the current rises. The operating points near 800 and 400 MHz lie between 0.66 and 0.92 V.

## 2. Results

The table gives the vco bench figures (`signoff sim signoff/belq.toml vco`, schematic). The operating point is the band nearest the target at vi = 0.85 V and the vi that puts it on the target, and Kv_i is taken over vi +-0.05 V around it. Reach is the frequency at vi = 0.5 and 1.2 V over that at 0.85 V in the band of the operating point.

| Corner | fmin (MHz) | fmax (MHz) | Overlap (%) | Narrowest span (%) | Kv_i/f at 800 MHz (1/V) | Kv_i/f at 400 MHz (1/V) | Kv_p/f at 800 MHz (1/V) | Reach at 800 MHz | Reach at 400 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 252.7 | 1528.6 | 28.9 | 27.7 | 0.478 (band 12, vi 0.815 V) | 0.486 (band 5, vi 0.919 V) | 0.276 | 0.889, 1.148 | 0.890, 1.150 |
| ss | 177.9 | 1181.0 | 16.6 | 26.4 | 0.425 (band 14, vi 0.657 V) | 0.473 (band 9, vi 0.821 V) | 0.306 | 0.865, 1.124 | 0.881, 1.139 |
| ff | 368.8 | 1998.2 | 39.5 | 27.5 | 0.506 (band 9, vi 0.908 V) | 0.424 (band 0, vi 0.768 V) | 0.219 | 0.898, 1.157 | 0.900, 1.154 |

The narrowest span is band 15's at every corner.

Kv_i/f at the operating points lies within 0.42 to 0.51 per volt at every corner, against the plan's 0.38. The level is set by band 15, which must still tune over 25% at ss and ff. A lower gain would take band 15 below 25% first, since the operating points sit near the curve's peak while the span follows its mean.

## 3. Failure with a regular nfet on vi

With the vi device a regular nfet_01v8 (w=9 l=0.5), the device barely conducted at vi = 0.5 V and the tuning curve was convex. A band slowed by about 9% from 0.85 to 0.5 V and sped up by about 20% from 0.85 to 1.2 V. On the schematic with the band switch ties (vco_sweep.py), Kv_i/f at the operating points was 0.19 and 0.66 per volt at tt (the 800 MHz point sat at vi = 0.68 V on the flat part of the curve), 0.66 and 0.69 at ss, and 0.46 and 0.56 at ff. In the model bench the ss corner then trimmed to 2.56 to 2.61 MHz (design review, R9).

## 4. Attempts

The attempts were run on copies of ring_core with the band switch ties, through vco_sweep.py or the tb_vco.spice circuit with vi ramped from 0.45 to 1.25 V over 100 ns.

| Change | Result |
|---|---|
| Regular nfet on vi, w=44 l=2 | Kv_i/f in band 12 peaked at 0.83 (tt) and 0.90 (ss) per volt near 0.85 V and was 0.17 and 0.36 at 0.6 V (ramp). The long channel lowers the threshold by less than the low-threshold device does. |
| nfet_01v8_lvt w=20 l=2 on vi, transistor fixed path | Kv_i/f 0.51 and 0.55 (ss), 0.52 and 0.37 (ff), but band 15 spanned 24.0% at ff and fmax at ss was 1109 MHz (vco_sweep.py). |
| Low-threshold vi device w=40 l=2 with 300 Ohm res_high_po source degeneration | Band 12 at ff spanned 23.8% and Kv_i/f fell to 0.13 per volt at 1.2 V (ramp). vsn leaves no headroom for a source drop, so the device went into triode over the upper half of the range. |
| Starving devices 1.4 to 1.55 times wider, band capacitors 1.23 times larger | Band 15 spanned 18.6% and band 12 22% at ff (ramp). A ring that is starved less tunes less. |
| Fixed path a 737 Ohm res_xhigh_po alone | Band 15 spanned 19.4% at ss and 28.6% at ff (vco_sweep.py points). |
| A regular nfet w=10 l=2 beside the vi device instead of the band 14 and 15 device | Spans at least 28.8% and fmax at ss 1169 MHz, but Kv_i/f 0.66 and 0.76 at ss and 0.62 at ff (vco_sweep.py). |
| Without the band 14 and 15 device, low-threshold vi device w=22 | Kv_i/f 0.52 and 0.57 (tt), 0.41 and 0.54 (ss), 0.58 and 0.45 (ff), band 15 spanned 25.9% at ss (vco_sweep.py). |

## 5. Speed of the top band

The band switch ties added to fix the open switch nodes (see the note on open band switch nodes) cut band 15 at ss, vi = 1.2 V, from 1173 to 1088 MHz. Two changes take it back without touching the ring inverters. The switches of bits 1 to 3 are narrower (0.42, 0.84 and 1.26 um against 0.84, 1.68 and 3.36 um), which gave 1142 MHz with the old vi device. Each tie shares its switch's drain diffusion and, with the tie of the next bit, its ring node contact, which gave 2.6% more. The narrower switches have on-resistances of 3.7 kOhm (w=0.42) at ss and 1.6 kOhm at ff. Their time constant with the capacitor stays below a tenth of a period wherever their bit is 0.

With vi and vp each at 0 or the supply, bands 0 and 15, and starts from all nodes low, all nodes high, one node high and the latched state p0 = p2 = p4 = p6 high, the ring oscillated in all 32 cases at tt, ss and ff (tb_vco.spice circuit, 30 ns). The output duty at the 800 MHz band's preset is 50.5% (tt), 50.0% (ss) and 50.8% (ff), and the ring and buffers take 2.38 mW there at tt (vco bench).
