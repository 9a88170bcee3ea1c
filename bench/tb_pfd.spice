PFD reset pulse and phase response at 50 MHz
* ============================================================================
* tb_pfd.spice                PFD reset pulse and phase response
* ============================================================================

* supply
vdd      vdd      0  {vdd}

* reference and feedback drivers
* Cycles 0 and 1 are aligned and cycle 2 carries offset_ps, which must be
* given on the command line.
.param period=20n first=2n edge=60p fall_shift=300p
.param shift={offset_ps*1p}
vref     ref_src  0  pulse({vdd} 0 {first-edge/2} {edge} {edge} {period/2-edge} {period})
rref     ref_src  ref_drv  50
vfb      fb_src   0  pwl(0 {vdd}
+ {first-edge/2}                        {vdd}  {first+edge/2}                        0
+ {first+period/2+fall_shift-edge/2}    0      {first+period/2+fall_shift+edge/2}    {vdd}
+ {first+period-edge/2}                 {vdd}  {first+period+edge/2}                 0
+ {first+1.5*period+fall_shift-edge/2}  0      {first+1.5*period+fall_shift+edge/2}  {vdd}
+ {first+2*period+shift-edge/2}         {vdd}  {first+2*period+shift+edge/2}         0
+ {first+2.5*period+fall_shift-edge/2}  0      {first+2.5*period+fall_shift+edge/2}  {vdd})
rfb      fb_src   fb_drv   50
xrefdrv  ref_drv  0 0 vdd vdd ref  sky130_fd_sc_hd__inv_2
xfbdrv   fb_drv   0 0 vdd vdd fb   sky130_fd_sc_hd__inv_2

* block under test and the sampler sharing its inputs
* A second sampler with its inputs swapped gives ref and fb the same load,
* so that both pins have the same edge and pin_offset_ps is the true skew.
xdut     vdd 0 ref fb up up_b dn dn_b  pfd
xbbpd    vdd 0 ref fb bb  bbpd
xbbtwin  vdd 0 fb ref bb_twin  bbpd
xbbld    bb 0 0 vdd vdd bb_ld  sky130_fd_sc_hd__inv_1
xbbtld   bb_twin 0 0 vdd vdd bb_twin_ld  sky130_fd_sc_hd__inv_1

* pumps on their bias, preset released, pcode at mid-code 16
vhigh    high_src  0  {vdd}
rhigh    high_src  high_a  50
vlow     low_src   0  0
rlow     low_src   low_a   50
xben     high_a  0 0 vdd vdd bias_en    sky130_fd_sc_hd__buf_2
xbpre    low_a   0 0 vdd vdd preset     sky130_fd_sc_hd__buf_2
xbcode   high_a  0 0 vdd vdd code_high  sky130_fd_sc_hd__buf_2
xbzero   low_a   0 0 vdd vdd code_low   sky130_fd_sc_hd__buf_2
xbias    vdd 0 bias_en ibias vmid  bias
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}
xcpi     vdd 0 up up_b dn dn_b preset vmid ibias vi  cp_int
xcpp     vdd 0 up up_b dn dn_b code_high code_low code_low code_low code_low ibias vmid vp  cp_prop

* wire loads
cw_up    up     0  2f
cw_up_b  up_b   0  2f
cw_dn    dn     0  2f
cw_dn_b  dn_b   0  2f
cw_ref   ref    0  4f
cw_fb    fb     0  4f

.tran 1p 48n 0 10p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2
let ta0 = 20.5n
let ta1 = 25n
let tb0 = 39.5n
let tb1 = 46n

* aligned cycle
meas tran up_rise_a  when v(up)=$&half   rise=1 from=$&ta0 to=$&ta1
meas tran up_fall_a  when v(up)=$&half   fall=1 from=$&ta0 to=$&ta1
meas tran dn_rise_a  when v(dn)=$&half   rise=1 from=$&ta0 to=$&ta1
meas tran dn_fall_a  when v(dn)=$&half   fall=1 from=$&ta0 to=$&ta1
meas tran upb_fall_a when v(up_b)=$&half fall=1 from=$&ta0 to=$&ta1
meas tran upb_rise_a when v(up_b)=$&half rise=1 from=$&ta0 to=$&ta1
meas tran dnb_fall_a when v(dn_b)=$&half fall=1 from=$&ta0 to=$&ta1
meas tran dnb_rise_a when v(dn_b)=$&half rise=1 from=$&ta0 to=$&ta1
let reset_ps = (min(up_fall_a, dn_fall_a) - max(up_rise_a, dn_rise_a)) * 1e12
let up_skew_ps = max(abs(up_rise_a - upb_fall_a), abs(up_fall_a - upb_rise_a)) * 1e12
let dn_skew_ps = max(abs(dn_rise_a - dnb_fall_a), abs(dn_fall_a - dnb_rise_a)) * 1e12

* offset cycle
meas tran ref_edge   when v(ref)=$&half rise=1 from=$&tb0 to=$&tb1
meas tran fb_edge    when v(fb)=$&half  rise=1 from=$&tb0 to=$&tb1
meas tran up_rise_b  when v(up)=$&half  rise=1 from=$&tb0 to=$&tb1
meas tran up_fall_b  when v(up)=$&half  fall=1 from=$&tb0 to=$&tb1
meas tran dn_rise_b  when v(dn)=$&half  rise=1 from=$&tb0 to=$&tb1
meas tran dn_fall_b  when v(dn)=$&half  fall=1 from=$&tb0 to=$&tb1
let pin_offset_ps = (fb_edge - ref_edge) * 1e12
let up_width_ps = (up_fall_b - up_rise_b) * 1e12
let dn_width_ps = (dn_fall_b - dn_rise_b) * 1e12
let net_ps = up_width_ps - dn_width_ps
let net_error_ps = net_ps - pin_offset_ps

print reset_ps up_skew_ps dn_skew_ps pin_offset_ps up_width_ps dn_width_ps net_ps net_error_ps
.endc
.end
