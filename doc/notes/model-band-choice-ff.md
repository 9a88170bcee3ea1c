# Model bench band at ff on the extracted ring

The model bench at ff on the extracted ring (`signoff sim signoff/belq.toml model --corner ff`, commit 7e04513) missed bandwidth_n16: 1.594 MHz against 1.6 MHz. It had fitted the loop in band 12, the band nearest 800 MHz by frequency ratio at the preset (848.7 MHz, 6.1% fast), where the lock vi is 0.69 V and Kv_i/f only 0.33 /V. The logic's band search weighs a fast count error by 5/4 (design review R12), and its cold start on the same table took band 11 (749.9 MHz, 6.3% slow), where the loop locks at 0.99 V with Kv_i/f of 0.45 /V.

Fix. The benches take the band by the search's rule, a fast error weighted 5/4 (nearest_band in the VCO sweep), and the model bench prints a note when its cold start searched another band. At ff N = 16 the bench then fits band 11 and gives 1.60 MHz (CI run of commit 933c686), met with no margin to spare.

Still open. The rule is applied to frequencies, and the logic counts whole cycles. At ff and M = 4 the cold start took band 1 where the fits used band 2 (note in the same CI run), so the N = 8 bandwidth at ff is judged one band off the product's. The bench should take its band from the cold start (pending key model_band_choice).
