# PFD net width at large offsets

The net width (up width minus dn width) does not follow the pin offset within a few picoseconds. In tb_pfd with the real pumps (schematic) the error is -2.9 ps at zero offset at tt and runs from -12.2 ps at -1000 ps to +6.4 ps at +1000 ps. At ss it runs from -30.2 ps to +18.5 ps and at ff from -8.9 ps to +4.3 ps. The error changes sign with the offset, so it is a gain slightly above one around lock and not a dead zone. The net width responds to every offset tried, including 20 ps at each corner.

The cause is the late pulse. When one edge leads by more than the overlap, the late channel's output gate is set and reset within about one overlap, and at ss its output stage does not settle in that time. The late pulse then ends a little earlier and is measured narrower than the overlap at zero offset, while the early pulse has settled and ends on time. When the leading edge is far ahead, its device has already discharged part of the reset stack, so the reset follows the late edge 5 to 10 ps sooner than at zero offset and shortens the late pulse further.

Changes tried at tt and ss with offsets of +-1000 ps, on development copies of the netlist: a two-high output gate in place of the three-high one, a narrow pull-up for the feedback into the edge gate and a wider edge-gate pull-up for ref_b each lowered the error and are in the netlist. Wider up drivers for the heavier pmos switch load only moved the error between the two signs (tt -9.1 and +12.0 ps, ss -30.5 and +24.5 ps). A longer overlap helps. A variant with weaker reset stacks and a 153 ps overlap at tt held the error within -2.9 and +6.5 ps there, but the same variant with a 146 ps overlap at tt already reached 191 ps at ss. The remaining candidate is a pulse formed at the last gate of each output, which takes two stages out of the late pulse.
