Reference buffer delay, edges, input load and power at 50 MHz
* ============================================================================
* tb_ref_buffer.spice         Reference buffer with both input edges
* ============================================================================
* Two copies of the buffer with their full loads run side by side: the first
* is driven with 300 ps 10-90 edges, the second with 1 ns edges.

* supplies
* The buffer, the detector and the sampler sit on their own sources so that
* each one's power can be read.
vdd      vdd       0  {vdd}
vbuf     vdd_buf   0  {vdd}
vpfd     vdd_pfd   0  {vdd}
vbbpd    vdd_bbpd  0  {vdd}
vslow    vdd_slow  0  {vdd}

* reference sources, 50 ohm, full-swing edges of 375 ps and 1.25 ns
.param period=20n first=2n fast=375p slow=1.25n
vref     ref_src   0  pulse(0 {vdd} {first-fast/2} {fast} {fast} {period/2-fast} {period})
rref     ref_src   ref_in  50
vrefs    slow_src  0  pulse(0 {vdd} {first-slow/2} {slow} {slow} {period/2-slow} {period})
rrefs    slow_src  slow_in 50

* feedback for the detector, 60 ps edges through a kit inverter
vfb      fb_src    0  pulse({vdd} 0 {first+300p-30p} 60p 60p {period/2-60p} {period})
rfb      fb_src    fb_drv  50
xfbdrv   fb_drv    0 0 vdd vdd fb  sky130_fd_sc_hd__inv_2

* buffers under test
xdut     vdd_buf  0 ref_in  ref       ref_buffer
xslow    vdd_slow 0 slow_in ref_slow  ref_buffer

* loads: detector, sampler, logic input bridge and wire
xpfd     vdd_pfd  0 ref fb up up_b dn dn_b  pfd
xbbpd    vdd_bbpd 0 ref fb bb  bbpd
xlogic   ref 0 0 vdd vdd ref_logic  sky130_fd_sc_hd__inv_1
cw_ref   ref      0  10f
xpfds    vdd 0 ref_slow fb up_s up_b_s dn_s dn_b_s  pfd
xbbpds   vdd 0 ref_slow fb bb_s  bbpd
xlogics  ref_slow 0 0 vdd vdd ref_logic_s  sky130_fd_sc_hd__inv_1
cw_refs  ref_slow 0  10f

* pump switch and logic loads on the detector outputs
xlup     up    0 0 vdd vdd up_ld    sky130_fd_sc_hd__inv_1
xlupb    up_b  0 0 vdd vdd up_b_ld  sky130_fd_sc_hd__inv_1
xldn     dn    0 0 vdd vdd dn_ld    sky130_fd_sc_hd__inv_1
xldnb    dn_b  0 0 vdd vdd dn_b_ld  sky130_fd_sc_hd__inv_1
xlbb     bb    0 0 vdd vdd bb_ld    sky130_fd_sc_hd__inv_1
xlups    up_s    0 0 vdd vdd up_s_ld    sky130_fd_sc_hd__inv_1
xlupbs   up_b_s  0 0 vdd vdd up_b_s_ld  sky130_fd_sc_hd__inv_1
xldns    dn_s    0 0 vdd vdd dn_s_ld    sky130_fd_sc_hd__inv_1
xldnbs   dn_b_s  0 0 vdd vdd dn_b_s_ld  sky130_fd_sc_hd__inv_1
xlbbs    bb_s    0 0 vdd vdd bb_s_ld    sky130_fd_sc_hd__inv_1

.tran 1p 62n 0 10p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* delay and edges, 300 ps input
meas tran delay_rise trig v(ref_in) val=$&half rise=2 targ v(ref) val=$&half rise=2
meas tran delay_fall trig v(ref_in) val=$&half fall=2 targ v(ref) val=$&half fall=2
meas tran rise_time  trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran fall_time  trig v(ref) val=$&high fall=2 targ v(ref) val=$&low fall=2
meas tran in_rise    trig v(ref_in) val=$&low rise=2 targ v(ref_in) val=$&high rise=2
let delay_ps = (delay_rise + delay_fall) / 2 * 1e12
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let input_edge_ps = in_rise * 1e12

* delay and edges, 1 ns input
meas tran slow_rise  trig v(slow_in) val=$&half rise=2 targ v(ref_slow) val=$&half rise=2
meas tran slow_fall  trig v(slow_in) val=$&half fall=2 targ v(ref_slow) val=$&half fall=2
meas tran slow_rt    trig v(ref_slow) val=$&low rise=2 targ v(ref_slow) val=$&high rise=2
meas tran slow_ft    trig v(ref_slow) val=$&high fall=2 targ v(ref_slow) val=$&low fall=2
meas tran slow_in_rt trig v(slow_in) val=$&low rise=2 targ v(slow_in) val=$&high rise=2
let slow_delay_ps = (slow_rise + slow_fall) / 2 * 1e12
let slow_rise_ps = slow_rt * 1e12
let slow_fall_ps = slow_ft * 1e12
let slow_input_edge_ps = slow_in_rt * 1e12

* input capacitance from the charge drawn through the source on one edge
meas tran input_charge integ i(vref) from=21n to=23n
let input_cap_ff = abs(input_charge) / supply * 1e15

* power over two reference periods
meas tran buf_current  avg i(vbuf)  from=22n to=62n
meas tran pfd_current  avg i(vpfd)  from=22n to=62n
meas tran bbpd_current avg i(vbbpd) from=22n to=62n
meas tran slow_current avg i(vslow) from=22n to=62n
let power_mw = -buf_current * supply * 1e3
let pfd_power_mw = -pfd_current * supply * 1e3
let bbpd_power_mw = -bbpd_current * supply * 1e3
let slow_power_mw = -slow_current * supply * 1e3
let path_power_mw = power_mw + pfd_power_mw + bbpd_power_mw

print delay_ps delay_rise_ps delay_fall_ps rise_ps fall_ps input_edge_ps
print slow_delay_ps slow_rise_ps slow_fall_ps slow_input_edge_ps input_cap_ff
print power_mw pfd_power_mw bbpd_power_mw slow_power_mw path_power_mw
.endc
.end
