# Band choice on one count

The band search counted 32 reference cycles a step, so one count was 3.1% of the target, and it weighed a fast count error by 5/4 against a slow one. On the extracted ring's ff table at M = 8, band 11 counts 30.00 and band 12 counts 33.95 at the vi preset. A reading of 34 kept band 11 and a reading of 33 took band 12, where the loop locks at vi = 0.67 to 0.77 V with Kv_i/f of 0.33 /V and the model bench trimmed N = 16 to 1.594 MHz (design review R16). A replay of that rule over every count phase also gave band 5 or 6 at ff and M = 5.

The search now counts 64 cycles a step (1.6% a count) and scores each tried band by the margin that it keeps at the target on its tighter side, from its own reach down to vi = 0.5 V and up to vi = 1.2 V. The reach table is built into the RTL from the nine ring tables (tt, ss and ff at -40 C, at the corner's own temperature and at 105 C), the least of the nine for each band. At ff and M = 8 every count phase now gives band 11, which keeps 8.0% at -40 C against 4.6% for band 12. A ring 2 to 3% slower than the ff table takes band 12, where both bands keep about the same margin.

Three targets still fall where two bands keep nearly the same margin, and both remain possible: tt at M = 6 (band 11 keeps 5.9%, band 12 7.1%), ss at M = 4 (band 10 5.0%, band 11 7.8%) and ss at M = 6 (band 13 5.1%, band 14 6.5%). The bandwidth must hold in both bands of each pair.

The longer windows add 128 cycles to the search, and the cold starts lock 31.85 us after reset release at every corner and M, against 29.29 us before and the limit of 40 us. The score's multipliers take the logic from 1250 cells (11791 um2) to 1800 cells (16179 um2) in `make synth` at tt. The reach fields are 5 bits wide, and the products are formed as 256 c plus or minus c times the reach, which saved 251 cells against 8-bit fields multiplied as 256 minus the reach.

The bands are listed by `python3 model/band_search.py tests/cases/ring_table_*.csv`, the replay of the RTL's decision, and the logic bench checks that each corner's cold start ends on one of them (`python3 model/run_logic_bench.py bench`, commit 23fb378).

The model bench presets vi to the bias's own vmid, which it measured at 0.893 V at ff, and vp rests there too. The ring then runs 2.4 to 2.6% faster during the search than at the tables' 0.85 V, and the model bench's cold starts at ff took bands 1, 5, 8, 10 and 11 at M = 4 to 8 (`signoff sim signoff/belq.toml model --corner ff`, commit 479b2a6). The replica takes the preset and the rest level of vp as arguments, `search_bands(table, m, preset_vi, rest_vp)`, and gives the same five bands for vmid = 0.893 V. The reach table assumes the preset at 0.85 V. From 0.893 V band 11 at ff reaches 11.3% down and 13.5% up, against 9.9% and 15.2% from 0.85 V, so its score understates the reach down and overstates the reach up by about 1.5% each.
