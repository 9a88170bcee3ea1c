* ============================================================================
* settle_circuit.spice        Settling run: detector, pumps, bias on transistors
* ============================================================================
* The ring, its buffers and the divider are replaced by an oscillator model
* fitted to the ring's tuning curve at the corner. Everything from the
* reference input to vi and vp is the IP's own transistor netlist.
* Parameters: tref, f_lock, kvi, kvp, kvt, vi_lock, vp_rest, vt_rest, n,
* phase0. The latches that hold the divider's modulus come in as an
* include.

* supplies
vdd    vdd    0  {vdd}

* reference, 50 Ohm source with 300 ps edges
vref   refsrc 0  pulse(0 {vdd} {tref} 300p 300p 9.7n 20n)
rref   refsrc ref_in  50

* logic interface buffers
xbp4  l_pcode4 0 0 vdd vdd pcode4 sky130_fd_sc_hd__buf_2
xbp3  l_pcode3 0 0 vdd vdd pcode3 sky130_fd_sc_hd__buf_2
xbp2  l_pcode2 0 0 vdd vdd pcode2 sky130_fd_sc_hd__buf_2
xbp1  l_pcode1 0 0 vdd vdd pcode1 sky130_fd_sc_hd__buf_2
xbp0  l_pcode0 0 0 vdd vdd pcode0 sky130_fd_sc_hd__buf_2
xbpr  l_preset 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xben  l_bias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbtu  l_track_up     0 0 vdd vdd track_up     sky130_fd_sc_hd__buf_2
xbtd  l_track_dn     0 0 vdd vdd track_dn     sky130_fd_sc_hd__buf_2
xbtp  l_track_preset 0 0 vdd vdd track_preset sky130_fd_sc_hd__buf_2

* IP blocks on transistors
xbias  vdd 0 bias_en ibias vmid  bias
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}
xrefb  vdd 0 ref_in ref  ref_buffer
xpfd   vdd 0 ref fb up up_b dn dn_b  pfd
xbbpd  vdd 0 ref fb bb  bbpd
xcpi   vdd 0 up up_b dn dn_b preset vmid ibias vi  cp_int
xcpp   vdd 0 up up_b dn dn_b pcode4 pcode3 pcode2 pcode1 pcode0 ibias vmid vp  cp_prop
* The logic's sequence is off in the settling run and holds the pump's
* preset, so vt stays at vmid unless the runner drives the pump's lines.
xwin   vdd 0 ref vi vmid vi_high vi_low  vi_window
xtrk   vdd 0 track_up track_dn track_preset vmid ibias vt  track_pump

* oscillator and divider model
* Phase deviation from f_lock in ring cycles on a 1 F integrator, so the node
* stays small and keeps its precision over thousands of cycles.
bphase 0 dphi i = {kvi}*(v(vi)-{vi_lock}) + {kvp}*(v(vp)-{vp_rest}) + {kvt}*(v(vt)-{vt_rest})
cphase dphi 0 1
rphase dphi 0 1e12
.ic v(dphi)=0
* ring gate loads on the control nodes
cgvi   vi  0  20f
cgvp   vp  0  10f
cgvt   vt  0  200f

* The divider takes the logic's modulus when fb rises, as the counter does.
* dpsi carries the feedback phase that moduli other than n/2 add, so that
* fb rises each time the ring has run 2 mod cycles since the last edge.
.model divider_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divider_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model modulus_one  d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model modulus_zero d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
abridge_mod [l_mod3 l_mod2 l_mod1 l_mod0 fb] [dmod3 dmod2 dmod1 dmod0 dfb] divider_in
abridge_held [qmod3 qmod2 qmod1 qmod0] [held3 held2 held1 held0] divider_out
bpsi   0 dpsi i = ({f_lock} + {kvi}*(v(vi)-{vi_lock}) + {kvp}*(v(vp)-{vp_rest}) + {kvt}*(v(vt)-{vt_rest}))
+               * (1/(2*max(3, 8*v(held3) + 4*v(held2) + 2*v(held1) + v(held0))) - 1/{n})
cpsi   dpsi 0 1
rpsi   dpsi 0 1e12
.ic v(dpsi)=0

* Feedback rises each time the feedback phase passes an integer, with an
* edge of about 50 ps, and drives the PFD and sampler through 200 Ohm.
bfb    fbsrc 0 v = {vdd}/2*(1+tanh(140*sin(2*pi*(({f_lock}*time + v(dphi) - {phase0})/{n} + v(dpsi)))))
rfb    fbsrc fb  200

* wire loads
cw_up     up     0  2f
cw_up_b   up_b   0  2f
cw_dn     dn     0  2f
cw_dn_b   dn_b   0  2f
cw_vi     vi     0  5f
cw_vp     vp     0  5f
cw_ibias  ibias  0  10f
cw_vmid   vmid   0  10f
cw_ref    ref    0  3f
cw_fb     fb     0  5f
cw_bb     bb     0  2f
cw_vt     vt     0  5f
cw_vi_hi  vi_high 0 3f
cw_vi_lo  vi_low 0  3f
