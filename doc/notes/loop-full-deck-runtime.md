# Run time of the whole transistor loop

The whole loop deck (every block on transistors, four clock-tree loads, the logic through d_cosim) runs at 25 ps steps. A run of 3 us at tt was stopped by its time limit after 55 CPU minutes, and 0.2 us took 242 s at tt and 172 s at ss of wall time on a loaded machine. The 16-cycle runs of the loop bench took 14.9 CPU minutes a microsecond at tt and 11.3 at ss. A settled run of about 4 us therefore needs far more than the 20 minutes a corner that the loop bench may take, and the bench uses the two-run form at every corner: a 4 us settling run with the ring and divider replaced by a fitted phase integrator, and 16 cycles of the whole transistor loop.
