BELQ loop preset phase, codes and control voltages held
* ============================================================================
* tb_loop_preset.spice        Preset phase that starts the loop runs
* ============================================================================
* The logic's outputs sit at their preset levels and vi and vp are held by
* the runner's includes. Parameters: tref, tstop, tsnap, maxstep, tprint.
* The rawfile keeps every node at three points from tsnap to tstop (tprint is
* half the window), and the edges are written at full resolution first.

* ngspice cuts trtol from 7 to 1 when the deck holds an XSPICE 'A' device,
* as the co-simulated logic's bridges are. xtrtol keeps 7, so the probe with
* the logic takes the same steps as the preset runs without it (at trtol 1
* it ran the ring 0.14% fast at tt). KLU gives the same time points as the
* default solver at about 60% of its CPU time.
* The operating point goes straight to gmin stepping (noopiter), because the
* first Newton step from zero overflowed the voltage term of a kit xhigh_po
* resistor in the vi window's string and voided the run (note "vi window:
* operating point error in mismatch samples").
.options method=trap xtrtol=7 klu noopiter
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
