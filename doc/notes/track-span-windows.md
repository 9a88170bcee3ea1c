# Track runs: a window too narrow for the cold slow ring

## 1. Failure

The first run of the ss track table (`scripts/track_tables.py --corner ss --extracted build/extracted/ring_core.spice`, commit 6728d34) stopped with "49.2 steps a cycle at (-40, 14, 0.8075, 1.0337)". A point at an end of vt took its step from the frequency just measured at vt = vmid with a highest share of 1.6, and vt moved the ring by more than that. At ss and -40 C, in the tables of commit 1a32153, band 0 runs at 133.91 MHz at vt = vmid and 238.59 MHz halfway to the top (1.78 times), and band 14 at 1.63 times. The track bench's runs were exposed in the same way, because its rise at the upper vi edge reached 51.8% there against the 60% that the window allowed. On the fall side the window's lowest share of 0.6 left only about seven measured cycles for a fall of 50%.

## 2. Fix

From commit 4a2e1d8 a point at an end of vt starts from the ratio that an earlier band at the same temperature and vi measured for the same step in vt, with a window of 0.85 to 1.2. The first band of a run has no such ratio and takes a wide window, 0.95 to 2.0 upward and 0.4 to 1.05 downward. The tables of commit 1a32153 and the track bench's runs of commit 9936954 ran with these windows without a failed point.
