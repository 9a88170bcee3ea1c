# Proportional pump compliance in the model

The first cold start on the measured typical table (M = 8, band 12) walked pcode from 16 to 31 in one code a window and failed calibration, and the straight-line ring with nominal gains did the same, while the bandwidth study trimmed the same gains to code 16. The window sum stayed at +1.375 from code 18 upward, so the correlator read "slow" at every code.

The cause was the model, not the logic. The proportional pump's compliance had been taken as a limit on its target, vmid + I R_p, which is 1.73 V at code 20 and was clamped to 1.6 V. vp only rises by about 0.1 V in a 2.5 ns dither pulse, so the real pump never reaches its limit there, but the clamped target cut the kick of every pulse above code 17 by up to 15%. The loop looked slower at each higher code, and the LMS chased it to the rail.

vp now follows its exponential toward the full target until it reaches vp_min or vp_max and holds there, which is what a current source out of headroom does. The integral pump stops at vi_min and vi_max in the same way. After the change the cold start trims to a one-code cycle (16 and 17 on the typical table with the model's 5 uA integral pump, 14 and 15 with 2.5 uA, 15 and 16 on the straight line) and the studies' figures are unchanged, because the limits apply only in a cold start by default.

Seen with `python3 model/run_logic_bench.py coldstart --table tests/cases/ring_table_tt.csv --m 8`, with and without `--param ii=2.5e-6`.
