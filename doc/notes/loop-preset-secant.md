# Loop start frequency on the extracted ring at tt

The first loop bench on the extracted ring core at tt (`signoff sim signoff/belq.toml loop --corner tt`, commit 3f34488) met every row but loop_frequency_error: the ring started the whole transistor run 456 ppm fast against the 200 ppm limit.

The probe run found the ring 1604 ppm fast in the whole deck, most of it from the shorter time steps that the co-simulated logic forces. The bench corrects vi by that error over a slope, and the slope came from a secant on the last two preset runs. Those two runs stood 0.2 mV apart (vi 0.69951 and 0.69931 V), where the runs' own drift of 1 to 2.5 ppm/ns set the secant: 667,000 ppm/V against the ring's fitted 446,000 ppm/V. The probe's correction was therefore two thirds of what it should have been, and 1604 ppm times the missing third gives the 456 ppm seen.

Fix. A secant spans at least 1 mV (SECANT_MIN_V in the loop bench), and below that the fitted gain stands. On the same runs the secant then reaches back to the first preset run, 6.5 mV away, and gives 454,000 ppm/V. The ss run on the extracted ring after this change started at 23 ppm (commit dd2bfb9).
