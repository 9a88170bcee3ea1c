BELQ pump currents and R_p at the loop's operating point
* ============================================================================
* tb_loop_pumps.spice         Pump currents and R_p from operating points
* ============================================================================
* Parameters from the runner: vctl (vi, V) and code (pcode). Each current is
* an operating point with up, dn or neither held, so the loop bench gets the
* held currents of tb_cp_int and tb_cp_prop without their long transients.
* The capacitance on vp and on vi, C_p and C_I with the pumps' own, comes
* from one small-signal point with both pumps idle, so that the model takes
* the corner's capacitors as it takes its resistor.

.param vc = {0.4722*vdd}
.csparam v_dd = {vdd}
.csparam v_c = {0.4722*vdd}
.csparam v_low = {0.4722*vdd-0.3}
.csparam v_high = {0.4722*vdd+0.3}

* supplies
vdd    vdd    0  {vdd}
vdrv   vdrv   0  {vdd}

* bias with its enable buffer
ven    en_s   0  {vdd}
ren    en_s   en_a  50
xben   en_a   0 0 vdrv vdrv en  sky130_fd_sc_hd__buf_2
xbias  vdd 0 en ibias vmid  bias
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}

* ----------------------------------------------------------------------------
* up and dn levels, 50 Ohm sources into inv_2
* ----------------------------------------------------------------------------
vup    up_s   0  {vdd}
vupb   upb_s  0  0
vdn    dn_s   0  {vdd}
vdnb   dnb_s  0  0
rup    up_s   up_a   50
rupb   upb_s  upb_a  50
rdn    dn_s   dn_a   50
rdnb   dnb_s  dnb_a  50
xiup   up_a   0 0 vdrv vdrv up    sky130_fd_sc_hd__inv_2
xiupb  upb_a  0 0 vdrv vdrv up_b  sky130_fd_sc_hd__inv_2
xidn   dn_a   0 0 vdrv vdrv dn    sky130_fd_sc_hd__inv_2
xidnb  dnb_a  0 0 vdrv vdrv dn_b  sky130_fd_sc_hd__inv_2

* preset low
vpre   pre_s  0  0
rpre   pre_s  pre_a  50
xbpre  pre_a  0 0 vdrv vdrv preset  sky130_fd_sc_hd__buf_2

* pcode, 50 Ohm sources into buf_2
vc4    c4_s   0  {vdd*(floor(code/16) - 2*floor(code/32))}
vc3    c3_s   0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vc2    c2_s   0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vc1    c1_s   0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vc0    c0_s   0  {vdd*(floor(code)    - 2*floor(code/2))}
rc4    c4_s   c4_a  50
rc3    c3_s   c3_a  50
rc2    c2_s   c2_a  50
rc1    c1_s   c1_a  50
rc0    c0_s   c0_a  50
xbc4   c4_a   0 0 vdrv vdrv pc4  sky130_fd_sc_hd__buf_2
xbc3   c3_a   0 0 vdrv vdrv pc3  sky130_fd_sc_hd__buf_2
xbc2   c2_a   0 0 vdrv vdrv pc2  sky130_fd_sc_hd__buf_2
xbc1   c1_a   0 0 vdrv vdrv pc1  sky130_fd_sc_hd__buf_2
xbc0   c0_a   0 0 vdrv vdrv pc0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* pumps under test, vi held at vctl through 100 Ohm and vp held at vc
* ----------------------------------------------------------------------------
xint   vdd 0 up up_b dn dn_b preset vmid ibias vi  cp_int
vhi    vh   0  {vctl} ac 1
rhi    vh   vi  100
xprop  vdd 0 up up_b dn dn_b pc4 pc3 pc2 pc1 pc0 ibias vmid vp  cp_prop
vhp    vp   0  {vc} ac 1

.control
set num_threads=1

* idle at vc, then at vc - 0.3 V and vc + 0.3 V for R_p, then up and dn held
op
if v(ibias) < 0.4
  echo "error: bias not running at the operating point"
end
alter vhp dc = $&v_low
op
alter vhp dc = $&v_high
op
alter vhp dc = $&v_c
alter vup dc = 0
alter vupb dc = $&v_dd
op
alter vup dc = $&v_dd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&v_dd
op
alter vdn dc = $&v_dd
alter vdnb dc = 0
ac lin 1 2meg 2meg
* Both sources drive 1 V: vp sees R_p to vmid in parallel with C_p, and vi
* sees C_I behind the 100 Ohm of rhi. The small-signal plot is the current
* one here, whatever its number.
let w_ac   = 2*pi*2e6
let y_p    = -vhp#branch
let z_i    = 1/(-vhi#branch)
let cp_pf  = imag(y_p)/w_ac*1e12
let ci_pf  = -1/(w_ac*imag(z_i))*1e12

* i(vhp) is the pump current less the R_p current
let i_idle = op1.vhi#branch
let p_idle = op1.vhp#branch
let d_low  = op2.v(vp) - op2.v(vmid)
let d_high = op3.v(vp) - op3.v(vmid)
let rp     = (d_high - d_low)/(op2.vhp#branch - op3.vhp#branch)
let d_up   = op4.v(vp) - op4.v(vmid)
let d_dn   = op5.v(vp) - op5.v(vmid)
let iup_ua = (op4.vhi#branch - i_idle)*1e6
let idn_ua = (i_idle - op5.vhi#branch)*1e6
let prop_iup_ua = (op4.vhp#branch + d_up/rp)*1e6
let prop_idn_ua = -(op5.vhp#branch + d_dn/rp)*1e6
let rp_kohm = rp/1e3
let vmid_v = op1.v(vmid)
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "prop_iup_ua = $&prop_iup_ua"
echo "prop_idn_ua = $&prop_idn_ua"
echo "rp_kohm = $&rp_kohm"
echo "vmid_v = $&vmid_v"
echo "cp_pf = $&cp_pf"
echo "ci_pf = $&ci_pf"
.endc
.end
