# Watchdog delay in the reference stop cases

The first limit for lock falling after a stopped reference was 160 ns from the last rising reference edge: one missing reference period and seven feedback cycles of 20 ns (two synchroniser stages, four idle cycles, one for the reference-domain flag). The logic took 158 and 164 ns with the reference held low (ff at M = 4, ss at M = 8) and 139 ns held high.

The watchdog counts falling reference edges. Held low, the last one comes half a period after the last rising edge, and the feedback domain takes three stages (meta, seen, last) before it sees the change stop, then four idle cycles. That is 10 + 3 x 20 + 4 x 20 = 150 ns at the earliest, and up to one feedback cycle more depending on where the feedback edges fall. The limit is now one reference period and eight feedback cycles (180 ns), which holds the logic to the four idle cycles of the architecture with its three-stage synchroniser and no slack beyond one cycle.

The same first run ended 60 us after the release, before the relock that follows the 5 us stop (about 64 us), so those cases read as "no relock". The stop cases now run to 90 us.

Seen in `python3 model/run_logic_bench.py bench` on the first sequenced logic.
