# vi window: latch kick on the loop filter

The first cut of the window comparator put vi straight on the input pair of each StrongARM latch (nfet w=4 l=1, two gates on vi). With vi on 7.9 pF through 1 MOhm, the bench measured a kick of 2.6 mV at vi = vmid and 3.4 mV at the upper threshold at tt (`signoff sim signoff/belq.toml vi_window --corner tt -j 1` on that cut, which was not committed), against about 1 mV. Most of it came at the falling clock edge, when the tail turned off and the channel charge of both input devices (estimated at about 14 fC each) left their gates.

Each comparator now has a continuous preamplifier in front of its latch, so vi sits on a gate whose bias does not follow the clock. The kick fell to 0.14 mV with the first preamplifier (commit ba83af4) and is 0.20 to 0.33 mV on the present one at tt, ss and ff (commit 0d9c479).
