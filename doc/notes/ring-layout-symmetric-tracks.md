# Ring core layout: symmetric node tracks

## 1. Design

The eight ring nodes reach the stages that they drive on met2 tracks that run across the stage columns, between the nmos and pmos strips. From the bottom the bundle holds a vss track, p0, a vss track, p1, and so on up to p7 and a last vss track. The node tracks are 0.26 um wide on a 1.0 um pitch, and each vss track is 0.14 um wide and lies midway between two node tracks, 0.3 um from each. The vss tracks run the full width of the core and join the east vss spine. Every node track is two column pitches long (23.87 um) and carries one via from its drain strap and one landing for the inverter gate that it drives. Each node track thus has the same two neighbours, quiet tracks at the same spacing, and the outer vss tracks are the dummy tracks that give p0 and p7 what the inner nodes have.

In phase the nodes are circular (p7 is 45 degrees before p0), while a bundle is a line. In the first drawing the tracks ran p0 to p7 side by side, so p0 and p7 had one ring neighbour where the others had two, and the extracted ring ran p0 to p2 short of a quarter period (section 3). Dummy tracks that carry p7 beside p0 and p0 beside p7 give every node track a ring neighbour on both sides, but a line of eight node tracks and two dummies has nine gaps among eight nodes, so p0 and p7 then couple twice as much to each other as any other neighbouring pair does and still differ from the rest. A quiet track beside every node track removes the difference, and with it the coupling between tracks. The quiet tracks load the nodes to vss instead, so the node tracks are no longer than the stages need. Shortening every node track from the full width of the core to two column pitches (10.4 um less) took 1.8 fF from the capacitance of p0 to p3 to the supplies. With the strap match below in the same step, the top band at ss rose from 968.4 MHz (drawing of commit 3370344) to 984.1 MHz (commit 0e49e5b, `signoff sim signoff/ring_core.toml ring --corner ss`).

The columns hold stages 0, 1, 3 and 2 from west to east. With this order no stage drives a stage more than two columns away, the wrap from stage 3 to stage 0 included, so two pitches of track serve every node. The outer columns hold stages 0 and 2, whose capacitor tiles have one neighbouring tile where those of stages 1 and 3 have two. The rising edges of p0 to p2 and of p0/p4 to p2/p6 each span the transitions of stages 1 and 2, and every quarter period spans one stage in an outer column and one in an inner column, so a load that the outer columns carry moves no output phase. The strap of p<s+4> runs 4 um on beyond its pmos contact, beside the pmos source straps that the strap of p<s> passes on its way to its capacitors, which brings the two nodes of a stage within 0.08 fF of each other.

## 2. Coupling between nodes

The table gives the extracted capacitance between every two ring nodes (`signoff extract signoff/belq.toml ring_core --to build/extracted`, drawing of commit 0e49e5b). Each node's split into supplies, own switch nodes and other ring nodes is in the note on the top band after extraction, section 2.

| Node | p0 (fF) | p1 (fF) | p2 (fF) | p3 (fF) | p4 (fF) | p5 (fF) | p6 (fF) | p7 (fF) |
|---|---|---|---|---|---|---|---|---|
| p0 | | 1.096 | 0.010 | 0.350 | 1.622 | 0.296 | 0.010 | 0.559 |
| p1 | 1.096 | | 0.566 | 0.675 | 0.296 | 1.620 | 0.344 | 0.094 |
| p2 | 0.010 | 0.566 | | 1.093 | 0.008 | 0.350 | 1.622 | 0.294 |
| p3 | 0.350 | 0.675 | 1.093 | | 0.567 | 0.094 | 0.299 | 1.620 |
| p4 | 1.622 | 0.296 | 0.008 | 0.567 | | 1.093 | 0.010 | 0.347 |
| p5 | 0.296 | 1.620 | 0.350 | 0.094 | 1.093 | | 0.566 | 0.674 |
| p6 | 0.010 | 0.344 | 1.622 | 0.299 | 0.010 | 0.566 | | 1.094 |
| p7 | 0.559 | 0.094 | 0.294 | 1.620 | 0.347 | 0.674 | 1.094 | |

The largest coupling, 1.62 fF, is between the two nodes of one stage, whose drain straps run side by side through their column, and it is the same in every stage. Each column also couples each of its two nodes by about 0.56 fF to the input of the stage's other inverter (p0 with p7 and p4 with p3 in the column of stage 0). Neighbouring capacitor tiles add about 0.53 fF between columns 0 and 1 and between columns 2 and 3, so that p0 with p1, p3 with p2, p4 with p5 and p7 with p6 reach 1.09 fF, and p1 with p3 and p5 with p7, whose tiles face each other between the inner columns, have 0.67 fF. The remaining pairs couple 0.01 to 0.35 fF. The vss tracks take the place of the 3.0 fF or so that each pair of neighbouring tracks had in the first drawing.

## 3. Quadrature without mismatch

The phases bench runs at 800 MHz on the corner's ring table and prints the quadrature error of the outputs (quad_error_ps), of the ring nodes p0 to p2 single-ended (ring_quad_error_ps) and of the crossing of p0 and p4 to that of p2 and p6 (ring_diff_quad_error_ps). For the redrawn ring the tables were made from the extracted netlist of the drawing (`make extracted`, then `scripts/corner_tables.py --extracted build/extracted/ring_core.spice --corner C`) and the bench was run on them with mismatch off (`BELQ_RING_TABLES=folder signoff sim signoff/belq.toml phases --corner C --samples 0`). The tables were kept outside the project. The first drawing's figures are those of the note on the quadrature error under mismatch, section 5 (phases bench on the extracted cell netlist of the first drawing, mismatch off), where the differential figure was not yet printed.

| Drawing | Corner | Band | quad_error_ps | ring_quad_error_ps | ring_diff_quad_error_ps |
|---|---|---|---|---|---|
| first, tracks p0 to p7 side by side | tt | not given | not given | -1.4 | not run |
| first, tracks p0 to p7 side by side | ss | not given | not given | -2.2 | not run |
| first, tracks p0 to p7 side by side | ff | not given | not given | -1.5 | not run |
| commit 3370344, vss tracks between full-width node tracks | tt | 13 | -0.13 | -0.08 | 0.01 |
| commit 0e49e5b, as section 1 | tt | 13 | -0.08 | -0.06 | -0.03 |
| commit 0e49e5b, as section 1 | ss | 14 | -0.06 | -0.04 | -0.01 |
| commit 0e49e5b, as section 1 | ff | 11 | -0.08 | -0.06 | -0.03 |

The ring's own share without mismatch is now below 0.1 ps at every corner, against the 0.5 ps aimed at, and the outputs add less than 0.05 ps to it. The runs with mismatch, which the quadrature row is judged on, were not run on the redrawn ring.

Note that at ss the band search's choice for 800 MHz is band 14, which reaches 809.4 MHz at vi = 1.2 V on this drawing, so the operating point lies at vi = 1.15 V. On the drawing of commit 3370344, whose node tracks ran the full width of the core, band 14 reached only 798.5 MHz at ss and the table script stopped at that corner ("band 14 spans 624.0 to 798.5 MHz, not 800.0 MHz").
