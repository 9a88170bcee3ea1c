# Ring frequency drift read as a loop gain error

The whole transistor loop fell to 37% of the step in 0.77 to 0.84 of the model's time and undershot to about -440 ps where the model reached -130 ps. The cause is a ring whose frequency was still rising when the loop started, not a loop gain error.

The old preset started the ring from the deck's operating point, took the frequency error from one feedback period 25 to 45 ns later, corrected vi by it, and started the loop about 50 ns after the ring had started. A free run of the whole deck at tt (band 12, vi and vp held, 400 ns, schematic netlists, ring core as of commit c30a6ff) shows the ring's frequency over 16-period blocks:

| Time after start (ns) | Error against 800 MHz (ppm) |
|---|---|
| 6 | -13300 |
| 46 | -10310 |
| 107 | -9470 |
| 208 | -8850 |
| 369 | -8360 |

The ring speeds up by about 25 ppm/ns at 50 ns and still by about 2.5 ppm/ns at 370 ns. Over the 0.32 us of the old whole transistor run the ring therefore gained 0.2 to 0.4% on the frequency its preset had set, which is the error that reproduces the failing responses in the loop model (0.3% fast gives an RMS difference of 21.7%, a 37% time ratio of 0.66 and an undershoot of -378 ps at tt).

The drift comes from the open band switch nodes (design review R14). In band 12 the nodes behind the open switches of bits 2 and 3 swing from about -0.5 V to 1.05 V with the ring, and their mean level moves over hundreds of nanoseconds as the switch junctions pump charge onto them. A lower node lets the open switch conduct at the bottom of each cycle and load the ring.

The loop bench now reads the ring's frequency from ck_t edges over at least 20 ring periods in its preset, as a straight line through the periods, so that a drifting ring is read where it is at the end of the window. Each preset run carries on from the state of the one before, so the ring keeps its history. It prints the error over the ring periods of the whole transistor run before its first reference edge (loop.freq_error_start_ppm) and over its last four reference cycles, less the fitted gains times the moves of vi and vp (loop.freq_error_end_ppm), and the model is started with the start error. The drift itself went away with the ring repair for R14: at tt and ss the first preset run now shows under 0.01 ppm/ns.
