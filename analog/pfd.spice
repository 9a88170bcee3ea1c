* ============================================================================
* pfd.spice                   NAND tri-state phase-frequency detector
* ============================================================================
.subckt pfd vdd vss ref fb up up_b dn dn_b

* ----------------------------------------------------------------------------
* input inverters
* ----------------------------------------------------------------------------
xmn1   ref_b         ref           vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp1   ref_b         ref           vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn2   fb_b          fb            vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2   fb_b          fb            vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10

* ----------------------------------------------------------------------------
* up half
* ----------------------------------------------------------------------------
* edge gate
* Only the ref_b pull-up is wide, to keep up_raw_b light.
xmn3   up_edge       ref_b         up_edge_s     vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn4   up_edge_s     up_raw_b      vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp3   up_edge       ref_b         vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp4   up_edge       up_raw_b      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset latch
xmn5   up_state      up_edge       up_state_s    vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn6   up_state_s    up_clear      vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp5   up_state      up_edge       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp6   up_state      up_clear      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn7   up_clear      up_state      up_clear_s    vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn8   up_clear_s    reset_b       vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp7   up_clear      up_state      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp8   up_clear      reset_b       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* set delay
* Delays the start of the output pulse by about the gate delay of the
* reset path after the ramp, so the overlap is set mostly by the ramp.
xmn9   up_late_b     up_edge       up_late_s     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn10  up_late_s     up_state      vss           vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp9   up_late_b     up_edge       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp10  up_late_b     up_state      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn11  up_late       up_late_b     vss           vss  sky130_fd_pr__nfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp11  up_late       up_late_b     vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10

* output gate
xmn12  up_raw_b      reset_b       up_raw_s1     vss  sky130_fd_pr__nfet_01v8   w=3.5   l=0.15  ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn13  up_raw_s1     up_late       vss           vss  sky130_fd_pr__nfet_01v8   w=3.5   l=0.15  ad=1.015 as=1.015 pd=7.58 ps=7.58
xmp12  up_raw_b      up_late       vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp13  up_raw_b      reset_b       vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58

* drivers
xmn14  up_mid        up_raw_b      vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp14  up_mid        up_raw_b      vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
* The pass gate stands in for the inverter delay of the up_b branch.
xmn15  up_pass       vdd           up_raw_b      vss  sky130_fd_pr__nfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp15  up_pass       vss           up_raw_b      vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn16  up_b          up_mid        vss           vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp16  up_b          up_mid        vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn17  up            up_pass       vss           vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp17  up            up_pass       vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* down half
* ----------------------------------------------------------------------------
* edge gate
xmn18  dn_edge       fb_b          dn_edge_s     vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn19  dn_edge_s     dn_raw_b      vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp18  dn_edge       fb_b          vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp19  dn_edge       dn_raw_b      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset latch
xmn20  dn_state      dn_edge       dn_state_s    vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn21  dn_state_s    dn_clear      vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp20  dn_state      dn_edge       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp21  dn_state      dn_clear      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn22  dn_clear      dn_state      dn_clear_s    vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn23  dn_clear_s    reset_b       vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp22  dn_clear      dn_state      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp23  dn_clear      reset_b       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* set delay
xmn24  dn_late_b     dn_edge       dn_late_s     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn25  dn_late_s     dn_state      vss           vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp24  dn_late_b     dn_edge       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp25  dn_late_b     dn_state      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn26  dn_late       dn_late_b     vss           vss  sky130_fd_pr__nfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp26  dn_late       dn_late_b     vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10

* output gate
xmn27  dn_raw_b      reset_b       dn_raw_s1     vss  sky130_fd_pr__nfet_01v8   w=3.5   l=0.15  ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn28  dn_raw_s1     dn_late       vss           vss  sky130_fd_pr__nfet_01v8   w=3.5   l=0.15  ad=1.015 as=1.015 pd=7.58 ps=7.58
xmp27  dn_raw_b      dn_late       vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp28  dn_raw_b      reset_b       vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58

* drivers
xmn29  dn_mid        dn_raw_b      vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp29  dn_mid        dn_raw_b      vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn30  dn_pass       vdd           dn_raw_b      vss  sky130_fd_pr__nfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp30  dn_pass       vss           dn_raw_b      vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn31  dn_b          dn_mid        vss           vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp31  dn_b          dn_mid        vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58
xmn32  dn            dn_pass       vss           vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp32  dn            dn_pass       vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.0   l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------
* gate and ramp
* Two stacks in opposite order make the reset timing the same whichever
* edge arrives last. The edges sit at the foot so that an early edge
* does not discharge the stack ahead of the late one.
xmn33  reset_tail    up_state      reset_s1      vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn34  reset_s1      dn_state      reset_s2      vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn35  reset_s2      up_edge       reset_s3      vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn36  reset_s3      dn_edge       vss           vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn37  reset_tail    dn_state      reset_s4      vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn38  reset_s4      up_state      reset_s5      vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn39  reset_s5      dn_edge       reset_s6      vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn40  reset_s6      up_edge       vss           vss  sky130_fd_pr__nfet_01v8   w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp33  reset_slow    up_edge       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp34  reset_slow    dn_edge       vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp35  reset_slow    up_state      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp36  reset_slow    dn_state      vdd           vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* The resistor sits above the stack so that no node floats at the
* operating point, which the nonlinear xhigh_po model does not tolerate.
xres   reset_slow    reset_tail    vss                sky130_fd_pr__res_xhigh_po w=0.35  l=1.4

* sense and drive
* Strong pmos against a weak long nmos trips near vdd - |Vtp|, which comes
* earlier in the ramp at the hot slow corner and offsets its slower gates.
xmp37  reset         reset_slow    vdd           vdd  sky130_fd_pr__pfet_01v8   w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn41  reset         reset_slow    vss           vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn42  reset_b       reset         vss           vss  sky130_fd_pr__nfet_01v8   w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp38  reset_b       reset         vdd           vdd  sky130_fd_pr__pfet_01v8   w=5.0   l=0.15  ad=1.450 as=1.450 pd=10.58 ps=10.58

* wire loads
cw_ref_b       ref_b       vss  0.8f
cw_fb_b        fb_b        vss  0.8f
cw_up_edge     up_edge     vss  1.5f
cw_up_edge_s   up_edge_s   vss  0.5f
cw_up_state    up_state    vss  1.5f
cw_up_state_s  up_state_s  vss  0.5f
cw_up_clear    up_clear    vss  0.8f
cw_up_clear_s  up_clear_s  vss  0.5f
cw_up_late_b   up_late_b   vss  0.5f
cw_up_late_s   up_late_s   vss  0.5f
cw_up_late     up_late     vss  0.8f
cw_up_raw_b    up_raw_b    vss  1.5f
cw_up_raw_s1   up_raw_s1   vss  0.5f
cw_up_mid      up_mid      vss  0.5f
cw_up_pass     up_pass     vss  0.5f
cw_up          up          vss  1.0f
cw_up_b        up_b        vss  1.0f
cw_dn_edge     dn_edge     vss  1.5f
cw_dn_edge_s   dn_edge_s   vss  0.5f
cw_dn_state    dn_state    vss  1.5f
cw_dn_state_s  dn_state_s  vss  0.5f
cw_dn_clear    dn_clear    vss  0.8f
cw_dn_clear_s  dn_clear_s  vss  0.5f
cw_dn_late_b   dn_late_b   vss  0.5f
cw_dn_late_s   dn_late_s   vss  0.5f
cw_dn_late     dn_late     vss  0.8f
cw_dn_raw_b    dn_raw_b    vss  1.5f
cw_dn_raw_s1   dn_raw_s1   vss  0.5f
cw_dn_mid      dn_mid      vss  0.5f
cw_dn_pass     dn_pass     vss  0.5f
cw_dn          dn          vss  1.0f
cw_dn_b        dn_b        vss  1.0f
cw_reset_slow  reset_slow  vss  0.8f
cw_reset_tail  reset_tail  vss  0.5f
cw_reset_s1    reset_s1    vss  0.5f
cw_reset_s2    reset_s2    vss  0.5f
cw_reset_s3    reset_s3    vss  0.5f
cw_reset_s4    reset_s4    vss  0.5f
cw_reset_s5    reset_s5    vss  0.5f
cw_reset_s6    reset_s6    vss  0.5f
cw_reset       reset       vss  0.8f
cw_reset_b     reset_b     vss  2.5f
.ends
