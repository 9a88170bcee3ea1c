* ============================================================================
* outbuf.spice                Ring node buffer into the clock-tree input
* ============================================================================
.subckt outbuf vdd vss in out

* input stage
* The pmos is strong against the nmos so that the threshold sits at the centre
* of the ring swing, which the starved pull-down lifts above vdd/2. The nmos
* sets the rising output edge, so its mismatch sets the quadrature error. At
* 0.55/0.15 um its rise delay had a 7 to 11 ps sigma; at twice the width and
* length it has 1.6 to 2.1 ps and adds about 2.5 fF to each ring node. The
* pmos width is held at 2 um because a narrower pmos slowed the falling edge.
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=1.1   l=0.3   ad=0.319 as=0.319 pd=2.78 ps=2.78
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* output stage
* The nmos to pmos ratio places the output duty cycle. The input stage pulls
* mid down more slowly than it pulls it up, so a threshold low on mid takes
* the duty down. 2.4/5.4 um gave 51.3 to 53.0% with this input stage, and
* 3.2/4.8 um gives 49.4, 49.6 and 50.7% at tt, ss and ff on the extracted
* ring (the schematic ring runs about 1.5% higher).
xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2   l=0.15  ad=0.928 as=0.928 pd=6.98 ps=6.98
xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.8   l=0.15  ad=1.392 as=1.392 pd=10.18 ps=10.18

* wire loads
cw_mid  mid  vss  0.8f
cw_out  out  vss  1.5f
.ends
