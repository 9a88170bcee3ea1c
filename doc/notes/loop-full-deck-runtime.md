# Run time of the whole transistor loop

The whole loop deck (every block on transistors, four clock-tree loads, the logic through d_cosim) runs at 25 ps steps. A run of 3 us at tt used @FULL@ of CPU time, and 0.2 us took about 4 minutes at tt and 3 minutes at ss of wall time on a loaded machine. A settled run of about 4 us therefore needs far more than the 20 minutes a corner that the loop bench may take, and the bench uses the two-run form at every corner: a 4 us settling run with the ring and divider replaced by a fitted phase integrator, and 16 cycles of the whole transistor loop.
