# d_cosim with fewer outputs than the wrapper

With lock and loss_of_lock added, belq_cosim drives 18 outputs. A deck that still lists the 16 outputs of the first release gets the warning "mismatched XSPICE/co-simulator output counts: 16/18" and every output at 0, so mod, band, pcode, preset and bias_en are all low. The loop deck's output list must name 18 nodes, with dout[17] (lock) and dout[16] (loss_of_lock) ahead of the first release's 16. With 18 nodes and CONTROL_RESET = 1, the outputs read mod 8, band 8, pcode 16, preset 0 and bias_en 1 from 1.5 ns on, as before. Seen in a digital-only ngspice 45 run of the library built as the loop deck builds it.
