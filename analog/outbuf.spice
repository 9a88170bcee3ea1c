* ============================================================================
* outbuf.spice                Balanced buffer of a ring node pair
* ============================================================================
* inp carries p<k> and inn p<k+4>. A mid node falls on its own input's
* rising edge, and the cross-coupled pmos pair raises it when the other mid
* node falls on the other input's, half a period later.
.subckt outbuf vdd vss inp inn outp outn

* input stages
* The rising output edges set the quadrature and follow the input nmos, so
* most of the input area goes to it. Every device is twice the size first
* chosen (1.4/0.3 and 1.1/0.15 um at the input), which took the buffer's
* share of the quadrature error from 2.4 to 1.6 ps sigma on the extracted
* ring at tt for 4% of the top band at ss.
xmn1p  midp  inp   vss   vss  sky130_fd_pr__nfet_01v8  w=2.8   l=0.3   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmp1p  midp  inp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2.2   l=0.15  ad=0.638 as=0.638 pd=4.98 ps=4.98
xmn1n  midn  inn   vss   vss  sky130_fd_pr__nfet_01v8  w=2.8   l=0.3   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmp1n  midn  inn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2.2   l=0.15  ad=0.638 as=0.638 pd=4.98 ps=4.98

* cross-coupled pmos pair
* The pair raises a mid node as soon as the other one falls, so each output
* edge follows the fast rising edge of one input and the duty cycle holds
* near 50%. A wider pair fights the input nmos and its own mismatch then
* enters the rising edge.
xmpc1  midp  midn  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.6   l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78
xmpc2  midn  midp  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.6   l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78

* output stages
* The mid node rises later than it falls, so the nmos is strong for a
* threshold below vdd/2 that centres the duty cycle. At 7.2/8.8 um the duty
* was 51.7% at tt without mismatch, at 8.8/7.2 um 50.4%.
xmn2p  outp  midp  vss   vss  sky130_fd_pr__nfet_01v8  w=8.8   l=0.15  ad=2.552 as=2.552 pd=18.18 ps=18.18
xmp2p  outp  midp  vdd   vdd  sky130_fd_pr__pfet_01v8  w=7.2   l=0.15  ad=2.088 as=2.088 pd=14.98 ps=14.98
xmn2n  outn  midn  vss   vss  sky130_fd_pr__nfet_01v8  w=8.8   l=0.15  ad=2.552 as=2.552 pd=18.18 ps=18.18
xmp2n  outn  midn  vdd   vdd  sky130_fd_pr__pfet_01v8  w=7.2   l=0.15  ad=2.088 as=2.088 pd=14.98 ps=14.98

* wire loads
cw_midp  midp  vss  1.0f
cw_midn  midn  vss  1.0f
cw_outp  outp  vss  1.5f
cw_outn  outn  vss  1.5f
.ends
