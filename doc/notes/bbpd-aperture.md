# Sampler decision point

The first cut compared fb with a static threshold from a diode-connected inverter. The threshold settled at 0.69 V, so the threshold-side input device was barely on, and with fb low the latch did not regenerate at all (tb_bbpd, tt). The latch now compares fb after two inverters with its own complement, which needs no reference and no static current.

The next cut buffered ref through two inverters before the tail. Its flip point sat 110 ps late at tt, fb rising up to 110 ps after the ref edge still read as early, because the clock buffer and the aperture of the latch both delay the decision. Resizing the fb inverters moved it by only 4 ps. The tail and the precharge devices now take ref directly, which brought the flip point to about +32 ps, and fb inverters with l=0.42 delay the data by the remaining aperture. The flip point is 0.7 ps at tt, -2.8 ps at ss and -0.4 ps at ff (tb_bbpd, schematic), because the inverters and the latch slow down together. Lengths of 0.3 and 0.5 gave +23 ps and -15 ps at tt, so the length must not be changed without rerunning the bench.
