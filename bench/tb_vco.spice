ring_core and output buffers on their loads
* ============================================================================
* tb_vco.spice                Ring oscillator frequency, duty and power
* ============================================================================

* band, vi, vp and vt come from the runner as parameters, vt at the corner's
* vmid unless a point sets it

* time step from a coarse frequency estimate, fast enough for the ff corner
.param f_est={1.25e9*(1+0.45*(vi-0.85))/(1+0.24*(15-band))}
.csparam t_step={1/(50*1.5*f_est)}
.csparam t_stop={30/(0.6*f_est)}
.csparam v_mid={vdd/2}
.csparam v_dd={vdd}

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vcore  vdd_core  0  {vdd}
vbuf   vdd_buf   0  {vdd}
vtree  vdd_tree  0  {vdd}
vctl   vdd_ctl   0  {vdd}
vpre   vdd_pre   0  {vdd}

* ----------------------------------------------------------------------------
* control voltages through the loop filter impedance
* ----------------------------------------------------------------------------
vvi  vi_src  0  {vi}
rvi  vi_src  vi  1k
cvi  vi      0   1p
vvp  vp_src  0  {vp}
rvp  vp_src  vp  1k
cvp  vp      0   1p
vvt  vt_src  0  {vt}
rvt  vt_src  vt  1k
cvt  vt      0   1p

* ----------------------------------------------------------------------------
* band bits from the rails through buf_2 drivers
* ----------------------------------------------------------------------------
.param bit3={floor(band/8)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit0={band-2*floor(band/2)}
vb3   b3_src  0  {bit3*vdd}
vb2   b2_src  0  {bit2*vdd}
vb1   b1_src  0  {bit1*vdd}
vb0   b0_src  0  {bit0*vdd}
rb3   b3_src  b3_in  50
rb2   b2_src  b2_in  50
rb1   b1_src  b1_in  50
rb0   b0_src  b0_in  50
xdb3  b3_in  0 0 vdd_ctl vdd_ctl  band3  sky130_fd_sc_hd__buf_2
xdb2  b2_in  0 0 vdd_ctl vdd_ctl  band2  sky130_fd_sc_hd__buf_2
xdb1  b1_in  0 0 vdd_ctl vdd_ctl  band1  sky130_fd_sc_hd__buf_2
xdb0  b0_in  0 0 vdd_ctl vdd_ctl  band0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* ring and buffers
* ----------------------------------------------------------------------------
xring  vdd_core 0 vi vp vt band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7  ring_core
* one balanced buffer on each node pair p<k>, p<k+4>
xbuf0  vdd_buf 0 p0 p4 ck_t    ck_c   outbuf
xbuf2  vdd_buf 0 p2 p6 dqs_t   dqs_c  outbuf
xbuf1  vdd_buf 0 p1 p5 pre_clk dum5   outbuf
xbuf3  vdd_buf 0 p3 p7 dum3    dum7   outbuf
* wire from each ring core pin to its buffer input, from the floorplan of the
* ring core with the four buffers in a column on its east side and the
* prescaler beside buffer 1 (BELQ datasheet, section 1): the longest route is
* about 40 um, and every route is matched to it, so each node carries
* 0.1 fF per um of 40 um
cwp0  p0  0  4f
cwp1  p1  0  4f
cwp2  p2  0  4f
cwp3  p3  0  4f
cwp4  p4  0  4f
cwp5  p5  0  4f
cwp6  p6  0  4f
cwp7  p7  0  4f

* ----------------------------------------------------------------------------
* clock-tree input models: 300 um of met3 into clkbuf_16 driving 200 fF
* ----------------------------------------------------------------------------
.subckt tree_input vdd in
cw1  in   0    22f
rw   in   far  47
cw2  far  0    22f
xcb  far  0 0 vdd vdd  x  sky130_fd_sc_hd__clkbuf_16
cl   x    0    200f
.ends
xt0  vdd_tree ck_t   tree_input
xt2  vdd_tree dqs_t  tree_input
xt4  vdd_tree ck_c   tree_input
xt6  vdd_tree dqs_c  tree_input

* ----------------------------------------------------------------------------
* prescaler on p1, matching loads on the dummy buffers
* ----------------------------------------------------------------------------
xpre   vdd_pre 0 pre_clk pre_q pre_qb  prescaler
cpq    pre_q    0  5f
cwpre  pre_clk  0  2f
* The prescaler clock input is about 6 fF; each dummy carries that and the same wire.
cd3   dum3     0  8f
cd5   dum5     0  8f
cd7   dum7     0  8f

* Power-up start from discharged nodes, with one ring node pulled high and the
* control nodes at their source values. The sweep drops this line for its
* second start state, the DC operating point.
.ic v(p0)={vdd} v(vi)={vi} v(vp)={vp} v(vt)={vt}

.control
set num_threads=1
tran $&t_step $&t_stop 0 $&t_step uic

* frequency and duty over ten cycles after start-up
meas tran t_a when v(ck_t)=$&v_mid rise=12
meas tran t_b when v(ck_t)=$&v_mid rise=22
meas tran t_f when v(ck_t)=$&v_mid fall=1 td=$&t_a
let period = (t_b-t_a)/10
let freq_mhz = 1e-6/period
let duty_pct = 100*(t_f-t_a)/period

* supply power over the same cycles
let p_core = -i(vcore)*v_dd
let p_buf = -i(vbuf)*v_dd
let p_tree = -i(vtree)*v_dd
let p_ctl = -i(vctl)*v_dd
let p_pre = -i(vpre)*v_dd
meas tran core_w avg p_core from=$&t_a to=$&t_b
meas tran buf_w avg p_buf from=$&t_a to=$&t_b
meas tran tree_w avg p_tree from=$&t_a to=$&t_b
meas tran ctl_w avg p_ctl from=$&t_a to=$&t_b
meas tran pre_w avg p_pre from=$&t_a to=$&t_b
let core_mw = core_w*1e3
let buffer_mw = (buf_w+tree_w)*1e3
let prescaler_mw = pre_w*1e3
let power_mw = (core_w+buf_w+tree_w+ctl_w+pre_w)*1e3
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
echo "core_mw = $&core_mw"
echo "buffer_mw = $&buffer_mw"
echo "prescaler_mw = $&prescaler_mw"
.endc
.end
