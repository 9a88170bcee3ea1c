=====================
BELQ closed-loop runs
=====================

1. Loop bench
=============

The loop bench (``scripts/belq_bench.py loop``) closes the loop at N = 16 from preset codes and control voltages with the feedback edge 1 ns late, and measures how it settles. It first fits what its presets need at the corner from the transistor benches: the band nearest 800 MHz and the vi that puts it on 800 MHz (VCO bench), both ring gains (VCO bench at vi and vp of 0.85 V plus and minus 0.1 V), the pump currents (``tb_cp_int``, ``tb_cp_prop`` at pcode 16), the PFD reset pulse (``tb_pfd``) and the reference buffer delay (``tb_ref_buffer``).

The logic is co-simulated through d_cosim with Verilator. Its registers are built with the loop's presets as reset values (CTRL enabled with dither and LMS off, M = 8, the fitted band, pcode 16), and its outputs reach the blocks through ``sky130_fd_sc_hd__buf_2`` cells in ``analog/belq_top.spice``. The reference is a 50 Ohm source with 300 ps edges, and each output drives the clock-tree input model (22 fF, 47 Ohm, 22 fF into ``clkbuf_16`` on 200 fF) from its own supply, so the IP's power excludes the tree buffer.

2. Start condition
==================

The loop is not started from its own operating point, for two reasons. The co-simulated logic settles its outputs only after the first time step, so the operating point would be taken with the bias disabled and every code at zero. And the PFD's latches have several stable states with both inputs low, and the operating point landed in the one with dn asserted, which pulled vp down by 0.65 V before the first reference edge. Both were seen in the first loop runs at tt (see the notes).

The bench therefore runs a preset phase. The logic's outputs are held at their preset levels by sources, vi is held at the fitted lock voltage and vp at vmid. A free run of 70 ns finds the feedback edges, and a second run places a reference edge on the first of them, so that the PFD ends idle. The state of every node 5 ns after that edge starts the loop run, and its first reference edge is placed 1 ns ahead of the next feedback edge at the PFD inputs.

3. Run time and the two-run form
================================

The whole transistor deck holds about 700 MOSFETs with the clock-tree loads. It was timed at tt and ss before the settling runs were chosen. The table gives the single-thread runs, taken while other simulations shared the machine.

+--------+------------------------------------+--------------------------------------------+
| Corner | Run                                | Time                                       |
+========+====================================+============================================+
| tt     | 0.2 us, first start condition      | 242 s wall                                 |
+--------+------------------------------------+--------------------------------------------+
| ss     | 0.2 us, first start condition      | 172 s wall                                 |
+--------+------------------------------------+--------------------------------------------+
| tt     | 3 us, first start condition        | stopped by its limit after 55 CPU minutes  |
+--------+------------------------------------+--------------------------------------------+
| tt     | 16 cycles in the loop bench        | 14.9 CPU minutes a microsecond             |
+--------+------------------------------------+--------------------------------------------+
| ss     | 16 cycles in the loop bench        | 11.3 CPU minutes a microsecond             |
+--------+------------------------------------+--------------------------------------------+

A settled run needs about 4 us, which projects well over 20 minutes at every corner. The loop bench therefore uses the specification's two-run form at every corner, and each figure names its run.

+--------------------------+------------------------------------------------------------+-------------------------------------------+
| Run                      | Netlist                                                    | Figures                                   |
+==========================+============================================================+===========================================+
| settling, 4 us           | reference buffer, PFD, sampler, both pumps, bias and the   | lock_residual_ps, static_phase_error_ps   |
|                          | logic interface on transistors; ring and divider replaced  | (last 16 reference cycles)                |
|                          | by a phase integrator fitted to the VCO bench at the       |                                           |
|                          | corner (``bench/settle_circuit.spice``)                    |                                           |
+--------------------------+------------------------------------------------------------+-------------------------------------------+
| whole loop, 16 cycles    | every block on transistors, ``analog/belq_top.spice``      | count_error, power_mw, order_errors,      |
|                          |                                                            | runt_pulses, step_error_pct,              |
|                          |                                                            | step_tau_ratio                            |
+--------------------------+------------------------------------------------------------+-------------------------------------------+

Static phase and the lock residual come from the settling run, never from the 16 transistor cycles, because the integral path approaches its static error with the loop's slow pole (about 0.6 us). Only a small share of an integral-path offset has appeared after 16 cycles.

The step comparison takes the offsets of the whole transistor loop and of the model started from the same first offset, with the model fitted at the same corner. step_error_pct is the RMS difference over the first ten reference cycles as a share of the step. step_tau_ratio is the ratio of the times for each response to fall to 37% of its step, held within 0.8 to 1.2 by a project goal, so that a loop gain error shows even where the RMS difference is small.

4. Results
==========

The results of the loop bench at each corner are in the README's table of results, with their runs. At tt the settling run ends with a residual of 0.05 ps and a static error of -4.3 ps, and the whole transistor loop counts 16 oscillator cycles in every feedback cycle and draws 2.93 mW. The whole transistor loop responds faster than the model (see the note on model agreement), which leaves model_agreement open at ss and the project row model_step_time open at tt and ss.

.. figure:: loop_lock_tt.png

   Offset at the PFD inputs after the 1 ns step, and vi and vp of the settling run. Loop bench at tt (``make loop``), schematic netlists.
