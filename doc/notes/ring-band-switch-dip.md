# Band switch node below ground at ss

A phases bench run on the schematic ring at ss in band 13 (`signoff sim signoff/belq.toml phases --corner ss --schematic`, bench of commit 89d257f) showed the switch node of bit 1 on ring node p2 (xring.sw21), whose switch is closed in band 13, dipping to -0.51 V as p2 falls. The closed switch is a 0.42 um nfet, and the bottom plate of its 2.1 x 4.35 um capacitor follows the ring node's falling edge faster than the switch can pull it back to vss, so the switch's drain junction is forward biased for part of each cycle.

This was seen once and has not been studied. The band frequency, the ring's start states (project row vco_start_state) and the phases rows were measured with it present. A forward-biased junction injects charge into the substrate next to the ring, and the closed switch's resistance adds to the band's time constant, so the dip is a candidate for the corner crossings (slow devices, fast capacitors). The phases bench allows a carried state up to 1 V outside the supply for this reason.
