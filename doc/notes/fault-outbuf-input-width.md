# Planted fault: output buffer input nmos ten times too wide

The patch tests/faults/outbuf_input_width.patch (fault outbuf_input_width in signoff/belq.toml) gives the input nmos of both halves of the balanced output buffer, xmn1p and xmn1n, a width of 28 um instead of 2.8 um, as a dropped decimal point copied to both lines would, and leaves their junction areas as they were. Every ring node drives one buffer input, so each of the eight nodes carries a gate of ten times the area. The row range_high catches the fault, because the vco bench measures the frequency at ck_t and its fastest point is band 15 at vi = 1.2 V. The prescaler is lumped into its input capacitance in that bench, so a fault in the prescaler would not reach this row.

The table gives the vco bench's figures without the fault and with it, both from the clean-clone CI run of commit b3f1773 (the run's own benches, and the patched copy that signoff's fault check runs).

| Corner | fmax without | fmax with | range_high (at least 800 MHz) | fmin with | CPU minutes with |
|---|---|---|---|---|---|
| tt | 1200.5 MHz | 712.9 MHz | missed by 87.1 MHz | 198.7 MHz | 2.16 |
| ss | 944.7 MHz | 569.4 MHz | missed by 230.6 MHz | 147.0 MHz | 3.10 |
| ff | 1587.0 MHz | 927.2 MHz | met | 277.2 MHz | 4.67 |

The fault is caught at tt and ss and missed at ff, where the clean ring has 98% of margin. The other rows of the bench stay met with the fault, the start-state spread at ff at 0.071% against its limit of 0.1%.

A wrong width on one half alone is not caught. With xmn1p at 14 um and xmn1n at 1.4 um, on the buffer at its first sizes (commit 7f93d20), the fastest band at ss fell only to 847.4 MHz, because the nodes p4 to p7 kept their load (`signoff sim signoff/belq.toml vco --corner ss` on a patched copy). Both halves are planted for that reason.

The first form of this fault, on the single-ended buffer of the first ring (input nmos 11 um for 1.1 um, commit e2e9663), gave 738.9, 584.4 and 945.2 MHz at tt, ss and ff and was caught at tt and ss. Two smaller slips in that buffer were tried first at tt and left range_high met, so they were not kept: a length of 3 um for xmn1 instead of 0.3 um gave 863.3 MHz, and a width of 20 um for the input pmos instead of 2.0 um gave 824.0 MHz.
