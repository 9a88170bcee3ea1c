# Tracking pump bench: ngspice's charge tolerance is larger than a pulse

A pulse of the tracking pump carries about 4 fC into 16 pF. ngspice's default charge tolerance (chgtol) is 10 fC and its current tolerance 1 pA, so the time step was not held to the pulse's charge. The bench's step run without options gave 2.084 and 2.027 mV for eight down pulses at the two lowest vt positions at tt, against 2.004 to 2.008 mV at the other three, a down step 4% high at vt = 0.35 V. The run also printed vt itself with six digits, which at 1.35 V leaves 10 uV, 0.5% of a burst.

Fix. The step run sets `.options abstol=1e-15 chgtol=1e-18`, and the burst moves are taken in mV inside ngspice before they are printed. The same position then gives 2.0025 mV, and the five positions agree within 0.6% (scripts/track_pump_bench.py at tt, commit 15aa621).
