* ============================================================================
* outbuf.spice                Balanced buffer of a ring node pair
* ============================================================================
* inp carries p<k> and inn p<k+4>. A mid node falls on its own input's
* rising edge, and the cross-coupled pmos pair raises it when the other mid
* node falls on the other input's, half a period later.
.subckt outbuf vdd vss inp inn outp outn

* input stages
* The rising output edges set the quadrature and follow the input nmos, so
* most of the input area goes to it. The gate area is 7% below the old
* single-ended input (1.1/0.3 and 2.0/0.15 um), to keep the top band.
xmn1p  midp  inp   vss   vss  sky130_fd_pr__nfet_01v8  w=1.4   l=0.3   ad=0.406 as=0.406 pd=3.38 ps=3.38
xmp1p  midp  inp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.1   l=0.15  ad=0.319 as=0.319 pd=2.78 ps=2.78
xmn1n  midn  inn   vss   vss  sky130_fd_pr__nfet_01v8  w=1.4   l=0.3   ad=0.406 as=0.406 pd=3.38 ps=3.38
xmp1n  midn  inn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.1   l=0.15  ad=0.319 as=0.319 pd=2.78 ps=2.78

* cross-coupled pmos pair
* The pair raises a mid node as soon as the other one falls, so each output
* edge follows the fast rising edge of one input and the duty cycle holds
* near 50%. A wider pair fights the input nmos and its own mismatch then
* enters the rising edge.
xmpc1  midp  midn  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18
xmpc2  midn  midp  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18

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
