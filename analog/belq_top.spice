* ============================================================================
* belq_top.spice              BELQ analog top level
* ============================================================================
* The logic's outputs reach the blocks through kit buf_2 cells on the
* analog supply, as in the chip.
.subckt belq_top vdd vss ref_in ck_t ck_c dqs_t dqs_c ref fb bb
+ l_band3 l_band2 l_band1 l_band0 l_pcode4 l_pcode3 l_pcode2 l_pcode1 l_pcode0
+ l_mod3 l_mod2 l_mod1 l_mod0 l_preset l_bias_en

* logic interface buffers
xbb3  l_band3  vss vss vdd vdd band3  sky130_fd_sc_hd__buf_2
xbb2  l_band2  vss vss vdd vdd band2  sky130_fd_sc_hd__buf_2
xbb1  l_band1  vss vss vdd vdd band1  sky130_fd_sc_hd__buf_2
xbb0  l_band0  vss vss vdd vdd band0  sky130_fd_sc_hd__buf_2
xbp4  l_pcode4 vss vss vdd vdd pcode4 sky130_fd_sc_hd__buf_2
xbp3  l_pcode3 vss vss vdd vdd pcode3 sky130_fd_sc_hd__buf_2
xbp2  l_pcode2 vss vss vdd vdd pcode2 sky130_fd_sc_hd__buf_2
xbp1  l_pcode1 vss vss vdd vdd pcode1 sky130_fd_sc_hd__buf_2
xbp0  l_pcode0 vss vss vdd vdd pcode0 sky130_fd_sc_hd__buf_2
xbm3  l_mod3   vss vss vdd vdd mod3   sky130_fd_sc_hd__buf_2
xbm2  l_mod2   vss vss vdd vdd mod2   sky130_fd_sc_hd__buf_2
xbm1  l_mod1   vss vss vdd vdd mod1   sky130_fd_sc_hd__buf_2
xbm0  l_mod0   vss vss vdd vdd mod0   sky130_fd_sc_hd__buf_2
xbpr  l_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xben  l_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2

* bias and reference path
xbias  vdd vss bias_en ibias vmid  bias
xrefb  vdd vss ref_in ref  ref_buffer

* phase detectors
xpfd   vdd vss ref fb up up_b dn dn_b  pfd
xbbpd  vdd vss ref fb bb  bbpd

* pumps
xcpi   vdd vss up up_b dn dn_b preset vmid ibias vi  cp_int
xcpp   vdd vss up up_b dn dn_b pcode4 pcode3 pcode2 pcode1 pcode0 ibias vmid vp  cp_prop

* oscillator
* vt sits on vmid until the tracking pump lands and drives it
xring  vdd vss vi vp vmid band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7  ring_core

* balanced output buffers, one on each node pair p<k>, p<k+4>, so that every
* ring node carries one buffer input
xob0  vdd vss p0 p4 ck_t  ck_c   outbuf
xob2  vdd vss p2 p6 dqs_t dqs_c  outbuf
xob1  vdd vss p1 p5 pclk  dummy5 outbuf
xob3  vdd vss p3 p7 dummy3 dummy7 outbuf
* wire from each ring core pin to its buffer input, from the floorplan of the
* ring core with the four buffers in a column on its east side and the
* prescaler beside buffer 1 (BELQ datasheet, section 1): the longest route is
* about 40 um, and every route is matched to it, so each node carries
* 0.1 fF per um of 40 um
cwp0  p0  vss  4f
cwp1  p1  vss  4f
cwp2  p2  vss  4f
cwp3  p3  vss  4f
cwp4  p4  vss  4f
cwp5  p5  vss  4f
cwp6  p6  vss  4f
cwp7  p7  vss  4f

* feedback divider
xpre   vdd vss pclk pq pq_b  prescaler
xcnt   vdd vss pq mod3 mod2 mod1 mod0 fb  counter

* dummy buffer loads, matching the prescaler input and its wire
cd3       dummy3 vss  9f
cd5       dummy5 vss  9f
cd7       dummy7 vss  9f

* wire loads
cw_up     up     vss  2f
cw_up_b   up_b   vss  2f
cw_dn     dn     vss  2f
cw_dn_b   dn_b   vss  2f
cw_vi     vi     vss  5f
cw_vp     vp     vss  5f
cw_ibias  ibias  vss  10f
cw_vmid   vmid   vss  10f
cw_ref    ref    vss  3f
cw_fb     fb     vss  5f
cw_bb     bb     vss  2f
cw_pclk   pclk   vss  2f
cw_pq     pq     vss  1f
cw_preset preset vss  5f
cw_bias   bias_en vss 5f
cw_band3  band3  vss  5f
cw_band2  band2  vss  5f
cw_band1  band1  vss  5f
cw_band0  band0  vss  5f
cw_pcode4 pcode4 vss  4f
cw_pcode3 pcode3 vss  4f
cw_pcode2 pcode2 vss  4f
cw_pcode1 pcode1 vss  4f
cw_pcode0 pcode0 vss  4f
cw_mod3   mod3   vss  4f
cw_mod2   mod2   vss  4f
cw_mod1   mod1   vss  4f
cw_mod0   mod0   vss  4f
cw_pq_b   pq_b   vss  1f
.ends belq_top
