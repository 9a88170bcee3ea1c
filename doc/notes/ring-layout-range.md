# Ring core layout: top band after extraction

## 1. Design

The ring core is drawn by layout/ring_core.py with klayout.db and checked through signoff/ring_core.toml (Magic and KLayout DRC, Magic and netgen LVS, Magic extraction of capacitance only). No device was resized for the layout.

The four stages stand in columns at a 5.9 um pitch. In each column the nmos strip lies below a track gap and the pmos strip above it, mirrored so that p<s> and p<s+4> each share one drain between their inverter and latch device. The eight node tracks run on met2 across all four columns in the order p0 to p7, so that neighbouring tracks are 45 degrees apart and the wrap from stage 3 to stage 0 has the same wire as every other stage. The band switches, ties and capacitors of p<s> stand above its column and those of p<s+4> below, each stack in line with its node's drain strap. The capacitors keep the schematic's sides (2.1 x 2.1, 2.1 x 4.35, 4.35 x 4.35 and 4.35 x 8.85 um), so their area and perimeter, and with them the binary weights, are the schematic's. The starving devices stand west of the core on the vsn rail, a 1.5 um met2 strap under every ring nmos, and the band bit inverters and the band bus east of it. `make layout-plot` draws the cell to doc/ring_core_layout.png.

## 2. Extracted capacitance

The table gives the capacitance that Magic extracts on each ring node (`signoff extract signoff/ring_core.toml ring_core`, layout of commit a3ed2fc), split by the net on the other side. Switch nodes are the node's own four bottom plates and switch drains, which the ties join to the node while their band bit is 1.

| Node | Total (fF) | To vss, vdd, vsn (fF) | To own switch nodes (fF) | To other ring nodes (fF) |
|---|---|---|---|---|
| p0 | 22.06 | 7.46 | 8.88 | 5.35 |
| p1 | 23.27 | 6.06 | 8.88 | 7.89 |
| p2 | 23.31 | 6.11 | 8.88 | 7.86 |
| p3 | 23.18 | 6.86 | 8.88 | 7.01 |
| p4 | 22.85 | 6.58 | 8.88 | 7.02 |
| p5 | 22.98 | 5.79 | 8.88 | 7.87 |
| p6 | 22.99 | 5.81 | 8.88 | 7.87 |
| p7 | 21.87 | 7.22 | 8.88 | 5.32 |

Most of the coupling between ring nodes is between neighbouring tracks, about 3.0 fF on each side. The edge tracks p0 and p7 have one such neighbour and about 1 fF more to the quiet nets instead, so with a neighbour 45 degrees away weighted by about 0.3 every node sees a similar load. The coupling to the node's own switch nodes comes from the met4 top plates over the edges of the met3 bottom plates. In band 15 the ties hold those nodes near the ring node, so only part of it loads the node. The whole cell carries 397.2 fF of wiring (ring_core.wiring_fF) on 3791.5 um2 (ring_core.area_um2).

## 3. Range

The bench tb_ring_fmax.spice runs the ring core alone in band 15 at vi = 1.2 V and vp = 0.85 V, fed as the vco bench feeds it, with its eight output buffers loaded by the clock-tree inputs on the four phases and 8 fF on the other four. It prints the mean frequency over 20 cycles after 10. The table compares the bare schematic, without wire loads, with the extracted layout (`signoff sim signoff/ring_core.toml ring --corner C`, with and without `--schematic`).

| Corner | Bare schematic (MHz) | Extracted layout (MHz) | Ratio |
|---|---|---|---|
| tt | 1744.2 | 1150.2 | 0.659 |
| ss | 1343.7 | 898.1 | 0.668 |
| ff | 2286.3 | 1488.5 | 0.651 |

The first drawing meets the specification's 800 MHz at every corner and the design review's 840 MHz at ss (R11), so neither low-threshold ring devices nor lighter band capacitors were needed. The whole `signoff run signoff/ring_core.toml -j 3` passed and took 280 CPU seconds (1 min 55 s on three cores).

Note that the extracted ring runs at about two thirds of its bare schematic's speed in the top band, while the tuning plan was fitted on the schematic with 3 fF of estimated wire on each node. At tt the top band at vi = 1.2 V reaches 1150 MHz in this bench, against the plan's 1.42 GHz for the schematic, so every tuning curve moves and the model must be refitted from the extracted ring.

The output buffer was then changed for the quadrature row (input nmos 1.1/0.3 um, see the note on the quadrature error under mismatch), which loads each ring node more. In the clean-clone CI run of commit 933c686 the same bench gives 1109.8, 867.2 and 1435.2 MHz at tt, ss and ff, still above 840 MHz at ss.

## 4. Output buffers in the bench

The buffers were first listed as a cell of the configuration with no layout. Signoff then judged both rows on the schematic and failed them ("outbuf has no layout yet; met on the schematic"). They now come in as a netlist through the configuration's spice include, so the rows are judged on the extracted ring core, the only block that the configuration signs off.
