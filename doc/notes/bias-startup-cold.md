# Bias: start-up held at -40 C on 1.71 and 1.80 V

The first start-up circuit tied vpg to vng through the kick device while the start-up node st was high. With the supply too low for a pmos and an nmos diode in series to reach their working current, the core settled with both gates near 0.6 V and well under a microamp in each leg. At -40 C that vng lies below the level at which the sense device (w=1 l=1, gate on vng) can pull st down against its pull-up, so the kick never released and the state held itself. With tt, ss and ff devices at -40 C on 1.71 and 1.80 V, 12 us after supply ramps of 100 ns and 100 us with en following the supply and the bias loaded by both pumps, the vi window and the tracking pump, the mirrored current stayed at 0.40 to 2.2 uA, against 6.9 to 9.9 uA in the working state, with st at 1.51 to 1.67 V. On 1.89 V, and at 0 C on every supply, the bias started (development decks run by `signoff sim` on commit 9e17484, not committed).

The project's benches did not see it. The bias bench ran only at the sign-off corners, where -40 C comes with 1.89 V, the crossings left the bias bench out, and every other bench starts from an operating point with nodesets, which lands in the working state. At ss_cold the fault showed only as the tracking pump's preset not returning to vmid.

## Fix

The kick device now pulls vpg to vss. While st is high the pmos leg conducts whatever the nmos threshold, vng rises well past the sense device's threshold (to about 1.0 V for some 20 ns with ss devices at -40 C on 1.89 V) and the kick lets go. In the working state st sits at 11 to 35 mV and the operating point is unchanged (10.064 uA and 0.851 V at tt). Over tt, ss, ff and the four crossings, each at -40, 27 and 105 C on 1.71, 1.80 and 1.89 V, both starts reach the working current within 123 to 315 ns of en and within 7 to 160 ns of the end of a 1 us supply ramp (63 runs of the bias bench by `signoff sim bench/crossings.toml bias` with `--at` over both ranges, commit 9b14795). The development decks of the 100 ns and 100 us ramps with the top level's loads reach the working current 1 us after the ramp with tt, ss and ff devices and at the two crossings with the other passives, at -40 and 105 C on all three supplies.

The bias bench now runs at the sign-off corners and, with each corner's devices and passives, at -40 C on 1.71 and 1.80 V. Both starts are judged 1.0 us on, at the end of the sequencer's bias step, against a third bias held in its working state for the operating point and against 0.4722 of the supply (rows bias_start_current, bias_start_vmid and their cold forms). On the first circuit the cold rows failed at tt, ss and ff, with the current 77.4 to 94.4% below the working state's (signoff sim of the bias bench at commit 9e17484 with the earlier kick). On the present circuit both rows are met at every corner and every cold point (commit 9b14795).

The bench integrates with Gear. With trap, the probes' currents rang from one time step to the next after the kick, by 5% at ss and -40 C, and a measure of the start-up time read that as a slow creep of a microsecond or more.
