# vi window: offset of the first preamplifier

The first preamplifier (nfet pair w=4 l=1, 100 kOhm loads, StrongARM pair w=1 l=0.5) met every figure without mismatch, but ten mismatch samples at tt gave the lower threshold's mean plus 3 sigma at 33.3 mV and the upper one's at -16.9 mV, against 30 mV before the supply's 7.5 mV at ss and ff (block of commit ba83af4, `signoff sim signoff/belq.toml vi_window --corner tt --samples 10 -j 2` with the bench of commit 0d9c479). The loads dropped only about 0.16 V at balance, an estimated gain near 4, so the StrongARM's own offset reached vi almost unreduced, and the small pair added its own.

The pair is now w=8 l=2, the loads 240 kOhm (about 0.4 V drop, a gain of about 8), and the StrongARM pair w=2 l=0.5. The same run gives -9.7 to 15.2 mV and -10.6 to 11.3 mV at tt, and the worst of all corners is 24.2 mV at ss (commit 0d9c479, note "vi window comparator").
