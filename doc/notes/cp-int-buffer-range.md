# Integral pump buffer: input range at 0.5 V and 1.2 V

The first switch-node buffer was one nmos-input 5T amplifier. At vi = 0.5 V its tail collapsed to 10 to 30 mV, and the buffer output sat 0.2 to 0.3 V below vi at tt, ss and ff. The idle switch nodes then swung at every pulse, and tb_cp_int.spice at tt and vctl = 0.5 read an idle current of -150 pA on vi in its leakage window, which was the buffer still settling. A pmos pair alone is no better, because the pfet threshold of about 1 V limits it to a common mode below about 0.75 V.

The buffer now has an nmos pair and a pmos pair in parallel, both wide and in weak inversion, so that their ranges overlap at ff and -40 C. With the first pmos loads of the nmos pair (w=4 l=2, then l=4), the diode side of that pair was in triode at vi = 1.2 V at ss (54 mV drain to source), and the output was 15 mV low. Wide, short loads (eight units of w=4 l=0.5) lift the diode node to about 0.9 V. The output error is now between -6 and +4 mV over 0.5 to 1.2 V at tt, ss and ff, read from a development deck holding vi with both pumps idle. Each tail carries about 6 uA, so that the buffer can take the current of one idle branch (5 uA then, 2.5 uA since the pump current was halved) while the other pump is on.
