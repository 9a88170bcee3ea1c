* ============================================================================
* ref_buffer.spice            Reference input buffer
* ============================================================================
.subckt ref_buffer vdd vss ref_in ref

* input stage
* Kept small so the pin stays far below 50 fF and the crowbar current of a
* 1 ns input edge stays low.
xmn1   stage1        ref_in        vss           vss  sky130_fd_pr__nfet_01v8   w=0.64  l=0.15  ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp1   stage1        ref_in        vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10

* taper
xmn2   stage2        stage1        vss           vss  sky130_fd_pr__nfet_01v8   w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2   stage2        stage1        vdd           vdd  sky130_fd_pr__pfet_01v8   w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn3   stage3        stage2        vss           vss  sky130_fd_pr__nfet_01v8   w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp3   stage3        stage2        vdd           vdd  sky130_fd_pr__pfet_01v8   w=3.0   l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58

* output stage
xmn4   ref           stage3        vss           vss  sky130_fd_pr__nfet_01v8   w=3.0   l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58
xmp4   ref           stage3        vdd           vdd  sky130_fd_pr__pfet_01v8   w=6.0   l=0.15  ad=1.740 as=1.740 pd=12.58 ps=12.58

* wire loads
cw_stage1      stage1      vss  0.5f
cw_stage2      stage2      vss  0.5f
cw_stage3      stage3      vss  0.8f
cw_ref         ref         vss  1.0f
.ends
