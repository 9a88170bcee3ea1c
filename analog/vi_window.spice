* ============================================================================
* vi_window.spice             vi window comparator about vmid
* ============================================================================
.subckt vi_window vdd vss clk vi vmid vi_high vi_low

* ----------------------------------------------------------------------------
* threshold string
* ----------------------------------------------------------------------------
* 36 units of 10 kOhm, 19 above vmid and 17 below, the ratio of the bias
* block's divider, so no current flows into vmid. Three units each side of
* vmid give 0.15 V at 1.8 V, and the step scales with vdd. The long legs
* (16 and 14 units) are drawn as one piece each.
xr_top               vdd              tap_high         vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=50.72
xr_high3             tap_high         string_high2     vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=3.17
xr_high2             string_high2     string_high1     vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=3.17
xr_high1             string_high1     vmid             vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=3.17
xr_low1              vmid             string_low1      vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=3.17
xr_low2              string_low1      string_low2      vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=3.17
xr_low3              string_low2      tap_low          vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=3.17
xr_bottom            tap_low          vss              vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=44.38

* Holds each tap through the latch's kick on the preamplifier.
xc_tap_high          tap_high         vss              sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tap_low           tap_low          vss              sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* preamplifier bias
* ----------------------------------------------------------------------------
* About 3.5 uA, vdd less one gate voltage across xr_bias.
xr_bias              vdd              bias_gate        vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=88.0
xmn_bias             bias_gate        bias_gate        vss              vss  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.290 as=0.290 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* clock buffer
* ----------------------------------------------------------------------------
xmn_clock1           clock_b          clk              vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_clock1           clock_b          clk              vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_clock2           clock            clock_b          vss              vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_clock2           clock            clock_b          vdd              vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* high comparator, vi against tap_high
* ----------------------------------------------------------------------------
* preamplifier
* The vi gate keeps a steady bias through every clock phase, so the latch's
* switching charge stays off C_I. The pair is 16 um2 a device for offset,
* and each 240 kOhm load drops about 0.4 V, a gain of about 8, so the latch's
* own offset counts little.
xmn_pre_tail_high    pre_tail_high    bias_gate        vss              vss  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_pre_plus_high    amp_n_high       vi               pre_tail_high    vss  sky130_fd_pr__nfet_01v8  w=8.0  l=2.0  ad=2.320 as=2.320 pd=16.58 ps=16.58
xmn_pre_minus_high   amp_p_high       tap_high         pre_tail_high    vss  sky130_fd_pr__nfet_01v8  w=8.0  l=2.0  ad=2.320 as=2.320 pd=16.58 ps=16.58
xr_load_p_high       vdd              amp_p_high      vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=76.08
xr_load_n_high       vdd              amp_n_high      vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=76.08

* StrongARM latch
xmn_tail_high        tail_high        clock            vss              vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_in_p_high        node_p_high      amp_p_high       tail_high        vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.5  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn_in_n_high        node_n_high      amp_n_high       tail_high        vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.5  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn_latch_p_high     latch_p_high     latch_n_high     node_p_high      vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_latch_n_high     latch_n_high     latch_p_high     node_n_high      vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_latch_p_high     latch_p_high     latch_n_high     vdd              vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_latch_n_high     latch_n_high     latch_p_high     vdd              vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_pre_lp_high      latch_p_high     clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_pre_ln_high      latch_n_high     clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_pre_np_high      node_p_high      clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_pre_nn_high      node_n_high      clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch buffers
* Keep the hold latch's switching off the latch nodes, where its Miller
* charge favoured the previous decision by several millivolts.
xmn_set_high         set_high         latch_p_high     vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_set_high         set_high         latch_p_high     vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn_clear_high       clear_high       latch_n_high     vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_clear_high       clear_high       latch_n_high     vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* hold latch, set when latch_p_high falls (vi above tap_high)
xmn_hold_high1       hold_high        clear_high       vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold_high2       hold_high        hold_high_b      vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold_high1       hold_high_s      clear_high       vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_hold_high2       hold_high        hold_high_b      hold_high_s      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_hold_high3       hold_high_b      set_high         vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold_high4       hold_high_b      hold_high        vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold_high3       hold_high_b_s    set_high         vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_hold_high4       hold_high_b      hold_high        hold_high_b_s    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
xmn_out_high         vi_high          hold_high_b      vss              vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_out_high         vi_high          hold_high_b      vdd              vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* low comparator, tap_low against vi
* ----------------------------------------------------------------------------
* preamplifier
xmn_pre_tail_low     pre_tail_low     bias_gate        vss              vss  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_pre_plus_low     amp_n_low        tap_low          pre_tail_low     vss  sky130_fd_pr__nfet_01v8  w=8.0  l=2.0  ad=2.320 as=2.320 pd=16.58 ps=16.58
xmn_pre_minus_low    amp_p_low        vi               pre_tail_low     vss  sky130_fd_pr__nfet_01v8  w=8.0  l=2.0  ad=2.320 as=2.320 pd=16.58 ps=16.58
xr_load_p_low        vdd              amp_p_low       vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=76.08
xr_load_n_low        vdd              amp_n_low       vss  sky130_fd_pr__res_xhigh_po  w=0.69 l=76.08

* StrongARM latch
xmn_tail_low         tail_low         clock            vss              vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_in_p_low         node_p_low       amp_p_low        tail_low         vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.5  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn_in_n_low         node_n_low       amp_n_low        tail_low         vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.5  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn_latch_p_low      latch_p_low      latch_n_low      node_p_low       vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_latch_n_low      latch_n_low      latch_p_low      node_n_low       vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_latch_p_low      latch_p_low      latch_n_low      vdd              vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_latch_n_low      latch_n_low      latch_p_low      vdd              vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_pre_lp_low       latch_p_low      clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_pre_ln_low       latch_n_low      clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_pre_np_low       node_p_low       clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_pre_nn_low       node_n_low       clock            vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch buffers
xmn_set_low          set_low          latch_p_low      vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_set_low          set_low          latch_p_low      vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn_clear_low        clear_low        latch_n_low      vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_clear_low        clear_low        latch_n_low      vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* hold latch, set when latch_p_low falls (vi below tap_low)
xmn_hold_low1        hold_low         clear_low        vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold_low2        hold_low         hold_low_b       vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold_low1        hold_low_s       clear_low        vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_hold_low2        hold_low         hold_low_b       hold_low_s       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_hold_low3        hold_low_b       set_low          vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold_low4        hold_low_b       hold_low         vss              vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold_low3        hold_low_b_s     set_low          vdd              vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_hold_low4        hold_low_b       hold_low         hold_low_b_s     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
xmn_out_low          vi_low           hold_low_b       vss              vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_out_low          vi_low           hold_low_b       vdd              vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw_clk               clk              vss  1.0f
cw_clock_b           clock_b          vss  0.8f
cw_clock             clock            vss  4.0f
cw_vi                vi               vss  3.0f
cw_vmid              vmid             vss  1.0f
cw_tap_high          tap_high         vss  2.0f
cw_tap_low           tap_low          vss  2.0f
cw_string_high1      string_high1     vss  0.5f
cw_string_high2      string_high2     vss  0.5f
cw_string_low1       string_low1      vss  0.5f
cw_string_low2       string_low2      vss  0.5f
cw_bias_gate         bias_gate        vss  2.0f
cw_pre_tail_high     pre_tail_high    vss  0.5f
cw_amp_p_high        amp_p_high       vss  1.5f
cw_amp_n_high        amp_n_high       vss  1.5f
cw_tail_high         tail_high        vss  0.5f
cw_node_p_high       node_p_high      vss  0.5f
cw_node_n_high       node_n_high      vss  0.5f
cw_latch_p_high      latch_p_high     vss  0.8f
cw_latch_n_high      latch_n_high     vss  0.8f
cw_set_high          set_high         vss  0.8f
cw_clear_high        clear_high       vss  0.8f
cw_hold_high         hold_high        vss  0.8f
cw_hold_high_b       hold_high_b      vss  0.8f
cw_hold_high_s       hold_high_s      vss  0.5f
cw_hold_high_b_s     hold_high_b_s    vss  0.5f
cw_vi_high           vi_high          vss  1.0f
cw_pre_tail_low      pre_tail_low     vss  0.5f
cw_amp_p_low         amp_p_low        vss  1.5f
cw_amp_n_low         amp_n_low        vss  1.5f
cw_tail_low          tail_low         vss  0.5f
cw_node_p_low        node_p_low       vss  0.5f
cw_node_n_low        node_n_low       vss  0.5f
cw_latch_p_low       latch_p_low      vss  0.8f
cw_latch_n_low       latch_n_low      vss  0.8f
cw_set_low           set_low          vss  0.8f
cw_clear_low         clear_low        vss  0.8f
cw_hold_low          hold_low         vss  0.8f
cw_hold_low_b        hold_low_b       vss  0.8f
cw_hold_low_s        hold_low_s       vss  0.5f
cw_hold_low_b_s      hold_low_b_s     vss  0.5f
cw_vi_low            vi_low           vss  1.0f
.ends
