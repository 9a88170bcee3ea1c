# Divider testbench start-up and clock source

The first version of tb_divider started from an operating point. The prescaler's state node and the counter's slave nodes float while the clock is low, and ngspice reached the operating point only after its dynamic gmin stepping had failed and true gmin stepping had taken over. The deck runner treats that warning as a failed run. The testbench now ramps both supplies from zero in 1 ns and runs the transient with uic, which also exercises the counter's start from an arbitrary state. The measurements begin at the fourth rising edge of fb.

At fin = 1.5 GHz (ss, m = 9) the transient stopped at 65.5 ns with a time step of 1.7e-23 s at a breakpoint of the 50 Ohm clock source, whose period of 666.67 ps is not a whole number of femtoseconds. A run at 1.4999 GHz completed. The source period is now rounded to a 1 fs grid, and the ratio is computed from that rounded period.
