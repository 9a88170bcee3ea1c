# vi window: operating point error in mismatch samples

In the first mismatch run of the window bench, 6 of 10 samples at tt gave no value (block of commit ba83af4, `signoff sim signoff/belq.toml vi_window --corner tt --samples 10 -j 2`). ngspice printed "out of range for ^" in the body expression of a string resistor (xr_low2), and any ngspice error voids a run. The first Newton step of the operating point left a singular matrix at a string node, the next solution put about 1e181 V across the resistor, and its voltage coefficient term overflowed. Gmin stepping then found the correct point, so the figures themselves were sound.

The bench sets `.option noopiter`, which goes straight to gmin stepping. Every sample at tt, ss and ff has run without an error since (commit 0d9c479).
