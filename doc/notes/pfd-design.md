# Phase-frequency detector (pfd.spice)

## 1. Design

The detector is the nine-gate NAND tri-state circuit made to respond to rising edges. Each input is inverted, and each half holds an edge gate, a two-NAND reset latch and an output gate. A reset gate fires when both edges and both latch states are high, and it clears both latches.

The overlap of up and dn is set by a ramp and not by a plain inverter chain. The reset gate discharges reset_slow through an xhigh_po resistor (w=0.35 l=1.4), and a strong pmos against a weak long nmos senses the ramp near vdd - |Vtp|. That threshold comes earlier in the ramp at the hot slow corner, which offsets most of its slower gates. The start of each output pulse is delayed by a NAND2 and an inverter (up_late, dn_late), about the gate delay that follows the ramp in the reset path, so the two gate delays largely cancel in the overlap. The NAND2 also takes the latch state, so the output gate is a two-high stack with reset_b at the top.

The reset gate is two four-high stacks in parallel with the inputs in opposite order, so the reset timing does not depend on which input arrives last. The latch states sit at the top of both stacks and the edges at the foot, so an early edge cannot discharge a stack ahead of the late one. The resistor sits between reset_slow and the stacks because the xhigh_po model, placed at the foot, let the stack nodes settle at several kilovolts in the operating point.

Each output gate drives an inverter pair for the complement and a pass gate and inverter for the true output, so that up and up_b (and dn and dn_b) cross together. The block holds 80 transistors and one resistor.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref | input | reference from ref_buffer, rising edge active |
| fb | input | counter output, rising edge active, shared with bbpd |
| up, up_b | output | 1 on up raises the frequency, up_b is its complement |
| dn, dn_b | output | 1 on dn lowers the frequency, dn_b is its complement |

## 3. Results

tb_pfd.spice drives ref and fb through 50 ohm, 60 ps edges and a kit inv_2 each, with the sampler and a sampler with swapped inputs on the two pins so that both see the same load. The outputs drive the real cp_int and cp_prop (pcode 16, preset released) on the real bias. Widths are measured at half the supply, and the offset is taken at the pins. The table gives the schematic results at offset 0.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_ps (overlap of up and dn) | 131.9 | 144.6 | 106.3 |
| net_error_ps (up width - dn width - pin offset) | -2.9 | -5.0 | -2.4 |
| up_skew_ps (up against up_b crossing) | 4.6 | 4.9 | 4.1 |
| dn_skew_ps (dn against dn_b crossing) | 7.5 | 9.4 | 6.6 |

The net width follows the offset without a dead zone at every corner, but its error grows with the offset, most at ss. The table gives net_error_ps, the schematic result of the same bench, against the pin offset.

| Offset | tt | ss | ff |
|---|---|---|---|
| -1000 ps | -12.2 | -29.3 | -8.8 |
| -100 ps | -12.1 | -30.2 | -8.9 |
| -20 ps | -7.5 | -17.4 | -6.1 |
| +20 ps | 1.4 | 6.5 | 1.3 |
| +100 ps | 6.1 | 18.0 | 4.3 |
| +1000 ps | 6.4 | 18.5 | 4.1 |

The error does not meet a few picoseconds at ss (see pfd-linearity.md). The detector draws 36 uW at tt with kit inv_1 loads on its outputs (tb_ref_buffer.spice).
