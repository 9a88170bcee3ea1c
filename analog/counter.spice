* ============================================================================
* counter.spice               Programmable feedback counter, moduli 3 to 9
* ============================================================================
.subckt counter vdd vss clk mod3 mod2 mod1 mod0 fb

* local inverted clock
xmn_clock        clk_b           clk             vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_clock        clk_b           clk             vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Thermometer count register
* ----------------------------------------------------------------------------

* Every flop is a clocked-CMOS master and slave with its next-state gate folded
* into the master, so count<k> = count<k+1> or (terminal and fill<k>).

* count4 master, fill4 = hold3
xmp_4_in1        master4_up      terminal        vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_4_in2        master4_up      hold3           vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_4_clock      master4         clk             master4_up      vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_4_clock      master4         clk_b           master4_down1   vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_4_in1        master4_down1   terminal        master4_down2   vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_4_in2        master4_down2   hold3           vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* count4 slave
xmp_4_out1       count4_up       master4         vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_4_out2       count4          clk_b           count4_up       vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_4_out1       count4          clk             count4_down     vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_4_out2       count4_down     master4         vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* count3 master, fill3 = hold3 or (hold2 and hold1)
xmp_3_in1        master3_up1     count4          vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_3_in2        master3_up2     terminal        master3_up1     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_3_in3        master3_up3     hold3           master3_up1     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_3_in4        master3_up2     hold2           master3_up3     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_3_in5        master3_up2     hold1           master3_up3     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_3_clock      master3         clk             master3_up2     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_3_clock      master3         clk_b           master3_down1   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_3_in1        master3_down1   count4          vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_3_in2        master3_down1   terminal        master3_down2   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_3_in3        master3_down2   hold3           vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_3_in4        master3_down2   hold2           master3_down3   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_3_in5        master3_down3   hold1           vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* count3 slave
xmp_3_out1       count3_up       master3         vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_3_out2       count3          clk_b           count3_up       vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_3_out1       count3          clk             count3_down     vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_3_out2       count3_down     master3         vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* count2 master, fill2 = hold3 or hold2
xmp_2_in1        master2_up1     count3          vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_2_in2        master2_up2     terminal        master2_up1     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_2_in3        master2_up3     hold3           master2_up1     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_2_in4        master2_up2     hold2           master2_up3     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_2_clock      master2         clk             master2_up2     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_2_clock      master2         clk_b           master2_down1   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_2_in1        master2_down1   count3          vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_2_in2        master2_down1   terminal        master2_down2   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_2_in3        master2_down2   hold3           vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_2_in4        master2_down2   hold2           vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* count2 slave
xmp_2_out1       count2_up       master2         vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_2_out2       count2          clk_b           count2_up       vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_2_out1       count2          clk             count2_down     vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_2_out2       count2_down     master2         vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* count1 master
* fill1 is tied high. Codes 0 to 2 then divide by 2 or 3 and never stall.
xmp_1_in1        master1_up1     count2          vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_1_in2        master1_up2     terminal        master1_up1     vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_1_clock      master1         clk             master1_up2     vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_1_clock      master1         clk_b           master1_down    vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_1_in1        master1_down    count2          vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_1_in2        master1_down    terminal        vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* count1 slave
xmp_1_out1       count1_up       master1         vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_1_out2       count1          clk_b           count1_up       vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_1_out1       count1          clk             count1_down     vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_1_out2       count1_down     master1         vss             vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* ----------------------------------------------------------------------------
* Terminal count and feedback flop
* ----------------------------------------------------------------------------

* terminal = not (count2 or (count1 and fb and hold0))
* The extra term holds the high half for one more cycle when the modulus is odd.
xmp_end1         terminal_up     count2          vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp_end2         terminal        count1          terminal_up     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp_end3         terminal        fb              terminal_up     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp_end4         terminal        hold0           terminal_up     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn_end1         terminal        count2          vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_end2         terminal        count1          terminal_down1  vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_end3         terminal_down1  fb              terminal_down2  vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_end4         terminal_down2  hold0           vss             vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmn_end_b        terminal_b      terminal        vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_end_b        terminal_b      terminal        vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* feedback master, fb_b toggles at terminal count
xmp_fb_in1       master_fb_up1   fb              vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_fb_in2       master_fb_up1   terminal        vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_fb_in3       master_fb_up2   fb_b            master_fb_up1   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_fb_in4       master_fb_up2   terminal_b      master_fb_up1   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_fb_clock     master_fb       clk             master_fb_up2   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_fb_clock     master_fb       clk_b           master_fb_down1 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_fb_in1       master_fb_down1 fb              master_fb_down2 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_fb_in2       master_fb_down2 terminal        vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_fb_in3       master_fb_down1 fb_b            master_fb_down3 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_fb_in4       master_fb_down3 terminal_b      vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* feedback slave
* fb rises when fb_b falls through the clk device, so the feedback edge never
* waits for clk_b and its delay is the same for every modulus.
xmp_fb_out1      fb_b_up         master_fb       vdd             vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmp_fb_out2      fb_b            clk_b           fb_b_up         vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_fb_out1      fb_b            clk             fb_b_down       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_fb_out2      fb_b_down       master_fb       vss             vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output driver
xmn_fb           fb              fb_b            vss             vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xmp_fb           fb              fb_b            vdd             vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Modulus latches
* ----------------------------------------------------------------------------

* The latches follow mod while fb is low and hold it through the high half, so
* both halves of a period count the modulus taken at the load.
* hold3
xmn_hold3_pass   hold3           fb_b            mod3            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold3_pass   hold3           fb              mod3            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold3_inv    hold3_b         hold3           vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold3_inv    hold3_b         hold3           vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The keeper is gated off while the latch follows mod, because a free-running
* keeper matched the pass gate at ss and -40 C and the latch could not be written.
xmp_hold3_keep1  hold3_up        hold3_b         vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold3_keep2  hold3           fb_b            hold3_up        vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold3_keep1  hold3           fb              hold3_down      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold3_keep2  hold3_down      hold3_b         vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold2
xmn_hold2_pass   hold2           fb_b            mod2            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold2_pass   hold2           fb              mod2            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold2_inv    hold2_b         hold2           vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold2_inv    hold2_b         hold2           vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold2_keep1  hold2_up        hold2_b         vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold2_keep2  hold2           fb_b            hold2_up        vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold2_keep1  hold2           fb              hold2_down      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold2_keep2  hold2_down      hold2_b         vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold1
xmn_hold1_pass   hold1           fb_b            mod1            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold1_pass   hold1           fb              mod1            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold1_inv    hold1_b         hold1           vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold1_inv    hold1_b         hold1           vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold1_keep1  hold1_up        hold1_b         vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold1_keep2  hold1           fb_b            hold1_up        vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold1_keep1  hold1           fb              hold1_down      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold1_keep2  hold1_down      hold1_b         vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold0
xmn_hold0_pass   hold0           fb_b            mod0            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold0_pass   hold0           fb              mod0            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold0_inv    hold0_b         hold0           vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold0_inv    hold0_b         hold0           vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold0_keep1  hold0_up        hold0_b         vdd             vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_hold0_keep2  hold0           fb_b            hold0_up        vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold0_keep1  hold0           fb              hold0_down      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_hold0_keep2  hold0_down      hold0_b         vss             vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_clk               clk           vss  3.0f
cw_clk_b             clk_b         vss  3.0f
cw_master4           master4       vss  0.6f
cw_master3           master3       vss  0.6f
cw_master2           master2       vss  0.6f
cw_master1           master1       vss  0.6f
cw_master4_up        master4_up    vss  0.5f
cw_master4_down1     master4_down1 vss  0.5f
cw_master4_down2     master4_down2 vss  0.5f
cw_master3_up1       master3_up1   vss  0.5f
cw_master3_up2       master3_up2   vss  0.5f
cw_master3_up3       master3_up3   vss  0.5f
cw_master3_down1     master3_down1 vss  0.5f
cw_master3_down2     master3_down2 vss  0.5f
cw_master3_down3     master3_down3 vss  0.5f
cw_master2_up1       master2_up1   vss  0.5f
cw_master2_up2       master2_up2   vss  0.5f
cw_master2_up3       master2_up3   vss  0.5f
cw_master2_down1     master2_down1 vss  0.5f
cw_master2_down2     master2_down2 vss  0.5f
cw_master1_up1       master1_up1   vss  0.5f
cw_master1_up2       master1_up2   vss  0.5f
cw_master1_down      master1_down  vss  0.5f
cw_count4            count4        vss  1.2f
cw_count4_up         count4_up     vss  0.5f
cw_count4_down       count4_down   vss  0.5f
cw_count3            count3        vss  1.2f
cw_count3_up         count3_up     vss  0.5f
cw_count3_down       count3_down   vss  0.5f
cw_count2            count2        vss  1.2f
cw_count2_up         count2_up     vss  0.5f
cw_count2_down       count2_down   vss  0.5f
cw_count1            count1        vss  1.2f
cw_count1_up         count1_up     vss  0.5f
cw_count1_down       count1_down   vss  0.5f
cw_terminal          terminal      vss  2.5f
cw_terminal_up       terminal_up   vss  0.5f
cw_terminal_down1    terminal_down1 vss  0.5f
cw_terminal_down2    terminal_down2 vss  0.5f
cw_terminal_b        terminal_b    vss  1.0f
cw_master_fb         master_fb     vss  0.6f
cw_master_fb_up1     master_fb_up1 vss  0.5f
cw_master_fb_up2     master_fb_up2 vss  0.5f
cw_master_fb_down1   master_fb_down1 vss  0.5f
cw_master_fb_down2   master_fb_down2 vss  0.5f
cw_master_fb_down3   master_fb_down3 vss  0.5f
cw_fb_b              fb_b          vss  1.5f
cw_fb_b_up           fb_b_up       vss  0.5f
cw_fb_b_down         fb_b_down     vss  0.5f
cw_fb                fb            vss  4.0f
cw_hold3             hold3         vss  1.5f
cw_hold3_b           hold3_b       vss  0.5f
cw_hold3_up          hold3_up      vss  0.5f
cw_hold3_down        hold3_down    vss  0.5f
cw_hold2             hold2         vss  1.5f
cw_hold2_b           hold2_b       vss  0.5f
cw_hold2_up          hold2_up      vss  0.5f
cw_hold2_down        hold2_down    vss  0.5f
cw_hold1             hold1         vss  1.5f
cw_hold1_b           hold1_b       vss  0.5f
cw_hold1_up          hold1_up      vss  0.5f
cw_hold1_down        hold1_down    vss  0.5f
cw_hold0             hold0         vss  1.5f
cw_hold0_b           hold0_b       vss  0.5f
cw_hold0_up          hold0_up      vss  0.5f
cw_hold0_down        hold0_down    vss  0.5f
.ends
