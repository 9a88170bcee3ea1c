# Tracking count timed across the clock crossing

The first flow run with the tracking logic missed setup at the slow corner by 3.475 ns in the path delay group. The worst path started at the watchdog's stopped flag (feedback domain) and ran through lock, the pulse decision and the 12-bit count's adder into the count register, 7.27 ns against the 4 ns that the crossing's maximum delay allows. The tracking had taken the logic's lock output, which the stopped flag gates without a register, as its enable. The reference domain also missed by 0.229 ns on the half-period path from the phase window's flag on the falling edge through the sequencer's mark to the window count, which had 0.044 ns in the last released run.

Fix. The tracking now takes the sequencer's registered lock and the stopped flag's first synchronized sample, and counts a pulse on the edge that ends it rather than on its decision, so that a pulse decided just before a stop, and cut whole by the flag, stays out of the count. Only the gate on the pump outputs still reads the flag directly, and that path is a level to the analog blocks. The window count forms the difference from the marked sample and from the held start before the mark arrives, and the mark only selects between them. Icarus compares it with the combinational form at 2,000 reference edges with no difference (tests/test_window_count.py). The next run met every flow row: 0.064 and 0.229 ns at the slow corner, 2.813 and 0.117 ns at the fast corner, no routing violation.

Seen in `signoff sim signoff/belq.toml flow -j 1 --out build/h/flow` on the working tree ahead of commit cebe389 (first form) and at commit cebe389 (fixed form).
