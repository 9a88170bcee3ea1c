# vi window comparator (vi_window.spice)

## 1. Design

The window comparator tells the tracking logic whether vi has left a window of 0.3 V about vmid. A string of kit resistors between vdd and vss passes through vmid and gives the two thresholds, tap_high and tap_low. Two clocked comparators, each a preamplifier followed by a StrongARM latch and a hold latch, compare vi with the taps on the rising edge of clk and hold their decisions until the next rising edge.

The string has 36 units of 10 kOhm (res_xhigh_po, w=0.69 l=3.17), 19 above vmid and 17 below, which is the ratio of the bias block's divider (0.4722). The string's own midpoint therefore sits at vmid and the bias buffer supplies or sinks only a few nanoamperes. Three units on each side of vmid give the thresholds at vmid + 0.15 V and vmid - 0.15 V at 1.8 V. The step is a fixed share of vdd, so it is 0.1425 V at 1.71 V and 0.1575 V at 1.89 V, which uses 7.5 mV of the 30 mV budget at the supply ends. The legs to the rails (16 and 14 units) are each drawn as one resistor, and equal width and current keep their voltage coefficient equal to that of the units. A 10 x 10 um MIM on each tap holds it against the preamplifier's coupling.

The preamplifier keeps vi on a gate whose bias never changes with the clock, so the latch's switching charge stays off the loop filter capacitor. Each preamplifier is an nfet pair (w=8 l=2, 16 um2 a device for offset) with 240 kOhm loads and a w=1 l=2 tail mirrored from a local bias of about 3.5 uA (vdd less one gate voltage across a 278 kOhm resistor). Each load drops about 0.4 V, which gives a gain of about 8 in weak inversion at tt and puts the latch inputs near 1.39 V. The StrongARM has a w=1 l=0.15 tail, a w=2 l=0.5 input pair and w=1 l=0.15 cross-coupled devices. Its outputs drive a NOR hold latch through one small inverter each. The inverters keep the hold latch's switching off the latch nodes (see the note on the hold latch hysteresis). An inverter of 0.84/1.68 um drives each output. A two-inverter buffer on clk drives both latches, so the reference net sees one small gate.

The block holds 61 transistors, 13 resistors and 2 MIM capacitors.

## 2. Ports

The ports are listed in the subcircuit's order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | input | reference from the reference buffer, decision on each rising edge |
| vi | input | integral loop filter node (C_I) |
| vmid | input | buffered vmid from the bias block |
| vi_high | output | 1 when vi was above vmid + 0.15 V at the last rising clk edge |
| vi_low | output | 1 when vi was below vmid - 0.15 V at the last rising clk edge |

## 3. Bench

bench/tb_vi_window.spice takes vmid from the bias block (cell bias, enabled through a kit buf_2). The clock comes from a 50 ohm source with 300 ps edges through a kit buf_2. vi sits on 7.9 pF and is fed through 1 MOhm from a source that follows vmid plus an offset, so every kick of the comparator stays on the capacitor for the run. Each output drives a kit buf_2 input and 5 fF. Each threshold is found by bisection of the offset to 0.3 mV over 160 mV about its intended value. Every trial is a transient of two decisions from the operating point, and the second decision is read. `alter` keeps the circuit loaded, and with it the sample's mismatch. A search that ends at either end of its range prints no figure, and a window that reads vi = vmid as outside prints neither the power nor the kick. The kick is the largest excursion of vi from its value just before an edge over one cycle, taken with vi at vmid and at every trial. The power is the mean over two cycles, vi at vmid, from the block's vdd and from vmid.

The bench prints low_error_mv and high_error_mv (each threshold less vmid -/+ 0.15 V, signed), power_mw and kick_mv.

## 4. Results

The first table gives the figures without mismatch, from `signoff sim signoff/belq.toml vi_window --corner X --samples 0 -j 1` at commit 0d9c479 (the circuit of commit 119f4f7 is the same, comments only).

| Corner | low_error_mv | high_error_mv | power_mw | kick_mv | CPU minutes |
|---|---|---|---|---|---|
| tt | 0.70 | 0.39 | 0.0395 | 0.25 | 0.19 |
| ss | 8.36 | -7.42 | 0.0325 | 0.20 | 0.19 |
| ff | -7.11 | 7.58 | 0.0491 | 0.33 | 0.26 |

The second table gives the mismatch runs over 10 samples, `signoff sim signoff/belq.toml vi_window --corner X --samples 10 -j 2`, tt at commit 119f4f7 and ss and ff on the circuit of commit 0d9c479. Each range is the mean less and plus 3 sigma, as signoff judges the rows against -30 to 30 mV. Every row is met.

| Corner | window_threshold_low | window_threshold_high | CPU minutes a sample |
|---|---|---|---|
| tt | -9.72 to 15.25 mV | -10.62 to 11.30 mV | 0.19 |
| ss | -2.82 to 24.19 mV | -18.31 to 3.74 mV | 0.18 |
| ff | -17.42 to 7.48 mV | -3.89 to 19.52 mV | 0.22 |

The host carried other workers during these runs (load average near 7.7 on 8 cores), so the CPU times are an upper bound. A sigma from 10 samples is itself uncertain by about a quarter, so the worst case at ss (24.2 mV) leaves less margin than it seems.

## 5. Planted fault

The patch tests/faults/vi_window_tap_one_unit_low.patch (fault vi_window_tap_one_unit_low) wires the gate of the high comparator's reference device to string_high2, one unit below tap_high. The upper threshold then sits two units above vmid. On a patched copy of commit 119f4f7, `signoff sim signoff/belq.toml vi_window --corner tt --samples 10 -j 2` gave high_error_mv = -48.8 mV without mismatch and -59.4 to -37.4 mV over the samples, and window_threshold_high was missed. The fault check reruns the row at every corner, 11 runs a corner, about 2 CPU minutes a corner.

## 6. Not covered

The kick was measured with vi on C_I alone. In the product vi also carries the ring's vi devices and the integral pump, which add capacitance. Metastability of the latch was not characterised: the bisection reads each decision 6 ns after its edge and stops at a 0.3 mV step. No layout exists, so every figure is on the schematic with estimated wire loads.
