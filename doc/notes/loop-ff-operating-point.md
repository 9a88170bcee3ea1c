# Whole-deck operating point at ff on the extracted ring

The loop bench at ff on the extracted ring core (`signoff sim signoff/belq.toml loop --corner ff`, commit 7e04513, output buffer of commit 7eef584) ran its first preset run for over 25 CPU minutes without leaving the operating point. ngspice reported that dynamic and true gmin stepping failed, that source stepping failed on a singular matrix at xtop.xbias.vref, and then started the transient operating point.

The same deck converged by true gmin stepping with the old output buffer and the extracted ring, and with the new buffer and the schematic ring (runs of the saved deck outside the bench). The ring has no stable operating point, only the one with all eight nodes equal (0.978 V at ff, 0.517 vdd, read from the converged deck), and the combination of the two changes left Newton's method unable to find it. A .nodeset on the eight ring nodes did not help.

Fix. The whole deck's first preset run holds the eight ring nodes at 0.52 vdd by initial condition for its operating point (pfd_start in the loop bench, RING_START). True gmin stepping then completed, and the loop bench at ff met every row (commit c62b72e, and the CI run of commit 933c686).
