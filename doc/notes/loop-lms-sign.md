# LMS sign runs at tt lost lock

The LMS sign check runs two settling runs at tt, four codes either side of the fitted model's null, with CTRL at 13 (enable, dither, LMS) and the start code written through the register port on the first reference edge after the logic's reset release.

On the ring before its repair for R14 (commit c30a6ff) the model's null at tt was code 19, and both runs stepped toward it in both windows: 23 to 22 to 21 from above and 15 to 16 to 17 from below, each change on reference edges 98 and 130 and at no other edge.

With the repaired ring (commit 5755381), the sequenced logic (commit 6529439) and the integral pump at 4.375 uA, the null at tt is code 15. The run from code 11 stepped to 12 and 13. The run from code 19 stepped to 18 on edge 98 and made no step on edge 130, so lms_sign_errors was 1. The loop was not locked in that run: from the start vi fell by about 9 mV/us, and the feedback edge drifted late until it slipped a cycle near cycle 88.

Cause. The run's start state came from a first preset run that began at the operating point, and that operating point had the PFD's reset ramp at reset_slow = 14.2 V and reset_tail = -3.9 V (read back from the preset's initial conditions). That solution exists only because the kit's xhigh_po model turns its resistance negative at large voltage across it (the same fault as in the note on the jitter reference path at ff). The PFD could then never reset, both pumps stayed on, and their mismatch ran vi down. With pcode 16 the operating point happened to settle at the supply, which is why the settling run was not hit.

Fix. The first preset run starts the ramp's two nodes at the supply (scripts/belq_bench.py, pfd_start), and a preset state with any circuit node more than 0.5 V outside the supply fails the bench.
