* ============================================================================
* outbuf.spice                Ring node buffer into the clock-tree input
* ============================================================================
.subckt outbuf vdd vss in out

* input stage
* The pmos is strong against the nmos so that the threshold sits at the centre
* of the ring swing, which the starved pull-down lifts above vdd/2. The nmos
* sets the rising output edge and with it the quadrature error. At 0.55/0.15 um
* its mismatch gave the rise delay a 7 to 11 ps sigma; at 1.1/0.3 um it has 1.5
* to 2.1 ps, and the extracted ring's top band at ss falls from 898 to 867 MHz.
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=1.1   l=0.3   ad=0.319 as=0.319 pd=2.78 ps=2.78
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* output stage
* The input stage pulls mid down more slowly than it pulls it up, so this
* stage's ratio places the output duty cycle. 3.6/4.4 um, centred on the
* schematic ring, left 47.5% at ss on the extracted ring; 3.2/4.8 um gives 48.6
* to 51.6% there over 20 mismatch samples at each of tt, ss and ff.
xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2   l=0.15  ad=0.928 as=0.928 pd=6.98 ps=6.98
xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.8   l=0.15  ad=1.392 as=1.392 pd=10.18 ps=10.18

* wire loads
cw_mid  mid  vss  0.8f
cw_out  out  vss  1.5f
.ends
