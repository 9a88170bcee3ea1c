BELQ loop preset phase, codes and control voltages held
* ============================================================================
* tb_loop_preset.spice        Preset phase that starts the loop runs
* ============================================================================
* The logic's outputs sit at their preset levels and vi and vp are held by
* the runner's includes. Parameters: tref, tstop, tsnap, maxstep.

.options method=trap
.tran {maxstep} {tstop} {tsnap} {maxstep}
.control
set num_threads=1
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata preset.txt v(ref) v(fb)
set filetype=ascii
write preset.raw
.endc
.end
