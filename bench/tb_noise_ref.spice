Reference buffer and PFD edges for their noise at each crossing
* ============================================================================
* tb_noise_ref.spice          Reference path and PFD edge crossings
* ============================================================================
* scripts/jitter.py holds every node of the buffer, PFD and sampler where one
* node of the up or dn path crosses mid-supply, in a deck made from this one.

.param period=4n first=1n fast=375p lead=1n
.csparam t_record={first+period-0.5n}
.csparam t_stop={first+2*period+0.8n}

* supply, also the nominal noise input, which sets no output noise
vdd      vdd       0  dc {vdd} ac 1

* reference and feedback drivers
* The reference comes through 50 Ohm with 375 ps edges, as in
* tb_ref_buffer.spice. The first edge pair clears whatever state the PFD
* starts in. In the second the reference leads by 1 ns and in the third the
* feedback does, so that each path switches through to its outputs before the
* other edge and the reset arrive.
vref     ref_src   0  pulse(0 {vdd} {first-fast/2} {fast} {fast} {period/2-fast} {period})
rref     ref_src   ref_in  50
vfb      fb_src    0  pwl(0 {vdd}
+ {first+lead-30p}           {vdd}  {first+lead+30p}           0
+ {first+lead+1n-30p}        0      {first+lead+1n+30p}        {vdd}
+ {first+period+lead-30p}    {vdd}  {first+period+lead+30p}    0
+ {first+period+lead+1n-30p} 0      {first+period+lead+1n+30p} {vdd}
+ {first+2*period-lead-30p}  {vdd}  {first+2*period-lead+30p}  0)
rfb      fb_src    fb_drv  50
xfbdrv   fb_drv    0 0 vdd vdd fb  sky130_fd_sc_hd__inv_2

* blocks with their loads
xrefb    vdd 0 ref_in ref  ref_buffer
xpfd     vdd 0 ref fb up up_b dn dn_b  pfd
xbbpd    vdd 0 ref fb bb  bbpd
xlogic   ref   0 0 vdd vdd ref_logic  sky130_fd_sc_hd__inv_1
xlup     up    0 0 vdd vdd up_ld      sky130_fd_sc_hd__inv_1
xlupb    up_b  0 0 vdd vdd up_b_ld    sky130_fd_sc_hd__inv_1
xldn     dn    0 0 vdd vdd dn_ld      sky130_fd_sc_hd__inv_1
xldnb    dn_b  0 0 vdd vdd dn_b_ld    sky130_fd_sc_hd__inv_1
xlbb     bb    0 0 vdd vdd bb_ld      sky130_fd_sc_hd__inv_1
cw_ref   ref   0  10f
cw_fb    fb    0  4f
cw_up    up    0  2f
cw_up_b  up_b  0  2f
cw_dn    dn    0  2f
cw_dn_b  dn_b  0  2f

* KLU gives wrong noise results, so the sparse solver is forced.
.options sparse

* The operating point starts the PFD's reset ramp at the supply. At ff with
* the sign-off's simulator settings the operating point otherwise settled with
* reset_slow at 15 V and reset_tail at -4 V, a solution that exists only where
* the kit's xhigh_po model turns its resistance negative at some 19 V across,
* and the PFD then never reset (design note "Jitter estimate: reference path
* run at ff").
.ic v(xpfd.reset_slow)={vdd} v(xpfd.reset_tail)={vdd}

.control
set num_threads=1
set filetype=ascii
* The whole run is written, because a run that starts its record late left
* the PFD stuck with up asserted at ff under the sign-off header.
tran 1p $&t_stop 0 4p
echo "t_record = $&t_record"
write ref_edges.raw
.endc
.end
