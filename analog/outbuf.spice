* ============================================================================
* outbuf.spice                Ring node buffer into the clock-tree input
* ============================================================================
.subckt outbuf vdd vss in out

* input stage
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0   l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78

* output stage
xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=2.4   l=0.15  ad=0.696 as=0.696 pd=5.38 ps=5.38
xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.4   l=0.15  ad=1.566 as=1.566 pd=11.38 ps=11.38

* wire loads
cw_mid  mid  vss  0.8f
cw_out  out  vss  1.5f
.ends
