# Power-on reset of the logic in the model

Verilator starts every flop at zero. The logic's reset synchroniser output then starts low with no falling edge, so no flop with an asynchronous reset is cleared until its own clock runs while reset is low. In the first cold start the counter loaded modulus 0 (the counter assertion stopped the run at 2 ps), because mod is set on the falling reference edge and the ring ran before the first one.

Building with `--x-initial-edge` gave the reset its edge but also fired the model's own edge processes at time zero, so every study record started one reference cycle later and the step study's offsets moved. It was dropped. The cold start now forces the logic's two internal resets high for half a picosecond at time zero, releases them and then takes rst_n low, so the synchronisers clear and their outputs fall, and every flop is cleared as the asynchronous reset does in the chip, whether or not the reference runs. The studies do not use this path.

The synchroniser also holds the registers in reset for two reference edges after rst_n rises. A MODULUS write on the second edge after the release was lost, and every cold start at M = 4 to 7 searched and locked for M = 8. The cold start now counts cycles from the edge at which the synchroniser releases the logic (cycle 0), so cycle 1 is the first that takes a write, and the write of M goes there.

Seen in `python3 model/run_logic_bench.py bench` on the first sequenced logic.
