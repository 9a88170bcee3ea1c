# Noise of the xhigh_po resistors

The kit's sky130_fd_pr__res_xhigh_po is a subcircuit of two linear head resistors and a body whose resistance depends on the voltage across it and on the substrate. ngspice turns that body into a behavioural element, which has no noise in .noise. A .noise run of the pump bench at tt listed only the small head resistors (rend1, rend2) of R_p (20.9 kOhm) and of the two vmid divider resistors, and their bodies gave nothing. The high_po resistor of the bias core (xr_deg) has a linear body and shows its noise.

R_p and the divider carry the thermal noise that sets two of the jitter estimate's shares, so `scripts/jitter.py` adds it by hand as 4kT/R. R_p is read from the admittance of vp in an AC run of `bench/tb_noise_pump.spice`, and the divider's source resistance and its path to vi and vp from an AC current driven into its tap. Without this the R_p share (0.86 ps at tt, N = 16) would read zero and the divider's part of the bias share (about 40% of the vmid noise current at 1 MHz) would be missing. The script stops if any other xhigh_po instance appears in that bench, so a new one cannot drop out of the estimate unnoticed. The PFD's reset resistor is also xhigh_po and is silent; it sits in the reset path, which ends the up and dn pulses together and is not part of the estimate.
