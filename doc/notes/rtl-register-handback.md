# BAND and PCODE writes that hand the choice back

A write of BAND or PCODE used to load its value whatever the override bit, so handing the band back to the search with BAND = 0x00 applied band 0 at once. In lock at tt, M = 8, band 14 and pcode 16, the next window counted far below 32, lock fell and the sequence searched again. PCODE = 0x00 set code 0, where the loop has no phase margin. The logic bench cases handback_band_m8 and handback_pcode_m8 failed on the register block of commit dd65ae6 ("lock fell 1 times after the write" and "pcode 0 after the write, 16 in an undisturbed start").

A write now loads the band or the code only with bit 7 set, and with bit 7 clear it changes the override bit alone. Both cases then pass: lock stays high, loss_of_lock stays low, and band and code keep their values.

A first form kept one exception: in manual mode (CTRL.auto clear) every write loaded, because the loop bench's LMS sign runs wrote their start code to PCODE with bit 7 clear in manual mode. That left the hazard of the failing case in manual mode, where PCODE = 0x00 still set code 0. In manual mode the LMS runs whatever the override bit, so the rule now holds in every mode, and the LMS sign runs and the model's studies write BAND and PCODE with bit 7 set. The model's studies used to write BAND and PCODE before CTRL, while the auto sequence of the reset value was still on, so every study ran at pcode 16 and band 8 (tests/test_model_loop.py failed its window sums at pcode 12 and 20). They now write CTRL first, and three study runs (pcode 12 with the dither, the LMS from pcode 16, and band 5 at pcode 9 with M = 6) gave cycle records identical to those of the model at commit dd65ae6. The co-simulation test's register writes (tests/cases/model_cosim_plumbing.spice) set the bit too.

Seen in `python3 model/run_logic_bench.py bench --case handback_band_m8 --case handback_pcode_m8` on a copy with the old register block, in the whole bench on commit fbfeb0d, and, for the rule in every mode, in the logic bench, the unit tests and the loop bench at tt (LMS sign runs) on commit 0444074.
