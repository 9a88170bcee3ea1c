# Ring core layout: rule failures of the first drawing

## 1. Design

The layout script draws every transistor group as a chain in one strip of diffusion, gates vertical and neighbours sharing a source or drain. Where two neighbouring gates differ in width, as the inverter and latch devices of a ring node do, the shared region steps from one width to the other. The band capacitors each have their own met3 bottom plate, with a tab toward the switch chain that holds the via2 from the switch drain's riser.

## 2. Failures and fixes

The table lists the failures that `signoff run signoff/ring_core.toml --only drc` found on the first drawings, each with its cause and fix. The rule names are Magic's and the kit's KLayout deck's.

| Rule | Cause | Fix |
|---|---|---|
| poly.7 (Magic), 96 places | A stepped region was 0.29 um long with the step at its centre, so the wider gate kept only 0.145 um of diffusion beyond it over the part of its width that the narrower gate lacks. | A stepped region is 0.34 um long. The wider part is 0.26 um long beside the wider gate, and the narrower part 0.08 um, which keeps the narrower gate's endcap 0.08 um from the wider diffusion. |
| capm.8 - via2.4 (Magic), 48 places | The via2 of each bottom plate sat 0.11 um from its capm. Magic measures from the via2 with its 0.04 um met2 enclosure, which left 0.07 um. | The via2 sits 0.15 um from the capm, the tab reaches 0.5 um beyond it, and capacitors of one node are 1.85 um apart, so each tab stays 1.35 um from the next capm. |
| npc.2 (KLayout), 58 places | The band switch gate contacts are staggered over eight band lines, and the npc squares of neighbouring gates were 0.13 um apart diagonally. Growing and shrinking the npc does not join diagonal neighbours. | The npc of contacts closer than 0.28 um is drawn as one box around them. |
| met1.2 (Magic), 144 places | An mcon pad 0.29 um wide and a via1 pad 0.26 um wide on a 0.23 um strap left notches under 0.14 um. | Straps are 0.26 um wide, and their mcons and via1s stay within that width. |
| licon.14 (Magic), 1 place | The contact on the poly that joins the gates of xsvi sat 0.145 um from its diffusion. | The joining poly and its contact moved 0.1 um away. |
| nwell.1, diff/tap.10 | A band bit inverter's well was two boxes with a step, narrower than 0.84 um in places, and the ntap strip of the core ran to the ends of its well. | One well box for each inverter and its tap, and the ntap strip 0.2 um inside the well at each end. |

The first drawing passed Magic's full rules and the kit's KLayout deck from commit a3ed2fc on, and netgen matched it on the first LVS run (145 devices and 16 ports).

## 3. Failures of the drawing at twice the device sizes

The drawing at the schematic's doubled sizes keeps the same chains and contacts. Its first check (`signoff run signoff/ring_core.toml --only drc,lvs`, drawing of commit af211a7) found the failures in the table, both where a block grew in one direction only.

| Rule | Cause | Fix |
|---|---|---|
| li.3 (Magic 16 places, KLayout 4), li.c2 (Magic, 8 places), and in LVS the 4 band bit inverter pmos bodies on a net of their own | The li strap from each band bit inverter's pmos source to its well tap started 0.045 um above the top of the source's li column once the pmos was 1.68 um wide, so the well tap was left floating. | The strap starts 0.2 um lower, inside the contact column. |
| met1.5 (Magic 16 places), m1.5 (KLayout 8) | At 11.46 um wide the resistor's end contacts held 32 mcons on a 0.36 um pitch, and the outer ones came within 0.045 um of the ends of the met1 pad. | The mcon rows keep at least 0.15 um from the ends of the li, which leaves 31 mcons a row and 0.225 um of met1 beyond them. |

The next run (commit 3370344) passed Magic's full rules and the KLayout deck, and netgen matched the layout uniquely (56 nets), with every device drawn at full width in a single finger.

