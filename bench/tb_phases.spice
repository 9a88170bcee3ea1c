BELQ output phases at one operating point
* ============================================================================
* tb_phases.spice             Output phases and duty at one operating point
* ============================================================================
* The circuit of tb_vco.spice comes in as an include, and so does the last
* state of the run before, once there is one. Parameters from the runner:
* band, vi, vp, vt, maxstep, tsnap, tstop, tprint. The outputs are written at
* full resolution from tsnap on, and the rawfile keeps every node at three
* points (tprint is half the window) for the next run's start.

* Every run starts from the operating point with its initial conditions held,
* not with uic. From its start the ring then settles in 4 to 6 ns where it
* took 10, because its rails start at their DC levels. A false operating
* point is run again from a copy of this deck with uic, from power-up. KLU
* gave the same figures as the default sparse solver in less time.
.options method=trap klu
.tran {tprint} {tstop} {tsnap} {maxstep}
.control
set num_threads=1
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ck_t) v(dqs_t) v(ck_c) v(dqs_c) v(p0) v(p2) v(p4) v(p6) v(xring.vsn)
linearize
set filetype=ascii
write phases.raw
.endc
.end
