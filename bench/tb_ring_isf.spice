ring_core impulse sensitivity from charge kicks against an unkicked twin
* ============================================================================
* tb_ring_isf.spice           Ring impulse sensitivity from charge kicks
* ============================================================================
* Parameters from the runner: band, vi, vp, vt, f_est (Hz), q_kick (C), kicks,
* rail_kicks, spacing (ring cycles from one kick to the next),
* start_cycles, kick_width and kick_edge (s).

* Two identical rings run on one time grid, so that the phase shift of each
* kick is read against an unkicked twin with the same numerical error.

.param period=1/f_est
.param i_kick={q_kick/(kick_width+kick_edge)}
.param t_node={start_cycles*period}
.param node_step={(spacing+1/kicks)*period}
.param t_rail={t_node+kicks*node_step}
.param rail_step={(spacing+1/(8*rail_kicks))*period}
.param t_check={t_rail+rail_kicks*rail_step}
.param t_half={t_check+period}
.param pair_step={2.5*period}

.csparam t_warm={start_cycles*period}
.csparam start_cycles={start_cycles}
.csparam cycles_run={start_cycles+(kicks+rail_kicks)*spacing+1.125+5}
.csparam v_mid={vdd/2}

* ----------------------------------------------------------------------------
* supplies and band bits
* ----------------------------------------------------------------------------
vcore  vdd_core  0  {vdd}
vbuf   vdd_buf   0  {vdd}

.param bit3={floor(band/8)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit0={band-2*floor(band/2)}
* The band bits are static here, so they come from DC sources through 50 Ohm
* rather than the buf_2 drivers of tb_vco.spice, which cost run time alone.
vb3   b3_src  0  {bit3*vdd}
vb2   b2_src  0  {bit2*vdd}
vb1   b1_src  0  {bit1*vdd}
vb0   b0_src  0  {bit0*vdd}
rb3   b3_src  band3  50
rb2   b2_src  band2  50
rb1   b1_src  band1  50
rb0   b0_src  band0  50

* ----------------------------------------------------------------------------
* ring with its loads, as in tb_vco.spice
* ----------------------------------------------------------------------------
* Each clock-tree clkbuf_16 and the prescaler are lumped into their input
* capacitance, as in the VCO sweep: outbuf isolates the ring from them.
.subckt ring_under_test vdd_core vdd_buf vi_set vp_set vt_set band3 band2 band1 band0
+ p0 p1 p2 p3 p4 p5 p6 p7
rvi   vi_set  vi  1k
cvi   vi      0   1p
rvp   vp_set  vp  1k
cvp   vp      0   1p
rvt   vt_set  vt  1k
cvt   vt      0   1p
xring vdd_core 0 vi vp vt band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7  ring_core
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
xt0    ck_t   tree_input
xt2    dqs_t  tree_input
xt4    ck_c   tree_input
xt6    dqs_c  tree_input
cpre   pre_clk  0  6f
cwpre  pre_clk  0  2f
cd3    dum3     0  8f
cd5    dum5     0  8f
cd7    dum7     0  8f
.ends

.subckt tree_input in
cw1  in   0    22f
rw   in   far  47
cw2  far  0    22f
ccb  far  0    7f
.ends

* Each ring has its own control filter, so that a kick cannot reach the twin.
vvi   vi_src  0  {vi}
vvp   vp_src  0  {vp}
vvt   vt_src  0  {vt}
xk  vdd_core vdd_buf vi_src vp_src vt_src band3 band2 band1 band0 k0 k1 k2 k3 k4 k5 k6 k7  ring_under_test
xr  vdd_core vdd_buf vi_src vp_src vt_src band3 band2 band1 band0 r0 r1 r2 r3 r4 r5 r6 r7  ring_under_test

* ----------------------------------------------------------------------------
* charge kicks
* ----------------------------------------------------------------------------
* Each train steps its phase by a fraction of a cycle: p0 by 1/kicks, the
* rail by 1/(8 rail_kicks), as its sensitivity repeats every eighth of a
* cycle. The check train is a full and a half charge on p0 one cycle apart,
* twice, half a cycle apart. Each train passes a 0 V sensor, so the script
* reads every kick's time and charge from the run itself.
inode         0      kick_node   pulse(0 {i_kick}   {t_node}  {kick_edge} {kick_edge} {kick_width} {node_step}  {kicks})
irail         0      kick_rail   pulse(0 {i_kick}   {t_rail}  {kick_edge} {kick_edge} {kick_width} {rail_step}  {rail_kicks})
ifull         0      kick_check  pulse(0 {i_kick}   {t_check} {kick_edge} {kick_edge} {kick_width} {pair_step}  2)
ihalf         0      kick_check  pulse(0 {i_kick/2} {t_half}  {kick_edge} {kick_edge} {kick_width} {pair_step}  2)
vsense_node   kick_node   k0            0
vsense_rail   kick_rail   xk.xring.vsn  0
vsense_check  kick_check  k0            0

* Both rings start from discharged nodes with p0 high, as in tb_vco.spice.
.ic v(k0)={vdd} v(r0)={vdd} v(xk.vi)={vi} v(xk.vp)={vp} v(xk.vt)={vt} v(xr.vi)={vi} v(xr.vp)={vp} v(xr.vt)={vt}

* KLU in place of ngspice's default Sparse 1.3, which took 20% longer here.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(xr.xring.vsn) i(vsense_node) i(vsense_rail) i(vsense_check)

* Short coarse run for the period, so that the trains step by close
* fractions of it. Each kick's phase is measured on the kicked ring itself.
* The period is taken from rises 9 to 13, because the ring with its vt device
* settles over about eight cycles from uic at ff: rises 2 to 5 read it 1% short,
* and the half-charge check kicks then missed their full-charge partners'
* phases by 0.011 cycles.
let warm_step = t_warm/(50*start_cycles)
let warm_stop = 4.5*t_warm
tran $&warm_step $&warm_stop 0 $&warm_step uic
meas tran t_a when v(r0)=$&v_mid rise=9
meas tran t_b when v(r0)=$&v_mid rise=13
let period_run = (t_b-t_a)/4
let f_run = 1/period_run
set f_warm = "$&f_run"
alterparam f_est = $&f_run
reset

* kick run, 200 steps a cycle
let t_step = period_run/200
let t_stop = period_run*cycles_run
tran $&t_step $&t_stop 0 $&t_step uic
wrdata isf.txt v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(xr.xring.vsn) i(vsense_node) i(vsense_rail) i(vsense_check)
echo "warm_freq_hz = $f_warm"
.endc
.end
