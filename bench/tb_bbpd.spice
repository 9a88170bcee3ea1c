Bang-bang sampler decision and flip point at 50 MHz
* ============================================================================
* tb_bbpd.spice               Sampler decision, flip point, resolution
* ============================================================================

* supply
vdd      vdd      0  {vdd}

* reference and feedback drivers
* fb is 500 ps late in cycle 0, early in cycle 1, late in cycle 2, at the
* offset in cycle 3, early in cycle 4 and at the offset in cycle 5, so the
* decision at the offset is taken once after each previous value.
* offset_ps must be given on the command line.
.param period=20n first=2n edge=60p fall_shift=300p
.param shift={offset_ps*1p}
vref     ref_src  0  pulse({vdd} 0 {first-edge/2} {edge} {edge} {period/2-edge} {period})
rref     ref_src  ref_drv  50
vfb      fb_src   0  pwl(0 {vdd}
+ {first+500p-edge/2}                   {vdd}  {first+500p+edge/2}                   0
+ {first+period/2+fall_shift-edge/2}    0      {first+period/2+fall_shift+edge/2}    {vdd}
+ {first+period-500p-edge/2}            {vdd}  {first+period-500p+edge/2}            0
+ {first+1.5*period+fall_shift-edge/2}  0      {first+1.5*period+fall_shift+edge/2}  {vdd}
+ {first+2*period+500p-edge/2}          {vdd}  {first+2*period+500p+edge/2}          0
+ {first+2.5*period+fall_shift-edge/2}  0      {first+2.5*period+fall_shift+edge/2}  {vdd}
+ {first+3*period+shift-edge/2}         {vdd}  {first+3*period+shift+edge/2}         0
+ {first+3.5*period+fall_shift-edge/2}  0      {first+3.5*period+fall_shift+edge/2}  {vdd}
+ {first+4*period-500p-edge/2}          {vdd}  {first+4*period-500p+edge/2}          0
+ {first+4.5*period+fall_shift-edge/2}  0      {first+4.5*period+fall_shift+edge/2}  {vdd}
+ {first+5*period+shift-edge/2}         {vdd}  {first+5*period+shift+edge/2}         0
+ {first+5.5*period+fall_shift-edge/2}  0      {first+5.5*period+fall_shift+edge/2}  {vdd})
rfb      fb_src   fb_drv   50
xrefdrv  ref_drv  0 0 vdd vdd ref  sky130_fd_sc_hd__inv_2
xfbdrv   fb_drv   0 0 vdd vdd fb   sky130_fd_sc_hd__inv_2

* block under test, the detector sharing its inputs and the logic input
xdut     vdd 0 ref fb bb  bbpd
xpfd     vdd 0 ref fb up up_b dn dn_b  pfd
xlogic   bb 0 0 vdd vdd bb_logic  sky130_fd_sc_hd__inv_1

* pump switch loads on the detector
xlup     up    0 0 vdd vdd up_ld    sky130_fd_sc_hd__inv_1
xlupb    up_b  0 0 vdd vdd up_b_ld  sky130_fd_sc_hd__inv_1
xldn     dn    0 0 vdd vdd dn_ld    sky130_fd_sc_hd__inv_1
xldnb    dn_b  0 0 vdd vdd dn_b_ld  sky130_fd_sc_hd__inv_1

* wire loads
cw_ref   ref    0  3f
cw_fb    fb     0  5f
cw_bb    bb     0  2f

.tran 1p 118n 0 10p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2

* pin offset and decisions
meas tran ref_edge  when v(ref)=$&half rise=4
meas tran fb_edge   when v(fb)=$&half  rise=4
let pin_offset_ps = (fb_edge - ref_edge) * 1e12
meas tran bb_late   find v(bb) at=21.9n
meas tran bb_early  find v(bb) at=41.9n
meas tran bb_late2  find v(bb) at=61.9n
meas tran bb_after0 find v(bb) at=81.9n
meas tran bb_early2 find v(bb) at=101.9n
meas tran bb_after1 find v(bb) at=117.9n
let decision = bb_after1 gt half
let bb_hysteresis = (bb_after1 gt half) - (bb_after0 gt half)
let sane = (bb_late lt half) and (bb_early gt half) and (bb_late2 lt half) and (bb_early2 gt half)
if sane eq 0
  echo "error: sampler missed a 500 ps decision"
end

* resolution from the reference pin for a 500 ps input, both directions
meas tran ref_up1   when v(ref)=$&half rise=2
meas tran bb_rise1  when v(bb)=$&half  rise=1 from=21n to=41n
meas tran ref_up2   when v(ref)=$&half rise=3
meas tran bb_fall2  when v(bb)=$&half  fall=1 from=41n to=61n
let resolve_rise_ps = (bb_rise1 - ref_up1) * 1e12
let resolve_fall_ps = (bb_fall2 - ref_up2) * 1e12

* pin skew from the fixed 500 ps early cycle
meas tran ref_up1b  when v(ref)=$&half rise=2
meas tran fb_up1    when v(fb)=$&half  rise=2
let pin_skew_ps = (fb_up1 - ref_up1b) * 1e12 + 500
set skew = "$&pin_skew_ps"
set threshold = "$&half"

echo "bb = $&decision"
print pin_offset_ps bb_hysteresis sane resolve_rise_ps resolve_fall_ps

* flip point
* Bisection of the offset in cycle 5 down to 1 ps, from a window of 64 ps
* either side that must hold both decisions. Vectors do not outlive a run,
* so the bounds are kept as variables.
foreach edge -64 64
  alterparam offset_ps = $edge
  reset
  run
  let probe = v(bb)[length(v(bb)) - 1]
  if $edge lt 0
    if probe lt $threshold
      echo "error: sampler reads fb late at -64 ps"
    end
  else
    if probe gt $threshold
      echo "error: sampler reads fb early at +64 ps"
    end
  end
end
set lower = -64
set upper = 64
let gap = 128
while gap gt 1
  let middle = ($lower + $upper) / 2
  set trial = "$&middle"
  alterparam offset_ps = $trial
  reset
  run
  let probe = v(bb)[length(v(bb)) - 1]
  if probe gt $threshold
    set lower = $trial
  else
    set upper = $trial
  end
  let gap = $upper - $lower
end

* decision time of the latch one step from the flip point
alterparam offset_ps = $upper
reset
run
meas tran ref_up5 when v(ref)=$threshold rise=6
let split = abs(v(xdut.out_p) - v(xdut.out_n))
meas tran split5 when split=$threshold rise=1 from=101.5n
let flip_ps = ($lower + $upper) / 2 + $skew
let resolve_near_flip_ps = (split5 - ref_up5) * 1e12
print flip_ps resolve_near_flip_ps
.endc
.end
