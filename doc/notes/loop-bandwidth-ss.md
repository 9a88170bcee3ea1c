# Trimmed bandwidth above 2.4 MHz at ss

With the ring gains taken at the operating point, the model bench fitted at ss trims to 2.56 MHz at N = 8 (pcode 16) and 2.58 MHz at N = 16 (pcode 18), above the specification's 2.4 MHz. At tt it trims to 2.24 and 2.22 MHz, and at ff to 1.82 and 1.66 MHz.

The cause is the ring's convex tuning curve. At ss the band that reaches 800 MHz needs vi near 0.92 V, where the integral gain is about 0.7 f per volt against the plan's 0.38. The integral path then adds bandwidth that the proportional trim does not take back: the LMS null follows the proportional path's share of the loop, and at ss it even moved the code up. The fix belongs in the ring (a linear vi path, for example nfet_01v8_lvt or a level shift on the vi device, so that the integral gain stays near the plan) or in the trim target. Neither is done in this first cut, and the rows stay open. Seen in the model bench (`scripts/belq_bench.py model`) at ss, fitted from the schematic block benches.
