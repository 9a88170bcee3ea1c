# Ring core: tracking input vt

## 1. Design

The tracking input vt drives one nfet_01v8 on the ring's shared source rail vsn, beside the vi and vp devices. A higher vt starves the ring less and makes it faster. The devices on the rail are listed in the table below.

| Device | Size | Gate | Role |
|---|---|---|---|
| xrfix | res_xhigh_po w=6 l=6.15 | | fixed current, keeps the ring running with vi, vp and vt at vss |
| xsvi | nfet_01v8_lvt w=36 l=2 | vi | integral tuning |
| xsvb | nfet_01v8_lvt w=16 l=2, in series with the band3 to band1 switches | vi | extra integral gain in bands 14 and 15 |
| xsvp | nfet_01v8 w=8.8 l=0.5 | vp | proportional tuning |
| xsvt | nfet_01v8 w=56 l=0.5 (eight fingers of 7 um) | vt | tracking |
| xdcap | nfet_01v8 w=8 l=4 | vdd | rail decoupling |

At vt = vmid the vt device carries 44 to 77% of the rail current at tt, from vi = 1.2 to 0.5 V (band 0, schematic, on the attempt that still had a 0.5 um gate-to-vdd device). The fixed path gives that current back: the gate-to-vdd device of 4.8 um is removed and the resistor narrowed from 11.46 to 6 um. At vt = vmid the bands then move by -7.3 to -9.0% at vi = 0.5 V, -1.3 to -4.1% at vi = 0.85 V and -0.4 to +1.9% at vi = 1.2 V against the previous extracted tables, at every corner. The vi span of a band (vi = 0.5 to 1.2 V) grows from 24.5 to 31.2% to 35.8 to 44.8%, because the vt device is saturated at vmid and does not take up current as vsn rises, where the resistor and the gate-to-vdd device did. Kv_i grows with the span, by about 40%. Kv_i at the loop's operating points was not measured here.

The width is set by band 15 at ff and 105 C. There the ring at vt = vmid runs at about 0.83 of its unstarved frequency, and the top of vt must still give +16% at vi = vmid + 0.18 V. A wider device with the same give-back raised the frequency at vmid and left the span at the top unchanged (section 3). Because the span above vmid sets the size, the span below vmid comes out at -37 to -50%, far beyond the -10% needed.

A regular nfet is used because its threshold places more of the span above vmid than an nfet_01v8_lvt does. The price is the shape of the curve. At vt = vmid the device runs close to its threshold, so the relative gain (1/f) df/dvt peaks there, at 1.1 to 3.7 per volt, is near zero at vt = 0.35 V, and falls to 0.09 to 0.25 per volt at vdd - 0.45 V, where the ring nears its unstarved limit. At tt and -40 C (schematic, band 8) the frequency moved by less than 1% from vt = 0.35 to 0.6 V. The gain is highest at ss and -40 C, where the threshold is highest. The tracking pump's step must be set from 3.7 per volt (0.02% of the ring frequency is 54 uV of vt).

## 2. Results

The extracted ring is that of `make extracted` at commit ef0891b. The vco bench (`signoff sim signoff/belq.toml vco --corner C -j 1 --out build/h/vco_C`) gave the figures below. The rows are judged at vt = vmid.

| Corner | fmin (MHz) | fmax (MHz) | Overlap (%) | Narrowest span (%) | Start state (%) | Lowest plate (V) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 213.0 | 1170.4 | 53.1 | 37.7 | not judged at tt | -0.209 | 1.09 |
| ss | 154.3 | 916.1 | 45.4 | 35.8 | 0.044 | -0.224 | 1.50 |
| ff | 304.8 | 1553.9 | 59.6 | 39.8 | 0.003 | -0.210 | 2.89 |

`signoff run signoff/ring_core.toml` ended SIGNOFF PASS at commit ef0891b, with band 15 at ss at 913.1 MHz (ring_range_margin, at least 840).

The span and gain were measured on the extracted ring with the tb_vco.spice circuit as scripts/vco_sweep.py composes it, at each corner's process and supply, with the .temp line replaced as scripts/temperature_tables.py does. Each point ran from the discharged start for 3 cycles and was measured over 4, as in the vco bench, with vt stepped by alterparam. The runs were made by a scratch script that is not kept in the project. The span is f(vt = vdd - 0.45 V) / f(vmid) - 1 at vi = vmid + 0.18 V and f(0.35 V) / f(vmid) - 1 at vi = vmid - 0.18 V, with vp at 0.85 V. The gain is the central difference over vt +-0.05 V at vi = vmid, in 1/V, where a step of 0.1 V resolves about 0.04 per volt.

| Corner | Temp (C) | Band | Span up | Span down | Gain at 0.35 V | Gain at vmid | Gain at vdd - 0.45 V |
|---|---|---|---|---|---|---|---|
| tt | -40 | 15 | +26.4% | -46.0% | 0.010 | 2.592 | 0.123 |
| tt | -40 | 12 | +37.0% | -48.3% | -0.024 | 3.039 | 0.142 |
| tt | -40 | 8 | +39.0% | -48.5% | -0.025 | 3.086 | 0.146 |
| tt | -40 | 4 | +40.7% | -48.6% | -0.003 | 3.121 | 0.155 |
| tt | -40 | 0 | +40.0% | -48.6% | 0.006 | 3.119 | 0.148 |
| tt | 105 | 15 | +21.6% | -39.0% | 0.013 | 1.531 | 0.138 |
| tt | 105 | 12 | +29.2% | -41.6% | 0.010 | 1.814 | 0.166 |
| tt | 105 | 8 | +31.2% | -42.1% | 0.008 | 1.863 | 0.175 |
| tt | 105 | 4 | +32.8% | -42.3% | 0.014 | 1.908 | 0.188 |
| tt | 105 | 0 | +31.9% | -42.2% | 0.006 | 1.888 | 0.180 |
| ss | -40 | 15 | +35.5% | -40.8% | 0.003 | 3.181 | 0.179 |
| ss | -40 | 12 | +49.6% | -42.4% | -0.023 | 3.664 | 0.206 |
| ss | -40 | 8 | +51.2% | -42.5% | -0.034 | 3.698 | 0.206 |
| ss | -40 | 4 | +52.5% | -42.6% | -0.024 | 3.726 | 0.211 |
| ss | -40 | 0 | +51.8% | -42.6% | -0.002 | 3.724 | 0.208 |
| ss | 105 | 15 | +26.7% | -37.3% | 0.014 | 1.935 | 0.184 |
| ss | 105 | 12 | +36.4% | -39.5% | 0.009 | 2.256 | 0.219 |
| ss | 105 | 8 | +38.3% | -39.8% | 0.007 | 2.291 | 0.231 |
| ss | 105 | 4 | +39.8% | -40.0% | 0.012 | 2.329 | 0.245 |
| ss | 105 | 0 | +38.7% | -39.9% | 0.014 | 2.312 | 0.236 |
| ff | -40 | 15 | +20.8% | -46.6% | 0.019 | 1.914 | 0.092 |
| ff | -40 | 12 | +29.0% | -49.8% | -0.005 | 2.309 | 0.109 |
| ff | -40 | 8 | +31.2% | -50.0% | -0.015 | 2.364 | 0.110 |
| ff | -40 | 4 | +33.0% | -50.2% | 0.001 | 2.435 | 0.121 |
| ff | -40 | 0 | +32.5% | -50.1% | 0.018 | 2.442 | 0.117 |
| ff | 105 | 15 | +17.2% | -38.5% | 0.013 | 1.137 | 0.104 |
| ff | 105 | 12 | +22.7% | -41.4% | 0.012 | 1.369 | 0.123 |
| ff | 105 | 8 | +24.4% | -41.9% | 0.011 | 1.428 | 0.130 |
| ff | 105 | 4 | +25.9% | -42.3% | 0.014 | 1.469 | 0.141 |
| ff | 105 | 0 | +25.4% | -42.2% | 0.013 | 1.460 | 0.139 |

On the schematic (commit 6d9247c) the same runs over all 16 bands gave spans of +16.3 to +53.9% and -37.3 to -50.4%, the smallest up span again in band 15 at ff and 105 C. The extracted ring was measured in bands 0, 4, 8, 12 and 15 only.

## 3. Attempts

The attempts ran on copies of the schematic ring with current sensors on the rail devices, band 15 at ff and 105 C being the case to meet.

| Vt device | Give-back | Span up, band 15, ff, 105 C | Span down, worst | Finding |
|---|---|---|---|---|
| nfet_01v8_lvt w=40 l=2 | fixed path scaled by 0.61 | +9.0% (tt, 27 C) | -15.2% | the low threshold puts most of the span below vmid |
| nfet_01v8 w=32 l=0.5 | fixed path scaled by 0.52 | +14.7% | -13.3% (ss, -40 C) | short above vmid |
| nfet_01v8 w=44 l=0.5 | gate-to-vdd device to 0.5 um | +14.7% | -22.5% (ss) | a wider device only raised the frequency at vmid |
| nfet_01v8 w=88 l=0.5 | resistor to a fifth | +12.1% | -51.8% (ff, 105 C) | the ring at vmid nears its unstarved limit |
| nfet_01v8 w=9.6 l=0.15 | as at w=32 | +16.4% | -4.6% (ss, -40 C) | the threshold rises at short length and the device is nearly off at vmid when cold |
| nfet_01v8 w=38 l=0.3 | resistor to a third | +17.4% | -39.6% (ff, 105 C) | meets at ff and 105 C, not run at the other corners |
| nfet_01v8 w=56 l=0.5 | resistor to 6 um, gate-to-vdd device removed | +16.3% | -37.3% (ss, 105 C) | built, the longer channel for flicker noise and a threshold less dependent on length |

## 4. Tables and the band search

The ring tables and the temperature tables in tests/cases were remade on the extracted ring of commit ef0891b at vt = vmid (`scripts/corner_tables.py --corner C --extracted build/extracted/ring_core.spice` and `scripts/temperature_tables.py --corner C --extracted build/extracted/ring_core.spice`, one corner a process). The reach constants of the band search follow from them (band_search.reach_constants): down 21 to 25 and up 21 to 25 in 1/256, against 19 to 23 and 23 to 26 before. The search now takes the bands below at M = 4 to 8 (`python3 model/band_search.py tests/cases/ring_table_*.csv`).

| Corner | Before | After |
|---|---|---|
| tt | 7, 10, 11 or 12, 13, 14 | 7 or 8, 10, 12, 13, 14 |
| ss | 10, 12, 13, 14, 15 | 11, 12 or 13, 14, 14, 15 |
| ff | 1 or 2, 5, 8, 10, 11 | 2, 6, 8 or 9, 10, 11 or 12 |

With vt held at vmid, the temperature replay (`python3 model/band_search.py --drift tests/cases/ring_temperature_C.csv`) leaves every start at tt and ff with a positive margin at both ends (at least +0.1% at tt and +0.6% at ff), where before it gave negative margins in 2 starts at tt and 6 at ff (-0.1 to -4.9%). At ss two starts from -40 C now fall short, M = 4 in band 13 by 11.9% and M = 5 in band 14 by 7.7%, because the vt device's threshold makes the ss ring faster hot than before. Of the eight cases that the project lists as misses of the logic bench (`python3 model/run_logic_bench.py bench`), seven now pass (temperature_drift_tt_m8_from-40, temperature_drift_ff_m4_from-40 to temperature_drift_ff_m8_from-40 and coldstart_speed0.6_m8), which the bench counts as failures until the list is brought up to date, and vi_at_range_end is still missed. temperature_drift_ss_m5_from-40 fails (lock fell once from band 14, 39.7 us into the drift out).
