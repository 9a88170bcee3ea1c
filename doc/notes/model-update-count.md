# Calibrations of 23, 24 and 25 updates in one model build

The update count is a parameter of belq_logic. Three instances of the logic in the model top, with 23, 24 and 25 updates and one chosen at run time, raised the build from 35 to 80 CPU seconds, well over the logic bench's budget of about one CPU minute. The model now keeps one instance and, for a run with `+updates`, forces the sequencer's end-of-calibration strobe to the LMS update whose count matches, which is the strobe a logic built with that count would make.

The forced strobe is seen one reference cycle after the product's own: with 24 forced updates the sequence leaves calibration at cycle 1156 where the product leaves at cycle 1155, with the same updates and the same frozen code. The logic bench's case therefore runs 23 and 25 forced and 24 as built.

Seen with `+updates=23`, `24` and `25` on the typical table at M = 8.
