# Ring core: tracking input vt

## 1. Design

The tracking input vt drives one starving device on the ring's shared source rail vsn, beside the vi and vp devices. A higher vt makes the ring faster. The devices on the rail are listed in the table below.

| Device | Size | Gate | Role |
|---|---|---|---|
| xrfix | res_xhigh_po w=2 l=6.15 | | fixed current, keeps the ring running with vi, vp and vt at vss |
| xsvi | nfet_01v8_lvt w=36 l=2 | vi | integral tuning |
| xsvb | nfet_01v8_lvt w=16 l=2, in series with three nfet_01v8 w=6 switches on band3, band2, band1 | vi | extra integral gain in bands 14 and 15 |
| xsvp | nfet_01v8 w=8.8 l=0.5 | vp | proportional tuning |
| xsvt | nfet_01v8_lvt w=36 l=0.35 (eight fingers of 4.5 um) | vt | tracking |
| xrvt0 to xrvt4 | five res_xhigh_po w=8 l=0.6 in parallel, about 35 Ohm at tt | | source degeneration of xsvt, from vts to vss |

The vt device is a low-threshold nfet so that it conducts at the bottom of vt's range at 27 and 105 C, and the resistor in its source caps its transconductance near vmid. The channel is 0.35 um long and not 0.5 um, because band 15 at ss needs the steep part of the curve above vmid for its +16% at the top of vt (+17.7% on the schematic at 105 C with vi at vmid + 0.18 V, against +15.7% at l = 0.5 with the same resistors). The fixed resistor is 2 um wide, so that the vt device carries most of the rail current at vt = vmid.

In the layout the vt device stands above the vp device as eight fingers with their drains on a vsn bar below and their sources on a vts bar above. The five resistors are one res_xhigh_po strip above the vts bar, 8 um wide, whose heads alternate between vts and vss, so that each body of 0.6 um lies between two heads. The substrate tap lies between the gate bar and the vts bar and runs on li to the vss spine.

## 3. Failure with a regular nfet of 56/0.5 um

The first vt device (commits 6d9247c and ef0891b) was one nfet_01v8 of 56/0.5 um on vsn, beside a fixed resistor of 6/6.15 um. Its span was wide (+16.3 to +53.9% and -37.3 to -50.4% on the schematic over bands 0 to 15), but its threshold put the turn-on at vmid. With vi at the window's low 3-sigma edge the relative gain (1/f) df/dvt of band 8 at tt rose from 0.02 per volt at vt = 0.45 V to 3.15 per volt at 0.80 V and fell to 0.18 per volt at 1.35 V, and with vi at the high edge it peaked at 1.72 per volt. Above vmid the device carried up to 2.2 mA, vsn fell to 0.13 V, and the ring ran nearly unstarved, so a pulse there moved the ring by a twentieth of what it did at the knee. The tracking pump's step must be set from the peak, so the path's slew at either end of vt was a small part of the architecture's.

The fix is the degenerated low-threshold device of section 1. The figures above come from schematic runs of the vco bench's circuit (bench/tb_vco.spice with the clock-tree loads lumped) in which vt was ramped from 0.35 V to vdd - 0.45 V over 200 to 550 ns and the gain was fitted to the period of every cycle within 0.05 V of each point. That deck was run outside the project and is not kept.

## 4. Attempts

The attempts were run on copies of the schematic ring with the vt ramp deck of section 3. Resistances are the kit model's at tt, res_xhigh_po strips 0.6 um long. The binding case is band 15 at ss and 105 C with vi at vmid + 0.18 V, whose span to the top of vt must reach +16%. The largest gain came with vi at the low edge of the window at ss and -40 C, where the vi device barely conducts and the vt device carries most of the rail.

| vt path | Fixed resistor (um) | Band 15, ss, 105 C, span up | Gain at 0.45 V, vmid, top, that case (1/V) | Other result |
|---|---|---|---|---|
| nfet_01v8 56/0.5 (first design) | 6 | +26.3% | 0.03, 1.30, 0.17 | band 15 at ss, vi = 1.2 V: 1225 MHz |
| nfet_01v8_lvt 40/0.5, 530 Ohm | 8 | +7.4% | 0.08, 0.33, 0.05 | the resistor drop leaves the device in triode above vmid |
| nfet_01v8_lvt 24/2, no resistor | 8 | +11.0% | 0.04, 0.30, 0.17 | ff, -40 C, band 12: 0.02 per volt at 0.45 V |
| nfet_01v8_lvt 100/2, 72 Ohm | 6 | +13.0% | 0.20, 0.59, 0.14 | ss, -40 C, band 10, vi low: 3.17 per volt |
| nfet_01v8_lvt 120/2, 36 Ohm | 6 | +13.3% | 0.24, 0.63, 0.14 | ss, -40 C, band 10, vi low: 3.85 per volt |
| nfet_01v8_lvt 50/0.5, 36 Ohm | 4 | +14.8% | 0.17, 0.84, 0.12 | ss, -40 C, band 10, vi low: 5.25 per volt |
| nfet_01v8_lvt 50/0.5, 35 Ohm | 2 | +15.7% | 0.20, 0.91, 0.12 | band 15 at ss, vi = 1.2 V: 1266 MHz |
| nfet_01v8 80/0.5, 72 Ohm | 6 | +20.8% | 0.04, 1.06, 0.12 | ss, -40 C, band 10, vi low: 4.20 per volt |
| nfet_03v3_nvt 8/0.5 (native) | 2 | +4.3% | 0.23, 0.12, 0.08 | gain falls from vt's bottom to its top in every case |
| nfet_03v3_nvt 24/0.5 (native) | 2 | +3.0% | 0.21, 0.09, 0.05 | the ring runs nearly unstarved |
| nfet_01v8_lvt 36/0.35, 35 Ohm (chosen) | 2 | +17.7% | 0.15, 1.01, 0.13 | band 15 at ss, vi = 1.2 V: 1249 MHz |
