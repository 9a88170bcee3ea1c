* ============================================================================
* loop_circuit.spice          Loop bench circuit around the IP
* ============================================================================
* Included by the loop decks with the IP's top level, its supply split by
* block group (scripts/loop_run.py), and the logic or its preset levels.
* Parameters: tref (first reference edge at the source).

* supplies, one for each block group and one for the clock-tree models
vdd_ring       vdd_ring       0  {vdd}
vdd_outbuf     vdd_outbuf     0  {vdd}
vdd_divider    vdd_divider    0  {vdd}
vdd_reference  vdd_reference  0  {vdd}
vdd_pumps      vdd_pumps      0  {vdd}
vdd_buffers    vdd_buffers    0  {vdd}
vtree          vtree          0  {vdd}

* reference, 50 Ohm source with 300 ps edges
vref   refsrc 0  pulse(0 {vdd} {tref} 300p 300p 9.7n 20n)
rref   refsrc ref_in  50

* IP
xtop  vdd_ring vdd_outbuf vdd_divider vdd_reference vdd_pumps vdd_buffers 0 ref_in ck_t ck_c dqs_t dqs_c ref fb bb
+ l_band3 l_band2 l_band1 l_band0 l_pcode4 l_pcode3 l_pcode2 l_pcode1 l_pcode0
+ l_mod3 l_mod2 l_mod1 l_mod0 l_preset l_bias_en l_track_up l_track_dn l_track_preset
+ vi_high vi_low  belq_top

* clock-tree input models, met3 pi into clkbuf_16 on 200 fF
.subckt tree_input vdd vss in
c1   in   vss  22f
r1   in   far  47
c2   far  vss  22f
xb   far  vss vss vdd vdd out  sky130_fd_sc_hd__clkbuf_16
cl   out  vss  200f
.ends tree_input
xt_ck_t   vtree 0 ck_t   tree_input
xt_ck_c   vtree 0 ck_c   tree_input
xt_dqs_t  vtree 0 dqs_t  tree_input
xt_dqs_c  vtree 0 dqs_c  tree_input
