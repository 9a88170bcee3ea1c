# Gray count sampled on the rising reference edge

As a candidate for the planted logic fault, the window counter's Gray sample was moved from the falling to the rising reference edge, where the feedback edge also falls in lock. On the logic bench this failed one case of 57 (calibration_fails, whose weak proportional gain leaves the phase wandering through zero, so a check window read 31 or 33 and the loop never locked). Every other case passed, because the model's edges are exact events: with a steady phase offset the sample sees the same side of the feedback edge at both ends of a window, and the count stays 32. In the chip the same slip would sample a counter in mid-transition, which the model does not show.

The logic bench therefore catches this slip only through the phase wander of one case. The planted fault was first the swapped reach weights of the band search, which failed eleven cases at a reach ratio of 9/4. At the ratio of 5/4 that the linearised ring takes, the swapped weights fail no case, so the planted fault is now a freeze register that takes the code after every LMS update (case freeze_update_count fails). Both were run on copies of the project with `python3 model/run_logic_bench.py bench`.
