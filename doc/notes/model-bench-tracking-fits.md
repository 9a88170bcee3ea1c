# Tracking fits in the model bench

The model bench fits the tracking path at the corner with three short runs besides its ring fits. Two of them failed or cost too much in their first form.

## 1. The window deck's figures

The vi window deck was first run through `spice.run`, as the pump's and the detector's decks are. At tt (`signoff sim signoff/belq.toml model --corner tt`, on the code of commit 25c1180 before its fix) it stopped with "figure vi_edge printed twice with different values".

Cause. The deck's bisection repeats its measures on every trial, and ngspice prints each measure as `name = value`. `spice.run` refuses a figure printed twice with different values, because a search would otherwise hand back whichever came last.

Fix. The model bench runs the deck itself and reads only `low_error_mv` and `high_error_mv`, each of which must be printed exactly once (`model_bench.window_figures`). A missing, repeated or garbled threshold fails the bench, and an `error` line from the deck fails it as `spice.run` would.

## 2. The pump's step run

The pump bench's step run replaces each ring core on vt by its vt capacitance, which the bench takes from its leakage run at 105 C with twelve ring cores at their operating point. Run from the model bench at tt (scratch runs on the netlists of `signoff sim signoff/belq.toml model --corner tt`), the leakage run took 1.01 CPU minutes and the step run 0.14. With the model bench at 4.4 CPU minutes at tt and 5.7 at ff, the leakage run would have taken ff past its 7 minutes.

Fix. The model bench runs the step run alone, with no ring capacitance on vt. The ring core adds 0.12 to 0.25 pF to the pump's 20 pF over vt's range, so each step is about 1% larger than on the ring. At tt the step at vt = vmid read 0.04053 mV up and 0.04404 mV down without the rings, against 0.04010 and 0.04358 mV with them, 1.1% more in both directions. The larger step can only raise the phase excursion of a pulse.
