# Loop start with the logic's outputs at zero

The first transistor loop runs at tt lost vmid (0.85 V to 0.31 V) and vi (0.75 V to 0.31 V) within 40 ns of the start.

Two faults added up. The co-simulated registers are reset asynchronously, but Verilator saw no falling edge on a reset that was already low at time zero, so the registers kept zero until the first reference edge: CTRL.enable was 0, the bias was off and preset held vi at a collapsing vmid. With `--x-initial-edge` on the vlnggen build, the low reset at time zero counts as an edge and the registers take their reset values at once.

Even then, d_cosim's outputs are zero at the operating point and reach their reset values only after the first time step, so every logic-driven input of the analog blocks starts at zero. The loop bench now starts from a preset phase in which sources hold the logic's preset levels and vi and vp are held, and it carries the state of every node into the loop run. Seen in the loop bench at tt, schematic netlists.
