# Bang-bang sampler (bbpd.spice)

## 1. Design

The sampler is a StrongARM latch followed by a NAND set-reset latch. ref drives the tail and the four precharge devices directly, so the sampling instant follows the pin with no buffer delay. fb passes through two long-channel inverters (l=0.42), and the latch compares their outputs, data and data_b, so no reference voltage or static current is needed. The inverters delay fb by about the aperture of the latch, which puts the decision point within a few picoseconds of the reference edge at every corner, and they keep the load on the shared fb net to one small gate.

While ref is low both latch outputs are precharged high and the set-reset latch holds the last decision, so bb is stable from the decision until the next rising edge of ref. The block holds 25 transistors.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref | input | reference from ref_buffer, samples on the rising edge |
| fb | input | counter output, shared with the PFD |
| bb | output | 1 when fb was already high at the ref edge (feedback early), 0 when it was still low (feedback late) |

## 3. Results

tb_bbpd.spice drives ref and fb through 50 ohm, 60 ps edges and a kit inv_2 each, with the PFD on the same nets and a kit inv_1 on bb for the logic. Each run takes decisions at 500 ps either way and two at the offset, one after each previous value of bb, then finds the flip point by bisection to 1 ps. Offsets and the flip point are taken at the pins. The table gives the schematic results.

| Figure | tt | ss | ff |
|---|---|---|---|
| bb at -20 ps (fb early) | 1 | 1 | 1 |
| bb at +20 ps (fb late) | 0 | 0 | 0 |
| flip_ps | 0.7 | -2.8 | -0.4 |
| bb_hysteresis at +-20 ps | 0 | 0 | 0 |
| resolve_rise_ps (ref to bb, 500 ps input) | 254 | 354 | 186 |
| resolve_fall_ps (ref to bb, 500 ps input) | 224 | 307 | 163 |
| resolve_near_flip_ps (ref to latch split, 1 ps from the flip) | 200 | 356 | 128 |

The decision is complete well within half a reference period (10 ns). The sampler draws 5.6 uW at tt (tb_ref_buffer.spice).
