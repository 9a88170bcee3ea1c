BELQ loop preset phase, codes and control voltages held
* ============================================================================
* tb_loop_preset.spice        Preset phase that starts the loop runs
* ============================================================================
* The logic's outputs sit at their preset levels and vi and vp are held by
* the runner's includes. Parameters: tref, tstop, tsnap, maxstep, tprint.
* The rawfile keeps every node at three points from tsnap to tstop (tprint is
* half the window), and the edges are written at full resolution first.

* KLU gives the preset runs the same time points as the default solver at
* about 60% of its CPU time. With the co-simulated logic, as in the probe,
* it took about 10% longer over the same steps, so tb_loop.spice keeps the
* default solver.
.options method=trap klu
.tran {tprint} {tstop} {tsnap} {maxstep}
.control
set num_threads=1
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata preset.txt v(ref) v(fb) v(ck_t)
linearize
set filetype=ascii
write preset.raw
.endc
.end
