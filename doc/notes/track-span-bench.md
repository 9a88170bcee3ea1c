# Track span bench and track tables

## 1. What the bench runs

The tracking path must move the ring by at least +16% and -10% about its frequency at vt = vmid, with vi at the window's 3-sigma edges, in every band the search can take, at every corner and at both temperature ends (design review R24). The bench track (scripts/track_span.py) measures that alone, so that it stays a short bench.

The bands come from the band search's replay (model/band_search.py) on the corner's temperature table at each end, at M = 4 to 8 and over every count phase. Each end is replayed twice, with vi preset at the table's own 0.85 V, as the logic bench replays it, and at vmid with vp resting there, as the chip presets it, and the bench takes the union. On the tables taken at vt = vmid the second preset adds bands at ff only (section 2).

Every band then gets four runs of the vco bench's deck at the corner's process and supply, with the temperature end set by a .temp line after signoff's header. The bench checks in each log that every analysis ran at that temperature.

| Run | vi | vt |
|---|---|---|
| upper edge, reference | vmid + 0.18 V | vmid |
| upper edge, top | vmid + 0.18 V | vdd - 0.45 V |
| lower edge, reference | vmid - 0.18 V | vmid |
| lower edge, bottom | vmid - 0.18 V | 0.35 V |

vp rests at 0.85 V as in the tables, and vmid is the bias block's share of the supply (0.850, 0.8075 and 0.8925 V at tt, ss and ff). A point at vt = vmid takes its window from the temperature table, and a point at an end of vt starts from the frequency just measured at vmid, so no point runs a wide search window.

The bench prints the figures below, and writes every point to track_span_CORNER.csv in its folder.

| Figure | Meaning |
|---|---|
| span_up_pct | least rise from vt = vmid to the top, percent of the frequency at vmid |
| span_down_pct | least fall from vt = vmid to the bottom, as a positive percentage |
| span_up_band, span_up_temp_c | band and temperature end of the least rise |
| span_down_band, span_down_temp_c | band and temperature end of the least fall |
| gain_max_per_v | largest (1/f) df/dvt between a vt end and vmid, f at vmid |
| bands, points | band and temperature pairs, and ring runs |

## 2. Figures

The bench was run at each corner with `signoff sim signoff/belq.toml track --corner X -j 1 --out build/h/track_X` at commit 5dad0e8, on the extracted ring of layout commit b764010 (vi devices narrowed, resistor widened), two runs at a time. The temperature tables were still those of commit 2c74d83, taken at vt = vmid on the ring of layout commit ef0891b, so the bands are those the search takes on that ring. Both rows are met at every corner.

| Corner | Bands at -40 C | Bands at 105 C | span_up_pct | span_down_pct | gain_max_per_v | Points | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 8, 11 to 14 | 7, 10 to 14 | 26.57 (band 14, 105 C) | 36.91 (band 14, 105 C) | 0.947 | 44 | 1.28 |
| ss | 12 to 15 | 11 to 15 | 30.81 (band 15, 105 C) | 34.29 (band 15, 105 C) | 1.338 | 36 | 1.07 |
| ff | 1, 2, 5, 6, 8 to 12 | 2, 3, 6, 8 to 12 | 24.91 (band 12, 105 C) | 38.39 (band 12, 105 C) | 0.874 | 68 | 2.72 |

At every corner the span is least at 105 C and in the fastest band taken. Over the bands the rise runs from 26.6 to 47.4% at tt, 30.8 to 60.5% at ss and 24.9 to 39.7% at ff, and the fall from 34.3 to 47.4%. Each CPU figure is the bench's own cpu_minutes. At ff the chip's preset at vmid adds bands 1 and 5 at -40 C and band 11 at 105 C to the table's own preset, 12 of the 68 points, and at tt and ss it adds none.

The earlier ring of layout commit ef0891b gave, in the same bands, 23.31, 26.79 and 22.76% up and 39.51, 37.21 and 41.40% down at tt, ss and ff (commit 9936954, 1.33, 0.97 and 3.11 CPU minutes), and 23.32, 26.78 and 22.78% up on the temperature tables taken before the ring had its vt device (commit 4a2e1d8).

The frequency of one point moves by up to about 0.1% with its time step and window (23.26 and 23.32% for the least rise at tt on the same ring and tables, from the windows of commits 6728d34 and 4a2e1d8), because each point is measured over four cycles at 50 steps a cycle, as in the vco bench.

gain_max_per_v is a secant from vmid to an end of vt at a window edge. The track tables show that the gain near vmid is steeper: at vi = vmid, vt from vmid to halfway to the top moves band 7 by 2.35/V at tt, 3.66/V at ss and 1.60/V at ff, all at -40 C, in units of the frequency at vmid. The tracking pump's step must be sized from the tables, not from this figure.

## 3. Track tables

`make track-tables` (scripts/track_tables.py) writes tests/cases/ring_track_{tt,ss,ff}.csv from the extracted ring. Every band runs at vi = vmid with vp at rest, at five levels of vt (0.35 V, halfway to vmid, vmid, halfway to vdd - 0.45 V and vdd - 0.45 V), at -40 and 105 C and at the corner's own temperature. The runs share the track bench's deck, windows and temperature check.

The tables of commit 26a2bd8 were written on the extracted ring of layout commit b764010, one corner a process with the commands of `make track-tables` (`scripts/track_tables.py --corner X --extracted build/extracted/ring_core.spice`), two at a time. They took 9.07, 5.37 and 6.87 CPU minutes at tt, ss and ff (240, 160 and 160 points), 21.3 in all. At ss and ff the corner's own temperature is one of the ends, so those tables hold two temperatures.

Below vmid the ring hardly moves at the slow corner when cold: at ss and -40 C, band 0 runs at 90.43 MHz at vt = 0.35 V and 90.76 MHz halfway to vmid, then 130.81 MHz at vmid and 237.02 MHz halfway to the top, so the vt device there conducts little below vmid.
