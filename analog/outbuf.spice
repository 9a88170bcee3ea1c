* ============================================================================
* outbuf.spice                Balanced buffer of a ring node pair
* ============================================================================
* Takes p<k> on inp and p<k+4> on inn and drives the true output from inp
* and the complement from inn. A weak cross-coupled pair joins the two mid
* nodes, so both halves switch together where inp and inn cross.
.subckt outbuf vdd vss inp inn outp outn

* input stages
* The pmos is strong against the nmos so that the threshold sits at the centre
* of the ring swing, which the starved pull-down lifts above vdd/2.
xmn1p  midp  inp   vss  vss  sky130_fd_pr__nfet_01v8  w=1.1   l=0.3   ad=0.319 as=0.319 pd=2.78 ps=2.78
xmp1p  midp  inp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn1n  midn  inn   vss  vss  sky130_fd_pr__nfet_01v8  w=1.1   l=0.3   ad=0.319 as=0.319 pd=2.78 ps=2.78
xmp1n  midn  inn   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* coupling pair between the mid nodes
xmnc1  midn  midp  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc1  midn  midp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnc2  midp  midn  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc2  midp  midn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* output stages
xmn2p  outp  midp  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2   l=0.15  ad=0.928 as=0.928 pd=6.98 ps=6.98
xmp2p  outp  midp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.8   l=0.15  ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn2n  outn  midn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2   l=0.15  ad=0.928 as=0.928 pd=6.98 ps=6.98
xmp2n  outn  midn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.8   l=0.15  ad=1.392 as=1.392 pd=10.18 ps=10.18

* wire loads
cw_midp  midp  vss  1.0f
cw_midn  midn  vss  1.0f
cw_outp  outp  vss  1.5f
cw_outn  outn  vss  1.5f
.ends
