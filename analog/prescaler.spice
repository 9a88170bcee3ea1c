* ============================================================================
* prescaler.spice             TSPC divide-by-2 on the ring clock
* ============================================================================
.subckt prescaler vdd vss clk q q_b

* sampling stage, follows the inverted state while clk is low
xmp_sample1      sample_up       state           vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_sample2      sample          clk             sample_up       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_sample       sample          state           vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* precharged stage
xmp_eval         eval            clk             vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_eval1        eval            sample          eval_tail       vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_eval2        eval_tail       clk             vss             vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* state stage
* The clocked device sits next to the state node so that the node never shares
* charge with the stack while it floats during clk low.
xmp_state        state           eval            vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn_state1       state           clk             state_tail      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_state2       state_tail      eval            vss             vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

* output buffers
xmn_qb           q_b             state           vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmp_qb           q_b             state           vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_q            q               q_b             vss             vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_q            q               q_b             vdd             vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* wire loads
cw_clk               clk           vss  1.0f
cw_sample            sample        vss  0.5f
cw_sample_up         sample_up     vss  0.5f
cw_eval              eval          vss  0.8f
cw_eval_tail         eval_tail     vss  0.5f
cw_state             state         vss  1.2f
cw_state_tail        state_tail    vss  0.5f
cw_q_b               q_b           vss  1.0f
cw_q                 q             vss  3.0f
.ends
