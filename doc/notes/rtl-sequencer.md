# Logic sequencer, band search, lock detection and register port

belq_logic runs the start-up sequence on its own from the reset value of CTRL (enable, auto sequence, dither, LMS and relock set). The reference domain holds the registers, the sequencer, the band search, the dither and the LMS. The feedback domain holds an 8-bit Gray counter and the watchdog. A phase window compares ref and fb with copies delayed by two kit delay cells.

## 1. Ports

The ports are listed below. Every output but reg_rdata is a register or a few gates on registers, so the watchdog reaches the outputs without a reference edge.

| Port | Direction | Function |
|---|---|---|
| ref_clk, fb | input | reference and feedback clocks |
| bb | input | bang-bang sign, taken on the falling reference edge |
| rst_n | input | asynchronous reset, released on the second edge of each clock |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | input | register write, taken on the rising reference edge |
| reg_rdata[7:0] | output | read-back, combinational from reg_addr |
| mod[3:0] | output | counter modulus, changed on the falling reference edge |
| band[3:0] | output | band in use |
| pcode[4:0] | output | proportional code, 0 while preset is asserted |
| preset | output | vi held at vmid and the integral pump off |
| bias_en | output | CTRL.enable |
| lock, loss_of_lock, cal_failed | output | status flags |

Register writes within the first two reference cycles after rst_n rises are lost, because the reset is still held by its synchroniser.

## 2. Sequence

The steps and their lengths in reference cycles are given below, against the lock-time budget of the architecture (section 5). The STEP column is the value read from address 6.

| STEP | Step | Budget | Logic |
|---|---|---|---|
| 1 | Bias start-up, preset | 50 | 50 from CTRL.enable, plus 3 for the reset synchroniser and the idle step |
| 2 | Band search, preset | 144 | 272, four steps of 4 + 64 |
| 3 | Loop closed at pcode 16 | 150 | 150 |
| 4 | Calibration, dither on | 768 | 801 to 832 |
| 5 | Code frozen, dither stopping | | 32 |
| 6 | Settling, code frozen | 150 | 150 |
| 7 | Lock check, four windows | 128 | 128 |
| | Total | 1390 (27.8 us) | 1586 to 1617 (31.7 to 32.3 us) |

The band search is longer than its budget because each step counts 64 cycles (section 3). The calibration step is longer than its budget because the dither starts only at the boundary of its own 32-cycle window (up to 32 cycles), and the LMS takes its first update from the second whole window (64 cycles), so 24 updates end 801 to 832 cycles after the step begins. The dither then runs to the end of its window before the second settling starts. A throw-away Icarus testbench with a behavioural ring saw lock 1465 cycles (29.29 us) after reset release at M = 8 with the search's first windows of 32 cycles. The model's cold starts on the three corner tables lock 31.85 us after release at every M with the present search.

Step 8 is lock, step 9 a loss with relock clear (the loop stays closed, lock stays low, and a CTRL write restarts from band search), and step 10 a stopped reference. Step 0 is idle, taken whenever CTRL.enable or CTRL.auto is clear.

An accepted MODULUS write that changes M clears search done and restarts from band search. In the bias step it only clears search done, so band search never starts before the bias timer has run out. A refused write sets the error bit and changes nothing else.

## 3. Band search

Band 8 is tried first, then the binary search sets or clears one bit a step: a count of 64 or less keeps the bit, so the next try is faster. Each step lets the band settle for 4 cycles and counts feedback edges over 64 cycles, so one count is 1.6% of the target. Every tried band gets a score, and the search ends on the band of highest score, not on the last one tried. The score is the margin that the band keeps at the target on its tighter side. From the count c and the band's reach down (D, to vi = 0.5 V) and up (U, to vi = 1.2 V) from the vi preset, both in 1/256 of the preset frequency, it is

```
score = min(256 x 64 - c (256 - D), c (256 + U) - 256 x 64)
```

The reach of each band is a constant table in the RTL, the least over the nine ring tables of the extracted ring (tt, ss and ff, each at -40 C, at its own temperature and at 105 C), and a test checks it against the tables. D runs from 21 to 25 and U from 19 to 24. On a tie the slower band wins. When bands 8, 4, 2 and 1 all read fast, band 0 is never counted, and its count is extrapolated as 2 c(1) - c(2).

model/band_search.py replays the decision for a ring table over every count phase (each window may read either whole number next to its real count) and lists the bands the search can end on. The logic bench checks that each corner's cold start ends on one of them (cases search_band_*). On the committed tables the search takes the bands below.

| Corner | M = 4 | M = 5 | M = 6 | M = 7 | M = 8 |
|---|---|---|---|---|---|
| tt | 7 | 10 | 11 or 12 | 13 | 14 |
| ss | 10 or 11 | 12 | 13 or 14 | 14 | 15 |
| ff | 1 | 5 | 8 | 10 | 11 |

The first searches weighed a fast count error by 5/4 against a slow one over 32-cycle windows, which at ff and M = 8 took band 11 or band 12 depending on the count's phase (design review R16). The margin score cannot tell which band holds over the junction's whole temperature range at ff and M = 8, because the count is taken at an unknown temperature (design review R15, logic bench case temperature_drift_ff_m8_from-40, a listed miss).

The 8-bit counter reads up to 255 edges a window, which over 64 cycles is 1.6 GHz at N = 8, above the 1.1 GHz that the search can visit, so a window of 144 counts reads as fast (design review R3). The lock detector keeps its windows of 32 cycles.

## 4. Calibration

Calibration runs when CTRL.lms is set and PCODE's override is clear. The dither runs only when CTRL.dither is also set, and the LMS updates only while the dither runs. The step ends after UPDATES updates (default 24). The code then frozen is the code after the last update whose window sum was zero or negative, so 23, 24 and 25 updates freeze the same code (R13). A code held at 6 or 31 for four updates sets cal_failed and returns pcode to 16 (R6). If the updates have not come within 896 cycles, as with the LMS on and the dither off, calibration fails the same way. A calibration that starts clears cal_failed.

## 5. Lock detection

The lock check passes when each of four 32-cycle windows counts exactly 32 feedback edges and the phase window holds in every cycle of them. A failed check is repeated, and after four failures the sequence restarts from band search. In lock, a window that does not count 32, or a phase window that fails for four cycles in a row, clears lock and sets loss_of_lock. With CTRL.relock set the sequence restarts from band search.

The phase window samples fb on the reference edge delayed by the delay line and ref on the delayed feedback edge, and both samples must be high. The delay line is two sky130_fd_sc_hd__dlygate4sd3_1 cells, about 1.09 ns at tt, 2.1 ns at ss (1.60 V) and 0.75 ns at ff (1.95 V) from the kit's Liberty tables with a light load.

## 6. Watchdog

The reference domain counts its falling edges in a 4-bit Gray code, and the feedback domain samples it. Four feedback cycles without a change trip the watchdog, which clears lock, sets loss_of_lock and asserts preset (pcode 0) at once, without a reference edge. A single toggle would alias when fb runs at half the reference or slower, as in a slow band during the search. The watchdog arms only after it has seen the reference move, and only in the auto sequence. A change reaches it through a two-flop synchroniser, so it reads a running reference correctly while fb is at most three times the reference (a ring of 1.2 GHz at M = 4). The band search stays below 1.1 GHz, and a band forced faster can trip it.

When the reference returns, the reference domain acknowledges, loss_of_lock stays set and the sequence re-enters at the settling step (pcode 16) if band search has finished for the current M and relock is clear. Otherwise it restarts from band search, after the bias timer where that has not run out. A trip sets loss_of_lock whether or not lock was held, because it is the only report of a lost reference.

## 7. Registers

The register map is given below. Bits not listed read 0 and are ignored on a write.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto sequence, 2 dither, 3 LMS, 4 relock | CONTROL_RESET (0x1F) |
| 1 | MODULUS | 3:0 M, 4 to 8; any other write value is refused and sets STATUS.error | MODULUS_RESET (8) |
| 2 | BAND | 7 override, 3:0 band; a write with bit 7 set, or any write in manual mode, loads the band; reads the band in use, which the search loads unless overridden | BAND_RESET (8), override 0 |
| 3 | PCODE | 7 override, 4:0 code; a write with bit 7 set, or any write in manual mode, sets the LMS code; reads the code in use | code 16, override 0 |
| 4 | TARGET | 5:0 g | WEIGHT_RESET (8) |
| 5 | STATUS | 0 lock, 1 loss_of_lock, 2 cal_failed, 3 search done, 4 error; write 1 to bits 1, 2 or 4 to clear | 0 |
| 6 | STEP | 3:0 sequencer step (read only) | 0 |

In the auto sequence a BAND or PCODE write loads its band or code only with bit 7 set. With bit 7 clear it changes the override bit alone, so that handing the band or code back to the logic never disturbs a locked loop (design review R18). In manual mode every write loads. A CTRL write also clears cal_failed, as before. A forced band or code skips the band search or the calibration.

## 8. Manual mode

With CTRL.auto clear the registers drive the loop directly: band from BAND, pcode from the LMS code, preset = !enable, and the dither and LMS from their CTRL bits. The watchdog and the lock detector are idle, so lock and loss_of_lock stay low. The loop deck presets CONTROL_RESET = 1 and gets this mode from reset. The loop model of the first release gave an identical output file with both releases of the logic (manual mode, M = 8, 2000 cycles, LMS and dither on from cycle 200), and an Icarus comparison of the two releases over 7418 cycles of register writes matched except for pcode, which is now 0 while preset is asserted.

## 9. Builds and names

The model builds with Verilator and --timing, where the delay line is a delayed assignment for each edge. The d_cosim library from vlnggen without --timing holds no delay, so the phase window stays shut and lock never rises in the auto sequence. Built with --timing before the source files, it locked 29.29 us after release with fb 0.3 ns late and not at all with fb 1.5 ns late, in a digital-only ngspice run. d_cosim needs all 18 outputs listed: with 16 it warns of mismatched output counts and drives every output to 0.

The model reads these internal names: u_logic.u_dither.cycle, u_logic.u_dither.running, u_logic.u_lms.accumulator, u_logic.reset_n, u_logic.fb_reset_n, u_logic.u_sequencer.updates, u_logic.u_sequencer.lms_update and u_logic.u_sequencer.updates_full. The UPDATES parameter sets the update count without a force.
