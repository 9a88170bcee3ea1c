# Model bench band at ff on the extracted ring

The model bench at ff on the extracted ring (`signoff sim signoff/belq.toml model --corner ff`, commit 7e04513) missed bandwidth_n16: 1.594 MHz against 1.6 MHz. It had fitted the loop in band 12, the band nearest 800 MHz by frequency ratio at the preset (848.7 MHz, 6.1% fast), where the lock vi is 0.69 V and Kv_i/f only 0.33 /V. The logic's band search weighs a fast count error by 5/4 (design review R12), and its cold start on the same table took band 11 (749.9 MHz, 6.3% slow), where the loop locks at 0.99 V with Kv_i/f of 0.45 /V.

Fix. The benches take the band by the search's rule, a fast error weighted 5/4 (nearest_band in the VCO sweep), and the model bench prints a note when its cold start searched another band. At ff N = 16 the bench then fits band 11 and gives 1.60 MHz (CI run of commit 933c686), met with no margin to spare.

Still open. The rule is applied to frequencies, and the logic counts whole cycles. At ff and M = 4 the cold start took band 1 where the fits used band 2 (note in the same CI run), so the N = 8 bandwidth at ff is judged one band off the product's. The bench should take its band from the cold start (pending key model_band_choice).

Judged bands. The model bench now fits and judges the bandwidth at every band of a list, `judged_bands(table, n)` in scripts/model_bench.py. Each band gets its own operating point, pumps and trim, and prints `bw_n16_band11_mhz` and the like; `bw_n8_mhz` and `bw_n16_mhz` are the band nearest a limit. The first band of each list also carries the null, the cold starts' pump fits and the jitter estimate. The list still holds the one band that nearest_band gives, until a replica of the logic's search can name every band the search may take (design review R16). A second band costs its fits alone, about 0.25 CPU minutes at ff, not a second grid. In a run with two bands a list, band 12 at ff and N = 16 trimmed to 1.590 MHz (note "CPU time of the model and vco benches").
