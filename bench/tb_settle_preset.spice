BELQ settling run preset phase, codes and control voltages held
* ============================================================================
* tb_settle_preset.spice      Preset phase that starts the settling runs
* ============================================================================
* The logic's outputs sit at their preset levels and vi and vp are held by
* the runner's includes. Parameters: tref, tstop, tsnap, maxstep, tprint,
* and those of the circuit. The rawfile keeps every node at three points
* from tsnap to tstop (tprint is (tstop - tsnap) / 2).

* The operating point goes straight to gmin stepping (noopiter), because the
* first Newton step from zero overflowed the voltage term of a kit xhigh_po
* resistor in the vi window's string and voided the run (note "vi window:
* operating point error in mismatch samples").
.options method=trap noopiter
.tran {tprint} {tstop} {tsnap} {maxstep}
.control
set num_threads=1
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata preset.txt v(ref) v(fb)
linearize
set filetype=ascii
write preset.raw
.endc
.end
