# PFD reset pulse over the corners

A reset delay made of inverters alone could not hold the overlap within 100 to 150 ps. With the classic gate order and a short inverter delay after the reset NAND, tb_pfd gave 163 ps at tt, 209 ps at ss and 131 ps at ff (schematic, kit inv_1 stand-ins for the pumps), a ratio of 1.6 between ss and ff against the 1.5 the window allows. A chain of four kit inv_1 at fanout 3, run in a development deck, slowed by 30% at ss and sped up by 18% at ff, so no sizing of gates alone fits the window. The xhigh_po resistor does not help by itself either, because in these models its body has no temperature coefficient and it moves with the process only, +15% at ss and -15% at ff.

The overlap is now the difference of two paths. The reset path carries a resistive ramp and a pmos-heavy sense, whose threshold near vdd - |Vtp| comes earlier at 105 C, and the output gates wait for a matching NAND2 and inverter on the set side. tb_pfd with the real pumps gives 131.9 ps at tt, 144.6 ps at ss and 106.3 ps at ff.

Two faults were found on the way. With the resistor at the foot of the reset stack, the operating point put the floating stack nodes near 10 kV and the detector started with up and dn both stuck high (tb_pfd, ss). The resistor now sits above the stack, where every node has a path at the operating point. With a single reset stack, the late pulse lasted 72 ps when ref was late and 113 ps when fb was late (tb_pfd, tt, offsets of -1000 and +1000 ps), because the position in the stack of the last edge set the discharge. Two stacks in opposite order, with the edges at the foot, bring the two late widths within 3 ps of each other.
