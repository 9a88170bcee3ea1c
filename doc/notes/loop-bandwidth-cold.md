# Loop: trimmed bandwidth above 2.4 MHz at ss and -40 C

With ss devices and the ss corner's high passives at -40 C on 1.71 V, the LMS trimmed the loop to 2.625 MHz at N = 8 (pcode 12, band 12) and 2.500 MHz at N = 16 (pcode 20, band 15), against at most 2.4 MHz (signoff sim of the model bench at ss with temp=-40, vdd=1.71, commit 7e73d5d).

## Cause

The sign-sign LMS does not hold the bandwidth. Its window sum changes sign where the loop's response to a displaced edge, seven edges later, changes sign, and that point moves with the proportional path's time constant R_p C_p and with the integral gain. A least-squares fit over the 24 band fits of the model bench at eleven of the twelve crossings of -40 and 105 C, 1.71 and 1.89 V with tt, ss and ff devices (signoff sim at commit 7e73d5d, ff at -40 C, 1.89 V not yet run) gives the null's proportional gain Kv_p I_p R_p / f rising with R_p C_p to the power 0.5 and with the integral gain Kv_i I_i T / (f C_I) to the power 0.17, and the -3 dB bandwidth at a fixed code rising with the integral gain as well. With ss devices at -40 C both are at their highest: R_p C_p 26.2 ns against 20.2 ns at tt, and Kv_i / f 1.04 to 1.37 per volt against 0.59 to 0.63 at tt (fits of the runs below).

Because the sums are sums of signs, the weight g of the correlator s (x[j-3] - g x[j]) moves the null in steps only: at 12/32, 16/32 and 26/32 every trim of those fits stayed where 21/32 put it.

## Why the benches passed

- The model bench ran at tt, ss and ff only, and ss comes with 105 C.
- The model took C_p = 1 pF and C_I = 8 pF at every corner, so the MIM capacitors' corners (+12% with the high passives, -12% with the low ones) never reached it, while R_p did. With the capacitors read from the corner (commit a0610ed), the first circuit trims to 2.611 and 2.558 MHz at the ss corner itself, and the bandwidth rows at ss had been met only through this.

The trimmed bandwidth of the first circuit, with the bench's capacitors measured, is given below (signoff sim of the model bench at commit a0610ed over tt, ss and ff with temp -40 and 105 and vdd 1.71 and 1.89, and through bench/crossings.toml at tt, ff_rc_high and ss_rc_low, all with their point -40 C, 1.71 V as well). Each figure is the bench's own: both codes of the final cycle at every band the search can take, the one nearest a limit.

| Devices and passives | -40 C, 1.71 V | -40 C, 1.89 V | 105 C, 1.71 V | 105 C, 1.89 V |
|---|---|---|---|---|
| tt | 2.335 / 2.507 | 1.935 / 2.121 | 2.106 / 2.179 | 1.749 / 1.861 |
| ss | 2.808 / 2.616 | 2.518 / 2.647 | 2.611 / 2.558 | 2.246 / 2.468 |
| ff | 2.220 / 2.151 | 1.723 / 1.814 | 1.800 / 1.731 | 1.643 / 1.389 |

(N = 8 / N = 16, MHz.) tt at 27 C, 1.80 V gave 2.234 / 2.198, ff_rc_high 2.450 / 2.299 and ss_rc_low 2.273 / 2.336. At -40 C, 1.71 V ff_rc_high gave 2.542 / 2.664 and ss_rc_low 2.598 / 2.388. So the miss was not the ss cold point's alone: 9 of these 17 points missed, 8 high and ff at 105 C, 1.89 V low.

## Attempts

Each attempt ran the model's bandwidth study (`python3 model/run_model.py bandwidth --fitted`, the trim from code 16 with 24 updates, both codes of the final cycle) on the 41 band fits that those 18 runs wrote, with only the named parameters changed. Ranges are over every fit, as the bench judges them. "The fits without the capacitors" are the 27 band fits of the twelve crossings at commit 7e73d5d, before the model took C_p and C_I from the corner.

1. The integral pump's current alone, at 0.5 of the built 4.375 uA with g at its reset value 21/32: 1.201 to 2.400 MHz. A lower current takes the top down, but at ff, 105 C, 1.89 V the null at N = 16 falls with it. On the fits without the capacitors, 0.43 to 0.7 of the current with g from 12/32 to 21/32 kept that point at 1.28 to 1.33 MHz.
2. The proportional path's time constant, C_p at 0.8 of its value: 1.296 to 2.362 MHz; at 0.9 together with attempt 4's pump at 0.5 and g = 8/32, 1.482 to 2.352 MHz. On the fits without the capacitors, C_p at 0.2 and 0.35 of 1 pF stopped the dither windows in the model.
3. The correlator. On the records of the model's open-LMS null study at every code, every combination of one to three pair lags from 0 to 7 with weights in quarters from -1 to 1 was judged for its null and the bandwidth at the codes either side: at the built pump, the best kept 1.767 to 2.613 MHz. g = 0 leaves plateaus of zero sums where the LMS stops, up to 3.876 MHz.
4. The pump at 0.4 to 0.55 of its current together with g = 4/32 or 8/32, below the step at which g moves the ff nulls at 105 C up: 1.469 to 2.367 MHz at 0.4, 1.478 to 2.377 MHz at 3/7 (three units of the seven) and 1.499 to 2.400 MHz at 0.5 with g = 8/32, and 1.599 to 2.420 MHz at 0.55.

## Fix

The integral pump now has three units of 0.625 uA (1.875 uA) in place of seven, and TARGET resets to 8 (g = 0.25). The proportional path, the DAC, the correlator and the dither are unchanged. The smaller integral gain moves the loop's zero down, where the trim's null and the bandwidth both depend less on it, and g below 11/32 lets the x[j] term lift the nulls that the lowest integral gains put too low.

The model bench after the change gave, by the same runs as above at commit 7f0ab21 (the ff corner's point by `signoff sim signoff/belq.toml model --corner ff`):

| Devices and passives | -40 C, 1.71 V | -40 C, 1.89 V | 105 C, 1.71 V | 105 C, 1.89 V |
|---|---|---|---|---|
| tt | 2.275 / 2.240 | 2.161 / 2.088 | 2.089 / 2.124 | 1.865 / 1.851 |
| ss | 2.374 / 2.313 | 2.156 / 2.307 | 2.210 / 2.383 | 2.132 / 2.328 |
| ff | 1.786 / 1.746 | 1.706 / 1.697 | 1.704 / 1.636 | 1.690 / 1.483 |

tt at 27 C, 1.80 V gave 2.218 / 1.821, ff_rc_high 2.159 / 1.906 and ss_rc_low 1.786 / 1.838, and at -40 C, 1.71 V ff_rc_high 2.193 / 2.309 and ss_rc_low 2.217 / 1.933. At tt, ss, ff and at ss, -40 C, 1.71 V the bench's other rows stay met: jitter 4.06 to 6.27 ps, lock 31.85 us, one null crossing, no unlocked cold start, track_phase_hit 7.8 to 12.8 ps. The drifted bandwidth, a listed miss, moved from 3.10 / 3.35, 4.21 / 4.21 and 1.17 / 1.22 MHz at tt, ss and ff (first circuit, capacitors measured) to 3.14 / 3.19, 3.67 / 4.05 and 1.14 / 1.12 MHz; at ff N = 16 that is 8% lower. The loop bench at tt met every row, with static phase 10.9 ps and lms_sign_errors 0 (`signoff sim signoff/belq.toml loop --corner tt`, commit 7f0ab21).

## Still missed

ff devices with the low passives at 105 C on 1.89 V still trim below 1.6 MHz at N = 16: 1.483 MHz at the lower code of band 11's final cycle (20 / 21), against 1.389 MHz on the first circuit. There the integral gain is the lowest of the ranges (Kv_i / f 0.19 per volt in band 11), so the null sits low, and no attempt above lifted it without taking ss above 2.4 MHz. It stands in the pending list with this figure.

At five points the model bench stopped after its bandwidth study, so its other rows have no figure there: with tt, ff and ff_rc_high devices at -40 C, 1.71 V the tracking step scales the corner's track table by 2.1 to 2.3 and its band 0 falls below zero, and at ss, -40 C, 1.89 V and tt, 105 C, 1.89 V the jitter estimate's reference deck found ref_in rising before the detector's path had switched. These are limits of the bench away from its corners, on the pending list too.
