bias start-up from en and from a supply ramp, loaded by both pumps
* ============================================================================
* tb_bias.spice               Bias current, vmid, start-up and power
* ============================================================================
* Schedule: the first bias sits on a steady supply with en low until 1 us,
* then en rises. The second bias has en tied high and its supply ramps from
* 0 to vdd over the first microsecond. Each carries both pumps, idle at
* pcode 16 with preset asserted, as in the start-up sequence. Neither of
* them has an initial condition or nodeset. A third bias, loaded alike and
* enabled throughout, has its start-up node held low and its core gates
* set near their working levels for the operating point, and gives the
* working current that the two starts are judged against.

* supplies
vbias  vdd_b  0  {vdd}
vpump  vdd_p  0  {vdd}
vdrv   vdrv   0  {vdd}
vramp  vdd_r  0  pwl(0 0 1u {vdd})
vlow   low    0  0

* ----------------------------------------------------------------------------
* en start-up
* ----------------------------------------------------------------------------
ven    en_s   0  pulse(0 {vdd} 1u 100p 100p 10u 20u)
ren    en_s   en_a  50
xben   en_a   0 0 vdrv vdrv en  sky130_fd_sc_hd__buf_2
xbias  vdd_b 0 en ibias vmid  bias

vpre   pre_s  0  {vdd}
rpre   pre_s  pre_a  50
xbpre  pre_a  0 0 vdrv vdrv preset  sky130_fd_sc_hd__buf_2
vcode  code_s 0  {vdd}
rcode  code_s code_a  50
xbc4   code_a 0 0 vdrv vdrv pc4  sky130_fd_sc_hd__buf_2

xint   vdd_p 0 low vdrv low vdrv preset vmid ibias vi  cp_int
xprop  vdd_p 0 low vdrv low vdrv pc4 low low low low ibias vmid vp  cp_prop
cvi    vi  0  50f
cvp    vp  0  50f

* ibias read by one more mirror unit set of the pumps' length
xprobe iprobe ibias 0 0  sky130_fd_pr__nfet_01v8  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
vprobe iprobe 0  0.85

* ----------------------------------------------------------------------------
* supply-ramp start-up
* ----------------------------------------------------------------------------
renr   vdd_r  enr_a  50
xbenr  enr_a  0 0 vdd_r vdd_r enr  sky130_fd_sc_hd__buf_2
xbiasr vdd_r 0 enr ibiasr vmidr  bias

rprer  vdd_r  prer_a  50
xbprer prer_a 0 0 vdd_r vdd_r presetr  sky130_fd_sc_hd__buf_2
rcoder vdd_r  coder_a  50
xbc4r  coder_a 0 0 vdd_r vdd_r pc4r  sky130_fd_sc_hd__buf_2

xintr  vdd_r 0 low vdd_r low vdd_r presetr vmidr ibiasr vir  cp_int
xpropr vdd_r 0 low vdd_r low vdd_r pc4r low low low low ibiasr vmidr vpr  cp_prop
cvir   vir  0  50f
cvpr   vpr  0  50f

xprober iprober ibiasr 0 0  sky130_fd_pr__nfet_01v8  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
vprober iprober 0  0.85

* ----------------------------------------------------------------------------
* working state
* ----------------------------------------------------------------------------
vwork  vdd_w  0  {vdd}
renw   vdd_w  enw_a  50
xbenw  enw_a  0 0 vdd_w vdd_w enw  sky130_fd_sc_hd__buf_2
xbiasw vdd_w 0 enw ibiasw vmidw  bias
* held for the operating point alone, released in the transient
.ic v(xbiasw.st)=0 v(xbiasw.vng)=0.7 v(xbiasw.vpg)=0.6

rprew  vdd_w  prew_a  50
xbprew prew_a 0 0 vdd_w vdd_w presetw  sky130_fd_sc_hd__buf_2
rcodew vdd_w  codew_a  50
xbc4w  codew_a 0 0 vdd_w vdd_w pc4w  sky130_fd_sc_hd__buf_2

xintw  vdd_w 0 low vdd_w low vdd_w presetw vmidw ibiasw viw  cp_int
xpropw vdd_w 0 low vdd_w low vdd_w pc4w low low low low ibiasw vmidw vpw  cp_prop
cviw   viw  0  50f
cvpw   vpw  0  50f

xprobew iprobew ibiasw 0 0  sky130_fd_pr__nfet_01v8  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
vprobew iprobew 0  0.85

* Gear integration, because trap rings from step to step on the probes'
* currents after the start-up kick, by 5% at ss and -40 C.
.options method=gear

.control
set num_threads=1
tran 0.2n 3u 0 1n

let iprobe  = -i(vprobe)
let iprober = -i(vprober)
let iprobew = -i(vprobew)
meas tran vsupply  find v(vdrv)   at=0.5u

* steady state
meas tran i_ref    avg iprobe     from=2.9u to=3u
meas tran vmid_end avg v(vmid)    from=2.9u to=3u
meas tran i_bias   avg i(vbias)   from=2.9u to=3u
meas tran i_pump   avg i(vpump)   from=2.9u to=3u
let iref_ua  = i_ref*1e6
let power_mw = -i_bias*vsupply*1e3
let power_pumps_mw = -i_pump*vsupply*1e3
let power_total_mw = power_mw + power_pumps_mw

* powered down
meas tran i_off    avg i(vbias)   from=0.9u to=1u
meas tran vmid_off find v(vmid)   at=1u
meas tran ib_off   find v(ibias)  at=1u
let ioff_na     = -i_off*1e9
let vmid_off_mv = vmid_off*1e3
let ibias_off_mv = ib_off*1e3

* start-up after en, to 2% of the current and 1% of vmid
let v_half = vsupply/2
meas tran t_en     when v(en)=$&v_half rise=1
let i_98  = 0.98*i_ref
let v_99  = 0.99*vmid_end
meas tran t_iref   when iprobe=$&i_98 rise=last
meas tran t_vmid   when v(vmid)=$&v_99 rise=last
meas tran t_vi     when v(vi)=$&v_99 rise=last
let t_on = t_iref
if t_vmid > t_on
  let t_on = t_vmid
end
let startup_en_ns = (t_on - t_en)*1e9
let vi_ready_ns   = (t_vi - t_en)*1e9

* start-up on the supply ramp, counted from the end of the ramp
meas tran i_refr    avg iprober    from=2.9u to=3u
meas tran vmidr_end avg v(vmidr)   from=2.9u to=3u
let i_98r = 0.98*i_refr
let v_99r = 0.99*vmidr_end
meas tran t_irefr  when iprober=$&i_98r rise=last
meas tran t_vmidr  when v(vmidr)=$&v_99r rise=last
let t_onr = t_irefr
if t_vmidr > t_onr
  let t_onr = t_vmidr
end
let startup_ramp_ns = (t_onr - 1e-6)*1e9
let iref_ramp_ua = i_refr*1e6

* working values 1.0 us on, the sequencer's bias step
* The working state's current and 0.4722 of the supply are the references,
* so a bias that settles in a wrong state fails here even though it is
* steady.
meas tran i_work   avg iprobew    from=2.9u to=3u
meas tran st_work  avg v(xbiasw.st) from=2.9u to=3u
let v_work = 0.4722*vsupply
let work_ua = i_work*1e6

* A reference that has left its working state voids the run.
if st_work > 0.5*vsupply
  echo "error: the working-state bias has its start-up node high"
  let void = no_working_state_reference
end
let t_step_en = t_en + 1u
let t_step_r  = 1u + 1u
meas tran i_en_hi  max iprobe     from=$&t_step_en to=3u
meas tran i_en_lo  min iprobe     from=$&t_step_en to=3u
meas tran v_en_hi  max v(vmid)    from=$&t_step_en to=3u
meas tran v_en_lo  min v(vmid)    from=$&t_step_en to=3u
meas tran i_r_hi   max iprober    from=$&t_step_r  to=3u
meas tran i_r_lo   min iprober    from=$&t_step_r  to=3u
meas tran v_r_hi   max v(vmidr)   from=$&t_step_r  to=3u
meas tran v_r_lo   min v(vmidr)   from=$&t_step_r  to=3u

* Each extreme of either start is printed under the row's name, so every
* one of them is judged.
foreach extreme i_en_hi i_en_lo i_r_hi i_r_lo
  let departure = ($extreme - i_work)/i_work*100
  echo "start_current_pct = $&departure"
end
foreach extreme v_en_hi v_en_lo v_r_hi v_r_lo
  let departure = ($extreme - v_work)/v_work*100
  echo "start_vmid_pct = $&departure"
end
echo "work_ua = $&work_ua"
echo "work_st_v = $&st_work"
echo "iref_ua = $&iref_ua"
echo "vmid_v = $&vmid_end"
echo "startup_en_ns = $&startup_en_ns"
echo "vi_ready_ns = $&vi_ready_ns"
echo "startup_ramp_ns = $&startup_ramp_ns"
echo "iref_ramp_ua = $&iref_ramp_ua"
echo "power_mw = $&power_mw"
echo "power_pumps_mw = $&power_pumps_mw"
echo "power_total_mw = $&power_total_mw"
echo "ioff_na = $&ioff_na"
echo "vmid_off_mv = $&vmid_off_mv"
echo "ibias_off_mv = $&ibias_off_mv"
.endc
.end
