# Settling form presets at a 1 ns step limit

With the settling form's step limit raised from 200 ps to 1 ns, its preset runs took the same limit (`signoff sim signoff/belq.toml loop --corner tt`, commit 22c9347). The first preset run read the oscillator model 1560 ppm fast at the fitted lock voltage, where it had read 9.8 ppm at a 25 ps limit, and the secant steps then chased that error through four runs (1560, -1550, -775 and -0.9 ppm) before one came within 50 ppm.

Cause. The feedback edge of the oscillator model is a steep function of its phase with no breakpoint. In the preset's first run the reference is off, so nothing else in the circuit cuts the step, and ngspice reached each feedback edge in steps of 1000 ps and crossed it in one of 330 to 354 ps, so the interpolated edges stood 19968.9 ps apart instead of 20000 ps. In the settling run itself the reference edges and the PFD's pulses fall next to the feedback edges and keep the steps short there.

Fix. The preset runs of the settling form keep their 25 ps limit. The settling and LMS sign runs keep 1 ns, whose offsets matched the 200 ps run within 0.96 ps RMS.
