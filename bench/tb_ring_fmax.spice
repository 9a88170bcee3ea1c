ring_core fastest band at vi = 1.2 V with its four balanced output buffers
* ============================================================================
* tb_ring_fmax.spice          Top band frequency of the ring core
* ============================================================================

* The time step is fixed at 8 ps, which is 50 steps a cycle up to 2.5 GHz.
.param vi_top=1.2
.param vp_rest=0.85
.param vt={0.4722*vdd}
.csparam v_mid={vdd/2}

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vcore  vdd_core  0  {vdd}
vbuf   vdd_buf   0  {vdd}
vtree  vdd_tree  0  {vdd}
vctl   vdd_ctl   0  {vdd}

* ----------------------------------------------------------------------------
* control voltages through the loop filter impedance
* ----------------------------------------------------------------------------
vvi  vi_src  0  {vi_top}
rvi  vi_src  vi  1k
cvi  vi      0   1p
vvp  vp_src  0  {vp_rest}
rvp  vp_src  vp  1k
cvp  vp      0   1p
vvt  vt_src  0  {vt}
rvt  vt_src  vt  1k
cvt  vt      0   1p

* ----------------------------------------------------------------------------
* band 15: every band bit at 1 through a buf_2 driver
* ----------------------------------------------------------------------------
vbits  bits_src  0  {vdd}
rb3    bits_src  b3_in  50
rb2    bits_src  b2_in  50
rb1    bits_src  b1_in  50
rb0    bits_src  b0_in  50
xdb3   b3_in  0 0 vdd_ctl vdd_ctl  band3  sky130_fd_sc_hd__buf_2
xdb2   b2_in  0 0 vdd_ctl vdd_ctl  band2  sky130_fd_sc_hd__buf_2
xdb1   b1_in  0 0 vdd_ctl vdd_ctl  band1  sky130_fd_sc_hd__buf_2
xdb0   b0_in  0 0 vdd_ctl vdd_ctl  band0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* ring and buffers
* ----------------------------------------------------------------------------
xring  vdd_core 0 vi vp vt band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7  ring_core
* one balanced buffer on each node pair p<k>, p<k+4>
xbuf0  vdd_buf 0 p0 p4 ck_t   ck_c   outbuf
xbuf2  vdd_buf 0 p2 p6 dqs_t  dqs_c  outbuf
xbuf1  vdd_buf 0 p1 p5 out1   out5   outbuf
xbuf3  vdd_buf 0 p3 p7 out3   out7   outbuf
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
* buffer loads: clock-tree inputs on the four phases, the prescaler's input
* and its wire on each of the other four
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
cl1  out1  0  8f
cl3  out3  0  8f
cl5  out5  0  8f
cl7  out7  0  8f

* start from discharged nodes with one ring node high
.ic v(p0)={vdd} v(vi)={vi_top} v(vp)={vp_rest} v(vt)={vt}

.control
set num_threads=1
tran 8p 45n 0 8p uic

* mean period over 20 cycles once the ring has settled
meas tran t_a when v(ck_t)=$&v_mid rise=10
meas tran t_b when v(ck_t)=$&v_mid rise=30
let fmax_mhz = 20e-6/(t_b-t_a)
echo "fmax_mhz = $&fmax_mhz"
.endc
.end
