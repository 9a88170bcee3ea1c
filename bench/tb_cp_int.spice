cp_int currents, lock-pulse charge and preset settling at vi = vctl
* ============================================================================
* tb_cp_int.spice             Integral pump currents, charge and preset
* ============================================================================
* Parameter from the runner: vctl (vi held by a source through 100 Ohm, V).
* Schedule: up held 0.1 to 0.3 us, dn held 0.35 to 0.55 us, idle to 0.8 us,
* up and dn pulsing together for 120 ps every 20 ns from 0.8 us, preset of a
* second pump from vi = 1.2 V at 0.95 us.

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
* up and dn drive, 50 Ohm sources with 50 ps edges into inv_2
* ----------------------------------------------------------------------------
* Each inverter input carries the complement of its output. A held level and
* the lock pulses are stacked as series sources.
vup_h  up_s1  0      pwl(0 {vdd} 100n {vdd} 100.05n 0 300n 0 300.05n {vdd})
vup_p  up_s   up_s1  pulse(0 {-vdd} 800n 50p 50p 70p 20n)
rup    up_s   up_a   50
xiup   up_a   0 0 vdrv vdrv up    sky130_fd_sc_hd__inv_2

vupb_h upb_s1 0      pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0)
vupb_p upb_s  upb_s1 pulse(0 {vdd} 800n 50p 50p 70p 20n)
rupb   upb_s  upb_a  50
xiupb  upb_a  0 0 vdrv vdrv up_b  sky130_fd_sc_hd__inv_2

vdn_h  dn_s1  0      pwl(0 {vdd} 350n {vdd} 350.05n 0 550n 0 550.05n {vdd})
vdn_p  dn_s   dn_s1  pulse(0 {-vdd} 800n 50p 50p 70p 20n)
rdn    dn_s   dn_a   50
xidn   dn_a   0 0 vdrv vdrv dn    sky130_fd_sc_hd__inv_2

vdnb_h dnb_s1 0      pwl(0 0 350n 0 350.05n {vdd} 550n {vdd} 550.05n 0)
vdnb_p dnb_s  dnb_s1 pulse(0 {vdd} 800n 50p 50p 70p 20n)
rdnb   dnb_s  dnb_a  50
xidnb  dnb_a  0 0 vdrv vdrv dn_b  sky130_fd_sc_hd__inv_2

* preset held low
vpre   pre_s  0  0
rpre   pre_s  pre_a  50
xbpre  pre_a  0 0 vdrv vdrv preset  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* pump under test, vi held at vctl
* ----------------------------------------------------------------------------
xdut   vdd 0 up up_b dn dn_b preset vmid ibias vi  cp_int
vhold  vh  0  {vctl}
rhold  vh  vi  100
cring  vi  0  50f

* proportional pump on the same bias, idle at mid-code
vcode  code_s 0  {vdd}
rcode  code_s code_a  50
xbc4   code_a 0 0 vdrv vdrv pc4  sky130_fd_sc_hd__buf_2
vlow   low    0  0
xprop  vdd 0 low vdrv low vdrv pc4 low low low low ibias vmid vp  cp_prop
cvp    vp  0  50f

* ----------------------------------------------------------------------------
* preset settling from vi = 1.2 V
* ----------------------------------------------------------------------------
vpr2   pr2_s  0  pulse(0 {vdd} 950n 100p 100p 1u 2u)
rpr2   pr2_s  pr2_a  50
xbpr2  pr2_a  0 0 vdrv vdrv preset2  sky130_fd_sc_hd__buf_2
xset   vdd 0 low vdrv low vdrv preset2 vmid ibias vi2  cp_int
cring2 vi2 0  50f
.ic v(vi2)=1.2

.control
set num_threads=1
* leakage onto vi with both pumps idle, from the operating point
op
let leak = i(vhold)*1e12
if v(ibias) < 0.4
  echo "error: bias not running at the operating point"
end
set leak_pa = "$&leak"

tran 2p 1150n 0 10p

* held currents, idle baseline
meas tran i_up   avg i(vhold) from=200n to=300n
meas tran i_dn   avg i(vhold) from=450n to=550n
meas tran i_idle avg i(vhold) from=700n to=800n
let iup_ua = (i_up - i_idle)*1e6
let idn_ua = (i_idle - i_dn)*1e6
let mismatch_pct = 200*(iup_ua - idn_ua)/(iup_ua + idn_ua)

* net charge of one reference cycle in lock
meas tran q_cycle integ i(vhold) from=879.9n to=899.9n
let q_fc = (q_cycle - i_idle*20e-9)*1e15
let static_phase_ps = q_fc*1e-15/((iup_ua + idn_ua)*0.5e-6)*1e12

* preset settling to 5 mV
meas tran vmid0 find v(vmid) at=949n
let vlimit = vmid0 + 0.005
meas tran t_cross when v(vi2)=$&vlimit fall=last
let preset_settle_ns = (t_cross - 950.05e-9)*1e9
meas tran vi2_end find v(vi2) at=1149n
let preset_end_mv = (vi2_end - vmid0)*1e3

echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "leak_pa = $leak_pa"
echo "q_cycle_fc = $&q_fc"
echo "static_phase_ps = $&static_phase_ps"
echo "vmid_v = $&vmid0"
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_end_mv = $&preset_end_mv"
.endc
.end
