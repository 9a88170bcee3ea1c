# Reference buffer (ref_buffer.spice)

## 1. Design

The buffer is four inverters tapered by about two, from 0.64/1.26 um at the pin to 3/6 um at ref. The small input stage keeps the pin load near 2.4 fF and the crowbar current of a slow input edge low. The output stage drives the PFD, the sampler, the logic input bridge and about 10 fF of wire with edges of 35 to 75 ps. The path is non-inverting and holds 8 transistors.

The delay is a few hundred picoseconds and is not yet matched to the clock-to-fb delay of the divider.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_in | input | 50 MHz reference through 50 ohm |
| ref | output | buffered reference to the PFD, the sampler and the logic |

## 3. Results

tb_ref_buffer.spice runs two copies of the buffer side by side, one driven through 50 ohm with 300 ps 10-90 edges and one with 1 ns edges, each loaded with the PFD, the sampler, a kit inv_1 and 10 fF. The buffer, the PFD and the sampler of the first copy sit on separate supplies. Delays are from ref_in to ref at half the supply, averaged over both edges. The input capacitance is the charge drawn through the source on one rising edge divided by the supply. The table gives the schematic results.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_ps, 300 ps input | 203 | 250 | 163 |
| delay_ps, 1 ns input | 264 | 326 | 206 |
| rise_ps (10-90 at ref) | 61 | 74 | 51 |
| fall_ps (90-10 at ref) | 44 | 58 | 35 |
| input_cap_ff | 2.4 | 2.4 | 2.4 |
| power_mw, buffer | 0.010 | 0.009 | 0.011 |
| path_power_mw, buffer, PFD and sampler | 0.052 | 0.048 | 0.056 |

The buffer, the PFD and the sampler draw 0.052 mW together at tt against their 0.5 mW budget.
