* ============================================================================
* outbuf.spice                Ring node buffer into the clock-tree input
* ============================================================================
.subckt outbuf vdd vss in out

* input stage
* The pmos is 3.6 times the nmos so the threshold sits at the centre of the ring
* swing, which the starved pull-down lifts above vdd/2. It sets the output duty
* cycle: 1.6 um gave 51.5% and 2.2 um gave 47.3% at tt, 800 MHz.
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.55  l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* output stage
xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=2.4   l=0.15  ad=0.696 as=0.696 pd=5.38 ps=5.38
xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.4   l=0.15  ad=1.566 as=1.566 pd=11.38 ps=11.38

* wire loads
cw_mid  mid  vss  0.8f
cw_out  out  vss  1.5f
.ends
