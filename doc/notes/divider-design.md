# Feedback divider

## 1. Design

The feedback divider divides the ring clock by N = 2M. A divide-by-2 prescaler is clocked by the output buffer on p1 and clocks a programmable counter that divides by M = 3 to 9. The counter's output fb is the loop's feedback edge for the PFD and the bang-bang sampler, and it also clocks the logic's feedback domain.

The prescaler is a nine-transistor true single-phase clock flip-flop whose state node is fed back as its data, so the state toggles on every rising clk edge. Two static inverters follow the state node and give q_b and q. The clocked pull-down of the output stage sits next to the state node, so the node never shares charge with its stack while it floats with clk low.

The counter divides each period into a high half of ceil(M/2) clk cycles and a low half of floor(M/2) cycles. A four-bit thermometer register is loaded with floor(M/2) ones at the end of each half and drains by one position each cycle. The terminal count is reached when at most one position is full, and in the high half of an odd modulus one cycle later. A toggle flop changes fb at every terminal count, so fb rises at the end of the low half. Every flop is a clocked-CMOS master-slave pair with its next-state logic folded into the master, and one local inverter gives the inverted clock. fb rises when the feedback flop's slave discharges through its clk device, so the feedback edge never waits for the inverted clock and passes the same two stages at every modulus. A static inverter drives fb.

Four latches follow mod while fb is low and hold it while fb is high. The load at the end of the low half takes the code present on mod at that edge, and the load in the middle of the period, close to where the logic changes mod on the falling reference edge, reuses the held code. A change on mod therefore takes effect at the next rising edge of fb and never within a period. Each latch has a clocked keeper that is off while the latch follows mod.

The prescaler has 13 transistors and the counter 110.

## 2. Ports

The prescaler's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| clk | input | ring clock from the output buffer on p1 |
| q | output | clk divided by 2, clocks the counter |
| q_b | output | static complement of q |

The counter's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| clk | input | prescaler q |
| mod3 .. mod0 | input | modulus M, from sky130_fd_sc_hd__buf_2 cells |
| fb | output | rises once every M clk cycles |

## 3. Modulus codes

Every code on mod[3:0] divides, and none stalls the counter. Codes outside 3 to 9 give the divisions below and recover at the next load after a legal code is applied.

| mod | Counter division | Divider ratio N | fb high, low (clk cycles) |
|---|---|---|---|
| 0, 2 | 2 | 4 | 1, 1 |
| 1 | 3 | 6 | 2, 1 |
| 3 | 3 | 6 | 2, 1 |
| 4 | 4 | 8 | 2, 2 |
| 5 | 5 | 10 | 3, 2 |
| 6 | 6 | 12 | 3, 3 |
| 7 | 7 | 14 | 4, 3 |
| 8 | 8 | 16 | 4, 4 |
| 9 | 9 | 18 | 5, 4 |
| 10, 12, 14 | 8 | 16 | 4, 4 |
| 11, 13, 15 | 9 | 18 | 5, 4 |

At M = 3 fb is low for one clk cycle only. M = 3 occurs only as the short period of the dither about M = 4, whose edge comes one clk cycle early, so the reference edge then falls in the middle of the two-cycle high half.

## 4. Timing

The modulus is taken at the load, the rising clk edge that ends the low half. A change from 3 to 4 that reached mod 0.63 ns before the load was taken at that load (1.5 GHz, ss at 1.71 V and -40 C), and a change that reached mod 0.2 to 0.4 ns after a load was taken at the following one (tt, ss and ff). The logic changes mod on the falling reference edge, at least 4 ns from the load, which keeps clear of both.

The delay from the rising ring clock edge that ends the count to the rising edge of fb is given in section 5. It varies by up to 12 ps over moduli 3 to 9 at one corner, and by at most 5.4 ps between adjacent moduli, because the counter's clock load depends on its state at the load edge.

## 5. Results

The figures below come from bench/tb_divider.spice on the schematic netlists with wire loads, driven through 50 Ohm with 60 ps edges and two kit inverters standing in for the output buffer, with fb loaded by 10 fF and two sky130_fd_sc_hd__inv_1. Every run in the first three tables divided correctly (count_error = 0) and took its modulus change at the next load. All runs used 50 steps a ring clock cycle.

The first table gives the runs at 800 MHz for every modulus. The modulus changed from 8 to 9 in the m = 8 runs and from 9 to 7 in the m = 9 runs, and the period in which mod changed kept the old modulus in both.

| Corner | Ratio, m = 3 to 9 | fb high (%) | fb delay (ps) | Power (mW) |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 6 to 18, no error | 50.6 to 68.2 | 404.5 to 414.1 | 0.118 to 0.135 |
| ss, 1.71 V, 105 C | 6 to 18, no error | 50.8 to 68.6 | 523.8 to 535.8 | 0.109 to 0.124 |
| ff, 1.89 V, -40 C | 6 to 18, no error | 50.5 to 67.9 | 327.8 to 335.9 | 0.127 to 0.145 |

The next table gives the frequency extremes at m = 4 and m = 9.

| Corner | 200 MHz, m = 9 | 1.1 GHz, m = 4 and 9 | 1.5 GHz, m = 4 and 9 | Power at 1.5 GHz (mW) |
|---|---|---|---|---|
| tt | correct, 420.0 ps | correct, 405.0 to 409.0 ps | correct, 403.6 to 407.7 ps | 0.221 to 0.251 |
| ss | correct, 547.5 ps | correct, 526.1 to 531.3 ps | correct, 524.7 to 530.1 ps | 0.203 to 0.231 |
| ff | correct, 339.4 ps | correct, 325.3 to 328.3 ps | correct, 323.7 to 326.9 ps | 0.239 to 0.272 |

The crossings were run outside the signoff corners with a hand-composed header, each at 200 MHz (m = 9), 800 MHz (8 to 9), and 1.5 GHz (m = 4, and 9 to 7). All divided correctly.

| Crossing | fb delay (ps) | Power at 800 MHz (mW) |
|---|---|---|
| ss, 1.71 V, -40 C | 510.9 to 528.3 | 0.105 |
| ff, 1.71 V, 105 C | 393.2 to 410.6 | 0.114 |

Codes 0, 1, 2 and 10 to 15 were run at 1.5 GHz at ss and ff, each followed by a change to m = 4. Each divided as listed in section 3 and counted 8 after the change.

Further runs on the same netlists, each correct, are listed below.

| Run | Corners | Purpose |
|---|---|---|
| 2.0 GHz, m = 9 | ss, and ss at -40 C | margin above the 1.5 GHz limit |
| 1.5 GHz, m = 3 to 4 | tt, ss, ff, and ss at -40 C | change 0.63 to 0.95 ns before the load |
| mod registered on the rising fb edge | tt at 800 MHz (4 to 3), ss at 800 MHz (8 to 9), ss and ff at 1.5 GHz (9 to 7) | change 0.2 to 0.4 ns after the load |
| analog/outbuf.spice as the driver | tt at 800 MHz (8 to 9), ss at 1.5 GHz (m = 4, and 9 to 7), ff at 1.5 GHz (9 to 7) | the real buffer in place of the two inverters |

The last two rows used copies of the testbench with the register clock or the driver changed, and the outbuf run used the version of that block present at the time.

## 6. Testbench

bench/tb_divider.spice takes the parameters below, all without defaults.

| Parameter | Meaning |
|---|---|
| fin | ring clock frequency (Hz) |
| m | modulus code from the start |
| m2 | modulus code after the change, equal to m for no change |
| tchange | time at which the change is armed (s), at least eight fb periods after the start |

A register of kit flip-flops clocked on the falling fb edge drives mod through buf_2 cells, so the change lands half a period from the load, as the logic's falling reference edge places it. The testbench prints the figures below.

| Figure | Meaning |
|---|---|
| ratio, count_error | ring cycles per fb period over fb rises 4 to 8, and its error against 2m rounded to whole cycles |
| fb_high_pct | mean of fb over the same window as a share of the supply |
| fb_delay_ps | rising ring clock edge at the prescaler input to the rising fb edge it ends |
| prescaler_delay_ps, counter_delay_ps | the same delay split at q |
| power_mw | mean supply power of prescaler and counter |
| period_at_change, error_at_change | period in which mod changed, and its error against 2m |
| period_after_change, error_after_change | next period, and its error against 2 m2 |
| ratio_changed, count_error_changed | ratio over the second and third periods after the change |
| change_lag_ns, change_lead_ns | time from the last load to the change at the mod pins, and from the change to the next load |

A run at one corner is made with:

```
python3 scripts/spice.py bench/tb_divider.spice --corner tt --param fin=800e6 --param m=8 --param m2=9 --param tchange=240e-9 --workdir build/divider/tb_divider_tt
```
