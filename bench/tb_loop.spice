BELQ closed loop on transistors, N = 16
* ============================================================================
* tb_loop.spice               Closed loop from the preset operating point
* ============================================================================
* Parameters from the runner: tref, tstop, maxstep. The circuit, the logic
* and the preset operating point come in as includes.

* trtol stays at 7 with the logic's bridges in the deck (xtrtol), as in the
* preset runs and the ring fits, and KLU solves the whole deck faster.
* The operating point goes straight to gmin stepping (noopiter), because the
* first Newton step from zero overflowed the voltage term of a kit xhigh_po
* resistor in the vi window's string and voided the run (note "vi window:
* operating point error in mismatch samples").
.options method=trap xtrtol=7 klu noopiter
.tran {maxstep} {tstop} 0 {maxstep}
.control
set num_threads=1
save v(ref) v(fb) v(bb) v(ck_t) v(dqs_t) v(ck_c) v(dqs_c) i(vdd_ring) i(vdd_outbuf) i(vdd_divider) i(vdd_reference) i(vdd_pumps) i(vdd_buffers) i(vtree) v(xtop.vi) v(xtop.vp) v(xtop.vmid)
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(bb) v(ck_t) v(dqs_t) v(ck_c) v(dqs_c) i(vdd_ring) i(vdd_outbuf) i(vdd_divider) i(vdd_reference) i(vdd_pumps) i(vdd_buffers) i(vtree) v(xtop.vi) v(xtop.vp) v(xtop.vmid)
rusage totaltime
.endc
.end
