* ============================================================================
* bbpd.spice                  Bang-bang sampler on the reference edge
* ============================================================================
.subckt bbpd vdd vss ref fb bb

* data inverters
* Long channels delay fb by the aperture of the latch, so the decision
* falls at the reference edge and tracks it over the corners.
xmn1   data_b        fb            vss           vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.42  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp1   data_b        fb            vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.84  l=0.42  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn2   data          data_b        vss           vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.42  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2   data          data_b        vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.84  l=0.42  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* strongarm latch
* ----------------------------------------------------------------------------
* The tail and the precharge devices take ref directly, so the sampling
* instant follows the pin with no buffer delay.
xmn3   tail          ref           vss           vss  sky130_fd_pr__nfet_01v8   w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* input pair
xmn4   node_p        data          tail          vss  sky130_fd_pr__nfet_01v8   w=2.0   l=0.3   ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn5   node_n        data_b        tail          vss  sky130_fd_pr__nfet_01v8   w=2.0   l=0.3   ad=0.580 as=0.580 pd=4.58 ps=4.58

* regeneration
xmn6   out_n         out_p         node_p        vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn7   out_p         out_n         node_n        vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp3   out_n         out_p         vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp4   out_p         out_n         vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58

* precharge
xmp5   out_n         ref           vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp6   out_p         ref           vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp7   node_p        ref           vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp8   node_n        ref           vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* hold latch and output
* ----------------------------------------------------------------------------
xmn8   held          out_n         held_s        vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn9   held_s        held_b        vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp9   held          out_n         vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp10  held          held_b        vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn10  held_b        out_p         held_b_s      vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn11  held_b_s      held          vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp11  held_b        out_p         vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp12  held_b        held          vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86

xmn12  bb            held_b        vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp13  bb            held_b        vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire loads
cw_ref         ref         vss  1.5f
cw_data_b      data_b      vss  0.5f
cw_data        data        vss  0.8f
cw_tail        tail        vss  0.5f
cw_node_p      node_p      vss  0.5f
cw_node_n      node_n      vss  0.5f
cw_out_p       out_p       vss  0.8f
cw_out_n       out_n       vss  0.8f
cw_held        held        vss  0.8f
cw_held_b      held_b      vss  0.8f
cw_held_s      held_s      vss  0.5f
cw_held_b_s    held_b_s    vss  0.5f
cw_bb          bb          vss  1.0f
.ends
