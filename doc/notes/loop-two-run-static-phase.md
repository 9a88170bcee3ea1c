# Static phase: two-run form against the whole loop at tt

The whole transistor loop, run to lock once at tt for 3 us (make loop-full, commit 70cdfc4), ends with a static phase error of -18.5 ps over its last 16 reference cycles, still moving toward zero by about 1.2 ps every 16 cycles. The settling run of the two-run form on the same circuits gives +4.05 ps (CI run of commit 150ad3d), and the model of the same start 0.3 ps. Both transistor figures meet the limit of 50 ps, but the two-run form reads the static phase about 18 to 23 ps higher than the whole loop does.

The two runs share the reference buffer, PFD, sampler, pumps and bias on transistors, and both take the offset at the PFD inputs. They differ in what the settling run replaces: the ring, its buffers and loads, the prescaler and counter, with their supply currents and their coupling into vi, vp and the pumps' bias, and the counter's real feedback edge against the model's ideal one. Which of these sets the 20 ps was not looked into in this release. A settling run with the real counter driven by an ideal clock, or the whole loop with the ring's supply split from the pumps', would separate them.
