# LMS sign runs at tt lose lock

The LMS sign check runs two settling runs at tt, four codes either side of the fitted model's null, with CTRL at 13 (enable, dither, LMS) and the start code written through the register port on the first reference edge after the logic's reset release.

On the ring before its repair for R14 (commit c30a6ff), with the integral pump already at 2.5 uA in the working files and the logic before the sequencer was merged, the model's null at tt was code 19, and both runs stepped toward it in both windows: 23 to 22 to 21 from above and 15 to 16 to 17 from below, each change on reference edges 98 and 130 and at no other edge. Seen in the loop bench's LMS runs at tt, schematic netlists.

With the repaired ring (commit 5755381), the integral pump at 2.5 uA (commit cb64065) and the sequenced logic (commit 6529439), the null at tt is code 15. The run from code 11 stepped to 12 and 13 on edges 98 and 130, with the dither swinging the offset by up to about 950 ps at those low codes. The run from code 19 stepped to 18 on edge 98 and made no step on edge 130, so lms_sign_errors is 1. The loop was not locked in that run. From the start, vi fell by about 9 mV/us and vp rose by 5 mV before the first reference edge, and the feedback edge drifted late until it slipped a cycle near cycle 88. The settling run of the same bench at tt, with pcode 16, CTRL at 1 and a 1 ns step, locked with a residual of 1.3 ps and a static error of 4.3 ps. The difference between the two runs is the start code, the CTRL value and the register write. The cause was not found in this release, so lms_sign_transistor stays pending at 1.
