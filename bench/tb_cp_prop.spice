cp_prop currents over the vp range and vp step at pcode = code
* ============================================================================
* tb_cp_prop.spice            Proportional pump currents and vp step
* ============================================================================
* Parameter from the runner: code (pcode, 0 to 31).
* Schedule: vp held at vc, vc - 0.3 V and vc + 0.3 V in turn (vc = 0.4722 vdd,
* the nominal vmid), each for an idle, an up and a dn window of 100 ns. A
* second pump with vp free takes a 1 ns up pulse at 1100 ns.

.param vc = {0.4722*vdd}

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

* integral pump on the same bias, idle
vlow   low    0  0
xint   vdd 0 low vdrv low vdrv low vmid ibias vi  cp_int
cvi    vi  0  50f

* ----------------------------------------------------------------------------
* pcode, 50 Ohm sources into buf_2
* ----------------------------------------------------------------------------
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
* held-current pump, 50 Ohm sources with 50 ps edges into inv_2
* ----------------------------------------------------------------------------
vup    up_s   0  pwl(0 {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd} 500n {vdd} 500.05n 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0 900n 0 900.05n {vdd})
vupb   upb_s  0  pwl(0 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0 800n 0 800.05n {vdd} 900n {vdd} 900.05n 0)
vdn    dn_s   0  pwl(0 {vdd} 300n {vdd} 300.05n 0 400n 0 400.05n {vdd} 600n {vdd} 600.05n 0 700n 0 700.05n {vdd} 900n {vdd} 900.05n 0 1000n 0 1000.05n {vdd})
vdnb   dnb_s  0  pwl(0 0 300n 0 300.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd} 700n {vdd} 700.05n 0 900n 0 900.05n {vdd} 1000n {vdd} 1000.05n 0)
rup    up_s   up_a   50
rupb   upb_s  upb_a  50
rdn    dn_s   dn_a   50
rdnb   dnb_s  dnb_a  50
xiup   up_a   0 0 vdrv vdrv up    sky130_fd_sc_hd__inv_2
xiupb  upb_a  0 0 vdrv vdrv up_b  sky130_fd_sc_hd__inv_2
xidn   dn_a   0 0 vdrv vdrv dn    sky130_fd_sc_hd__inv_2
xidnb  dnb_a  0 0 vdrv vdrv dn_b  sky130_fd_sc_hd__inv_2

xdut   vdd 0 up up_b dn dn_b pc4 pc3 pc2 pc1 pc0 ibias vmid vp  cp_prop
vhold  vp  0  pwl(0 {vc} 400n {vc} 400.1n {vc-0.3} 700n {vc-0.3} 700.1n {vc+0.3})
cring  vp  0  50f

* ----------------------------------------------------------------------------
* step pump, vp free on the ring load
* ----------------------------------------------------------------------------
vup2   up2_s  0  pulse({vdd} 0 1100n 50p 50p 950p 10u)
vupb2  upb2_s 0  pulse(0 {vdd} 1100n 50p 50p 950p 10u)
rup2   up2_s  up2_a   50
rupb2  upb2_s upb2_a  50
xiup2  up2_a  0 0 vdrv vdrv up2    sky130_fd_sc_hd__inv_2
xiupb2 upb2_a 0 0 vdrv vdrv up2_b  sky130_fd_sc_hd__inv_2
xstep  vdd 0 up2 up2_b low vdrv pc4 pc3 pc2 pc1 pc0 ibias vmid vp2  cp_prop
cring2 vp2 0  50f

.control
set num_threads=1
op
if v(ibias) < 0.4
  echo "error: bias not running at the operating point"
end
tran 2p 1160n 0 10p
let vdiff = v(vp) - v(vmid)

* R_p from the idle windows at vc - 0.3 V and vc + 0.3 V
meas tran i_idle_c avg i(vhold) from=150n to=200n
meas tran i_idle_l avg i(vhold) from=450n to=500n
meas tran i_idle_h avg i(vhold) from=750n to=800n
meas tran d_idle_l avg vdiff from=450n to=500n
meas tran d_idle_h avg vdiff from=750n to=800n
let rp = (d_idle_h - d_idle_l)/(i_idle_l - i_idle_h)
let rp_kohm = rp/1e3

* held currents less the R_p current, i(vhold) = I_pump - (vp - vmid)/R_p
meas tran i_up_c avg i(vhold) from=250n to=300n
meas tran d_up_c avg vdiff    from=250n to=300n
meas tran i_dn_c avg i(vhold) from=350n to=400n
meas tran d_dn_c avg vdiff    from=350n to=400n
meas tran i_up_l avg i(vhold) from=550n to=600n
meas tran d_up_l avg vdiff    from=550n to=600n
meas tran i_dn_l avg i(vhold) from=650n to=700n
meas tran d_dn_l avg vdiff    from=650n to=700n
meas tran i_up_h avg i(vhold) from=850n to=900n
meas tran d_up_h avg vdiff    from=850n to=900n
meas tran i_dn_h avg i(vhold) from=950n to=1000n
meas tran d_dn_h avg vdiff    from=950n to=1000n
let iup_ua    =  (i_up_c + d_up_c/rp)*1e6
let idn_ua    = -(i_dn_c + d_dn_c/rp)*1e6
let iup_lo_ua =  (i_up_l + d_up_l/rp)*1e6
let idn_lo_ua = -(i_dn_l + d_dn_l/rp)*1e6
let iup_hi_ua =  (i_up_h + d_up_h/rp)*1e6
let idn_hi_ua = -(i_dn_h + d_dn_h/rp)*1e6
let mismatch_pct = 200*(iup_ua - idn_ua)/(iup_ua + idn_ua)

* vmid while the held pump dumps its idle current
meas tran vmid_idle avg v(vmid) from=150n to=200n
meas tran vmid_min  min v(vmid) from=200n to=1000n

* vp step on the free pump
meas tran vp2_before find v(vp2) at=1099n
meas tran vp2_peak   max  v(vp2) from=1100n to=1115n
let vp_step_mv = (vp2_peak - vp2_before)*1e3

* vmid kick from the idle dn current of the free pump during its pulse
meas tran vmid_before find v(vmid) at=1099n
meas tran vmid_low    min  v(vmid) from=1100n to=1130n
let vmid_kick_mv = (vmid_before - vmid_low)*1e3
let vmid_sag_mv = (vmid_idle - vmid_min)*1e3

echo "rp_kohm = $&rp_kohm"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
* mismatch is undefined with every branch off
if iup_ua + idn_ua > 1
  echo "mismatch_pct = $&mismatch_pct"
end
echo "iup_lo_ua = $&iup_lo_ua"
echo "idn_lo_ua = $&idn_lo_ua"
echo "iup_hi_ua = $&iup_hi_ua"
echo "idn_hi_ua = $&idn_hi_ua"
echo "vmid_v = $&vmid_idle"
echo "vmid_sag_mv = $&vmid_sag_mv"
echo "vp_step_mv = $&vp_step_mv"
echo "vmid_kick_mv = $&vmid_kick_mv"
.endc
.end
