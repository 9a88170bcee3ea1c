BELQ settling run, transistor detector and pumps with the oscillator model
* ============================================================================
* tb_settle.spice             Loop settling from the preset operating point
* ============================================================================
* Parameters from the runner: tstop, maxstep, and those of the circuit. The
* circuit, the logic and the preset operating point come in as includes.

* The operating point goes straight to gmin stepping (noopiter), because the
* first Newton step from zero overflowed the voltage term of a kit xhigh_po
* resistor in the vi window's string and voided the run (note "vi window:
* operating point error in mismatch samples").
.options method=trap noopiter
.tran {maxstep} {tstop} 0 {maxstep}
.control
set num_threads=1
save v(ref) v(fb) v(bb) i(vdd) v(vi) v(vp) v(vt) v(vmid) v(dphi) v(dpsi) v(l_pcode4) v(l_pcode3) v(l_pcode2) v(l_pcode1) v(l_pcode0) v(l_mod3) v(l_mod2) v(l_mod1) v(l_mod0) v(xpfd.reset_slow) v(xpfd.reset_tail)
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(bb) i(vdd) v(vi) v(vp) v(vt) v(vmid) v(dphi) v(dpsi) v(l_pcode4) v(l_pcode3) v(l_pcode2) v(l_pcode1) v(l_pcode0) v(l_mod3) v(l_mod2) v(l_mod1) v(l_mod0) v(xpfd.reset_slow) v(xpfd.reset_tail)
.endc
.end
