BELQ settling run, transistor detector and pumps with the oscillator model
* ============================================================================
* tb_settle.spice             Loop settling from the preset operating point
* ============================================================================
* Parameters from the runner: tstop, maxstep, and those of the circuit. The
* circuit, the logic and the preset operating point come in as includes.

.options method=trap reltol=1e-4
.tran {maxstep} {tstop} 0 {maxstep}
.control
set num_threads=1
save v(ref) v(fb) v(bb) i(vdd) v(vi) v(vp) v(vmid) v(dphi)
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(bb) i(vdd) v(vi) v(vp) v(vmid) v(dphi)
.endc
.end
