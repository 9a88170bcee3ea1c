* ============================================================================
* outbuf.spice                Balanced buffer of a ring node pair
* ============================================================================
* inp carries p<k> and inn p<k+4>. Each half is an inverter whose nmos
* outweighs its pmos, held by a cross-coupled pmos pair from the other half,
* so a mid node falls on its own input's fast rising edge and rises on the
* other input's.
.subckt outbuf vdd vss inp inn outp outn

* input stages
* The rising output edges set the quadrature and follow the input nmos, so
* most of the old input area goes to it. The pmos is 1.2 um, not the old
* 2.0 um, because the pmos pair above now pulls the mid node up.
xmn1p  midp  inp   vss   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp1p  midp  inp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.2   l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn1n  midn  inn   vss   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp1n  midn  inn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.2   l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98

* cross-coupled pmos pair
* Minimum width, because a stronger pair holds the mid node against the input
* nmos and its own mismatch then sets the edge.
xmpc1  midp  midn  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpc2  midn  midp  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* output stages
* The mid node rises later than it falls, so the nmos is strong for a
* threshold below vdd/2 that centres the duty cycle.
xmn2p  outp  midp  vss   vss  sky130_fd_pr__nfet_01v8  w=3.6   l=0.15  ad=1.044 as=1.044 pd=7.78 ps=7.78
xmp2p  outp  midp  vdd   vdd  sky130_fd_pr__pfet_01v8  w=4.4   l=0.15  ad=1.276 as=1.276 pd=9.38 ps=9.38
xmn2n  outn  midn  vss   vss  sky130_fd_pr__nfet_01v8  w=3.6   l=0.15  ad=1.044 as=1.044 pd=7.78 ps=7.78
xmp2n  outn  midn  vdd   vdd  sky130_fd_pr__pfet_01v8  w=4.4   l=0.15  ad=1.276 as=1.276 pd=9.38 ps=9.38

* wire loads
cw_midp  midp  vss  1.0f
cw_midn  midn  vss  1.0f
cw_outp  outp  vss  1.5f
cw_outn  outn  vss  1.5f
.ends
