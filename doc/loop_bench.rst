=====================
BELQ closed-loop runs
=====================

1. Loop bench
=============

The loop bench (``scripts/belq_bench.py loop``) closes the loop at N = 16 from preset codes and control voltages with the feedback edge 1 ns late, and measures how it settles. It fits only what its presets and the model need at the corner, from operating points and short runs of the transistor benches:

+----------------------------------+-------------------------------------------+-----------------------------------------+
| Fit                              | Deck                                      | Points                                  |
+==================================+===========================================+=========================================+
| Band that the logic's search     | ``tb_vco`` circuit (``vco_sweep``)        | each band the search reads, when it     |
| takes at M = 8 (vi and vp at     |                                           | first reads it, one run a band, its     |
| 0.85 V)                          |                                           | first step sized from the nearest band  |
|                                  |                                           | measured                                |
+----------------------------------+-------------------------------------------+-----------------------------------------+
| Lock vi, Kv_i and Kv_p           | ``tb_vco`` circuit                        | vi +-50 mV and vp +-0.1 V around the    |
|                                  |                                           | predicted lock vi, vp at vmid           |
+----------------------------------+-------------------------------------------+-----------------------------------------+
| Pump currents, R_p, vmid         | ``tb_loop_pumps`` (operating points)      | idle, up held, dn held, vp at vmid and  |
|                                  |                                           | +-0.3 V, pcode 16, vi at 0.85 V         |
+----------------------------------+-------------------------------------------+-----------------------------------------+
| PFD reset pulse, reference       | ``tb_pfd``, ``tb_ref_buffer``             | one transient each, up to the edge the  |
| buffer delay                     |                                           | figure takes (25 ns and 24 ns)          |
+----------------------------------+-------------------------------------------+-----------------------------------------+

The band is the one that the logic's band search ends on, replayed by ``model/band_search.py`` on the ring measured at the corner with vi and vp at the table's 0.85 V (``loop_fit.search_band``). The replay reads each band's count in a 64-cycle window, and a band is simulated only when the search first reads it, so the path from band 8 costs four points (bands 8, 12, 14 and 13 at tt). Where a count can read either side of a decision the search can end on more than one band, and the bench takes the lowest of them and prints their number (``search_bands``). The lowest band is the one that the model bench fits first and that carries its null, and the model bench judges the bandwidth at every band of the list (design review R16). The bands of the three corner tables in tests/cases are 14, 15 and 11 at tt, ss and ff, the same as with the frequency rule that the bench used before (the band nearest 800 MHz at the preset, a fast error weighted 5/4), and the phases bench takes its band by the same replay on those tables. The model bench replays the search at the measured vmid instead of 0.85 V.

The held pump currents come from operating points, so the bench does not run the microsecond transients of ``tb_cp_int`` and ``tb_cp_prop``. With the integral pump before its change to 2.5 uA, the operating points at tt gave 4.9224 and 4.9261 uA for its up and dn currents where ``tb_cp_int`` gave 4.9224 and 4.9261 uA.

The logic is co-simulated through d_cosim with Verilator. Its registers are built with the loop's presets as reset values (CTRL with enable set and the sequence, dither and LMS off, M = 8, the fitted band, pcode 16), and its outputs reach the blocks through ``sky130_fd_sc_hd__buf_2`` cells in ``analog/belq_top.spice``. The reference is a 50 Ohm source with 300 ps edges, and each output drives the clock-tree input model (22 fF, 47 Ohm, 22 fF into ``clkbuf_16`` on 200 fF) from its own supply, so the IP's power excludes the tree buffer. The IP's top level has one vdd port, and the whole loop decks include a copy of it whose vdd is split into one port for each block group (``loop_run.split_supplies``), each fed by its own source at the supply voltage in ``bench/loop_circuit.spice``. The copy fails to build if an instance on vdd belongs to no group or a group has no instance. The groups follow the power budget of the architecture:

+---------------------------+---------------------+---------------------------------------------------------+
| Figure                    | Source              | Instances                                               |
+===========================+=====================+=========================================================+
| ``power_ring_mw``         | ``vdd_ring``        | ring core with its vi and vp control (xring)            |
+---------------------------+---------------------+---------------------------------------------------------+
| ``power_outbuf_mw``       | ``vdd_outbuf``      | the four balanced output buffers on their loads (xob0   |
|                           |                     | to xob3)                                                |
+---------------------------+---------------------+---------------------------------------------------------+
| ``power_divider_mw``      | ``vdd_divider``     | prescaler and counter (xpre, xcnt)                      |
+---------------------------+---------------------+---------------------------------------------------------+
| ``power_reference_mw``    | ``vdd_reference``   | reference buffer, PFD and sampler (xrefb, xpfd, xbbpd)  |
+---------------------------+---------------------+---------------------------------------------------------+
| ``power_pumps_mw``        | ``vdd_pumps``       | both pumps with the buffer amplifier, and the bias      |
|                           |                     | (xcpi, xcpp, xbias)                                     |
+---------------------------+---------------------+---------------------------------------------------------+
| ``power_buffers_mw``      | ``vdd_buffers``     | the fifteen buf_2 cells that carry the logic's outputs  |
+---------------------------+---------------------+---------------------------------------------------------+
| ``power_tree_mw``         | ``vtree``           | the four clock-tree input models, outside the IP        |
+---------------------------+---------------------+---------------------------------------------------------+

``power_mw`` is the sum of the first six over the same window, the whole run's last ten reference cycles, and ``power_tree_mw`` is not part of it. The logic's own power at 50 MHz is not simulated here, because the logic is co-simulated as events.

The ring core is simulated as extracted from its layout (capacitance only), the other blocks from their schematics with estimated wire loads. After the fit, the logic is built once for each control value (the loop's, and at tt the calibration's) and the model once for the step comparison and the LMS null, and the settling run, the whole transistor run and, at tt, the LMS sign runs share nothing else, so they run at once, each ngspice on one thread. Each run's CPU minutes are its own ngspice process's, and the bench's cpu_minutes is the sum over every process it ran, the logic builds and model runs included.

2. Start condition and frequency error
======================================

The loop is not started from its own operating point, for two reasons. The co-simulated logic settles its outputs only after the first time step, so the operating point would be taken with the bias disabled and every code at zero. And the PFD's latches have several stable states with both inputs low, and the operating point can land in the one with dn asserted (see the notes).

The bench therefore runs a preset phase. The logic's outputs are held at their preset levels by sources, vi is held at the fitted lock voltage and vp at vmid. A first run of 45 ns from the operating point lets the ring settle, and its frequency is read from 15 ns on. A free run of the whole deck at tt from the same start (the first preset deck of the loop bench at commit dd65ae6, saved from time zero) showed the ring within 4 ppm of its final frequency in every 5 ns block from 10 ns on and within 1 ppm from 30 ns on, where it had been read from 60 to 120 ns. Each later run carries on from the last state of the run before, with vi corrected by the ring's frequency error at that run's end (one secant step a run, at most three runs), and places the reference on the feedback edges so that the PFD ends idle. The preset ends with the first run whose error is within 50 ppm. The first run starts the PFD's reset ramp at the supply by an initial condition, because its operating point could otherwise settle with the ramp's nodes near 14 V and -4 V, where the kit's xhigh_po model has a negative resistance, and the PFD then never reset (see the note on the LMS sign runs). In the whole deck the first run also starts the eight ring nodes at 0.52 vdd, near the one operating point that the ring has, because on the extracted ring at ff neither gmin nor source stepping found that point and the transient operating point ran for over 25 CPU minutes. A preset state with any circuit node more than 0.5 V outside the supply fails the bench. The secant of a preset step spans at least 1 mV of vi, and the fitted gain stands below that, because two runs 0.2 mV apart gave 1.5 times the ring's gain from their own drift (see the note on the loop start frequency on the extracted ring).

ngspice lowers its truncation error tolerance trtol from 7 to 1 in any deck that holds an XSPICE device, such as the logic's bridges. At trtol 1 the loop deck took steps about half as long as the preset runs, and the ring ran some 0.14% fast in it, so the whole-deck decks keep trtol at 7 with the option xtrtol (see the note on the co-simulated logic's time step). A probe still runs the loop deck with the logic, vi and vp held and the reference off, from the preset's state up to the next feedback edge, and vi of the loop run's initial state is moved by the probe's error. At tt a 12 ns probe from the same preset state ran the ring 1436 ppm fast at trtol 1 and 57 ppm fast at trtol 7, against 69 ppm without the logic. The loop run's first reference edge is placed 1 ns ahead of the next feedback edge at the PFD inputs, and the logic's outputs are held at their preset levels for the first 200 ps, because d_cosim drives zero at the operating point.

The ring's frequency is read from the rising edges of ck_t over the window of each run (30 ns in the first run and 30 to 45 ns in the later ones, at least 20 ring periods), as a straight line through the periods evaluated at the run's end, so that a ring whose frequency still drifts is read where it is when the loop starts. One feedback period right after the ring started, as the first bench used, hid a ring that was still speeding up (see the note on the ring's frequency drift).

These figures hold the ring's frequency error against N f_ref = 800 MHz:

+-----------------------------+-----------------------------------------------------------------------------------+
| Figure                      | Definition                                                                        |
+=============================+===================================================================================+
| ``freq_error_start_ppm``    | mean ring frequency from ck_t edges over the ring periods of the whole transistor |
|                             | run from 1 ns to its first reference edge at the PFD (about ten periods)          |
+-----------------------------+-----------------------------------------------------------------------------------+
| ``preset_error_ppm``        | ring frequency at the end of the last preset run, vi and vp held                  |
+-----------------------------+-----------------------------------------------------------------------------------+
| ``freq_error_end_ppm``      | mean ring frequency from ck_t edges over the last four reference cycles of the    |
|                             | whole transistor run, less Kv_i times the mean move of vi from its start and      |
|                             | Kv_p times the mean move of vp from its start, the free-running error there       |
+-----------------------------+-----------------------------------------------------------------------------------+
| ``ring_error_end_ppm``      | the same mean frequency with no correction, for reference                         |
+-----------------------------+-----------------------------------------------------------------------------------+

The model of the step comparison is started with ``freq_error_start_ppm`` (its fvco), so that a ring that starts off its preset frequency is not read as a loop gain error. The preset and the probe hold the start error below 200 ppm, and a ring that drifts during the whole transistor run shows as an end error far from the start error.

3. Two-run form
===============

The whole transistor deck holds about 700 MOSFETs with the clock-tree loads and runs with a 25 ps step limit. A settled run needs about 3 to 4 us, which projects well over 20 CPU minutes at every corner, so the loop bench uses the specification's two-run form at every corner, and each figure names its run.

The step limit does not set the deck's CPU time with the logic in the deck at ngspice's reduced trtol. 50 ns of the whole transistor deck at ff, from the preset state of a CI run, took 260.6 s with a 25 ps limit and 252.4 s with 50 ps, with 5170 and 5159 accepted and about 2520 rejected time points in both, at some 5.6 Newton iterations a point. At tt a 12 ns probe of the same deck took 1034 accepted and 490 rejected time points at trtol 1 and 507 and 23 at trtol 7, where the 25 ps limit sets the steps, as in the preset runs and the ring fits.

+--------------------------+------------------------------------------------------------+-------------------------------------------+
| Run                      | Netlist                                                    | Figures                                   |
+==========================+============================================================+===========================================+
| settling, 3 us           | reference buffer, PFD, sampler, both pumps, bias and the   | lock_residual_ps, static_phase_error_ps,  |
|                          | logic interface on transistors; ring and divider replaced  | ref_spur_dbc (last 16 reference cycles)   |
|                          | by a phase integrator fitted to the VCO bench at the       |                                           |
|                          | corner, with the divider taking the logic's modulus at     |                                           |
|                          | each feedback edge (``bench/settle_circuit.spice``)        |                                           |
+--------------------------+------------------------------------------------------------+-------------------------------------------+
| whole loop, 10 cycles    | every block on transistors, ``analog/belq_top.spice``      | count_error, power_mw, order_errors,      |
|                          |                                                            | runt_pulses, step_error_pct,              |
|                          |                                                            | step_tau_ratio, freq_error_start_ppm,     |
|                          |                                                            | freq_error_end_ppm                        |
+--------------------------+------------------------------------------------------------+-------------------------------------------+

The whole loop runs ten reference cycles after its lead of about 14 ns, as the specification's two-run form names them. Its count, power, phase order and runts are taken over those ten cycles, the step comparison over the same ten, and the end frequency error over the last four. Static phase and the lock residual come from the settling run, never from the transistor cycles, because the integral path approaches its static error with the loop's slow pole. In the model fitted at tt (with the ring before its repairs) the mean of the last 16 cycles after 3 us is 2.2 ps from its final value, and their peak-to-peak spread is 1.3 ps.

The settling runs use ngspice's default relative tolerance. Against a tolerance of 1e-4, a 1 us settling run at tt (ring before its repairs) took half the CPU time, and its offsets differed by 2.1 ps on average, with single cycles up to 7 ps, which the lock residual and static phase limits (20 and 50 ps) absorb.

The settling form runs with a 1 ns step limit, where it had 200 ps. Its points cluster at the reference and feedback edges, and the limit only sets the steps between them. The 3 us settling run at tt (fit, preset and circuits of the loop bench at commit dd65ae6, rerun from the same deck) took 2.82 CPU minutes with 20433 accepted time points at 1 ns, against 4.66 minutes and 30253 points at 200 ps. Its lock residual was 1.07 ps against 1.35 ps and its static phase 8.64 ps against 8.26 ps, and the offsets of single cycles differed by 0.96 ps RMS and 4.9 ps at most. The settling form keeps trtol at 1, because with trtol 7 and the 1 ns limit its offsets moved by up to 160 ps over the first microsecond. The 1 ns limit adds step noise of a few picoseconds to single cycles, which the lock residual, a peak-to-peak figure, takes in and the static phase, a mean, mostly averages out. At ss the settled offsets jumped between about -5.7 and -11.6 ps from one cycle to the next, and the lock residual read 5.90 ps where the CI run of commit 933c686 at 200 ps read 0.80 ps. The noise can only raise the residual. A 200 ps limit for the settling run alone would cost about 2 CPU minutes a corner.

The settling run stays 3 us long. In the model fitted at tt (same fit), started from the same 1 ns step, the mean of the last 16 cycles is 1.2 ps from its final value after 3 us, 3.9 ps after 2.4 us and 8.8 ps after 2 us, and the settling run on transistors followed it (the mean of its last 16 cycles rose from about 3 ps at 2 us to 8.0 ps at 2.9 us). A shorter run would move the static phase that the row judges by several picoseconds.

The reference spur (stretch row ref_spur) comes from the settling run, whose logic holds CTRL at enable alone, so the dither and the LMS stay off. The bench checks that the modulus outputs hold M = 8 at every one of the cycles it reads. The control voltages vi and vp, as the oscillator model takes them, are resolved into their components at f_ref over the last 16 whole reference cycles, between reference edges at the PFD, with each waveform linear between its time points. Each component is weighted by the ring's gain fitted at the corner (Kv_i and Kv_p), and the two phasors add into the peak frequency deviation. The spur at f_out +- f_ref is the narrow-band FM sideband, 20 log10(Kv V_ripple / (2 f_ref)) in dBc. The bench prints a note that names the run and the method, with the deviation (``ref_spur_deviation_khz``) and the ripple amplitudes (``ref_ripple_vi_uv``, ``ref_ripple_vp_uv``). The whole transistor run is not used for the spur, because its ten cycles after the 1 ns step have not settled. The spur covers the pumps' ripple as the ring's control inputs see it, not the ring's own response to supply or substrate coupling at f_ref.

The step comparison takes the offsets of the whole transistor loop and of the model started from the same first offset and the same ring frequency error, with the model fitted at the same corner. step_error_pct is the RMS difference over the first ten reference cycles as a share of the step. step_tau_ratio is the ratio of the times for each response to fall to 37% of its step, held within 0.8 to 1.2 by a project row, so that a loop gain error shows even where the RMS difference is small.

4. LMS sign on transistors
==========================

The sign of the LMS update is checked on transistors at tt, in the settling run's form with the dither and the LMS on. At ss and ff the bench prints a note that it skips the check. The calibration null at N = 16 comes from the model fitted at tt (``model/run_model.py null --fitted --m 8``), and two settling runs start four codes above and four codes below it. Each run ends 0.75 reference cycles after edge 131, once the code after the second update has been read.

The logic's CTRL reset value is 13 (enable, dither and LMS, no sequence). The LMS resets pcode to 16, so the deck writes the start code through the register port (reg_we, address 3), and the first reference edge after the logic's reset release takes it (edge 2 of the run). The preset holds the start code, and the loop starts in lock with no phase step. The dither starts at the first window boundary, and the LMS moves pcode after the first two valid windows, on reference edges 98 and 130. In the settling run's oscillator model the divider takes the logic's modulus at each feedback edge, as the counter does, so the dither's moduli reach the feedback clock.

``lms_sign_errors`` counts the windows whose update is not one code toward the null, and every code change at another edge, out of four windows.

The LMS sign runs take a step limit of 200 ps, where the settling run takes 1 ns. From commit dd65ae6 they took 1 ns as well, and the run from code 20 at tt then stepped to 19 on edge 98 and to 18 on edge 130 at both limits, with 22414 accepted time points and 3.58 CPU minutes at 1 ns against 30442 points and 4.83 minutes at 200 ps. At commits 16362d0 and 2a8c948, whose fit differs from the CI run's by 0.3 MHz in the band's preset frequency, the run from code 12 at 1 ns had the PFD's reset ramp jump to about 14 V and -4 V at 1.02 us, in the first short step after a stretch of 1 ns steps, and the PFD never reset again (see the note on the PFD reset ramp in the LMS sign runs). The same deck at 200 ps passed that point with the ramp inside the supply. Each settling-form run prints its ramp's largest voltage (``settle_ramp_peak_v``, ``lms_above_ramp_peak_v``, ``lms_below_ramp_peak_v``).

On the extracted ring at tt the fitted model's null is code 16. In the CI run of commit 933c686 the run from code 20 stepped to 19 and 18 and the run from code 12 to 13 and 14, so ``lms_sign_errors`` is 0. On the schematic ring (CI run of commit 150ad3d) the null was code 15, and the runs from 19 and 11 stepped likewise, each on edges 98 and 130 and at no other edge. Before the preset started the PFD's reset ramp at the supply, the run from code 19 began with the PFD unable to reset, lost lock and made one step only (see the note on the LMS sign runs).

5. Results
==========

The table gives the loop bench's figures at each corner, each from one run of ``signoff sim signoff/belq.toml loop --corner X`` at commit a034e0f, with the ring core extracted from its layout and the other blocks as schematics with junction areas and estimated wire loads. The corners ran one after another, with no other loop bench on the machine and other work on its remaining cores. Limits are the specification's, the reference spur is a stretch row, and the 37% time ratio, the start frequency error and the LMS sign are project rows. Every row is met at every corner. The band is the one that the logic's search takes, and the search could end on one band only at each corner.

+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Figure                                   | tt              | ss              | ff              | Limit            | Run                                |
+==========================================+=================+=================+=================+==================+====================================+
| Band, lock vi                            | 14, 0.765 V     | 15, 0.934 V     | 11, 0.963 V     |                  | fit                                |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Lock residual, last 16 cycles            | 0.93 ps         | 5.95 ps         | 3.63 ps         | at most 20 ps    | settling run                       |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Static phase error                       | 8.63 ps         | -8.11 ps        | -1.48 ps        | within 50 ps     | settling run                       |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Reference spur at f_out +- f_ref, dither | -68.2 dBc       | -77.5 dBc       | -90.1 dBc       | at most -35 dBc  | settling run                       |
| off                                      |                 |                 |                 | (stretch)        |                                    |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Peak frequency deviation at f_ref; vp    | 39.1 kHz;       | 13.4 kHz;       | 3.1 kHz;        |                  | settling run                       |
| and vi ripple at f_ref                   | 190, 0.28 uV    | 93, 0.16 uV     | 17, 0.17 uV     |                  |                                    |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Count error                              | 0               | 0               | 0               | 0                | whole transistor loop              |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Phase order errors, runt pulses          | 0, 0            | 0, 0            | 0, 0            | 0, 0             | whole transistor loop              |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Power at 800 MHz, outputs on their loads | 2.87 mW         | 2.47 mW         | 3.81 mW         | at most 14 mW at | whole transistor loop              |
|                                          |                 |                 |                 | tt               |                                    |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Step response, RMS difference over ten   | 4.12%           | 6.45%           | 3.64%           | at most 20%      | whole transistor loop against the  |
| cycles                                   |                 |                 |                 |                  | model                              |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Step response, 37% time ratio            | 0.92            | 0.88            | 0.92            | 0.8 to 1.2       | whole transistor loop against the  |
|                                          |                 |                 |                 |                  | model                              |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Ring frequency error at the start        | -27 ppm         | -46 ppm         | -60 ppm         | within 200 ppm   | whole transistor loop              |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Ring frequency error at the end          | 88 ppm          | 236 ppm         | 140 ppm         |                  | whole transistor loop              |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Preset runs, error of the last           | 3, 75 ppm       | 2, 16 ppm       | 3, -280 ppm     |                  | preset                             |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| Probe's frequency error before the       | 101 ppm         | -51 ppm         | -358 ppm        |                  | probe                              |
| correction of vi                         |                 |                 |                 |                  |                                    |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+
| LMS windows that miss a step toward the  | 0 (null 16)     | not run         | not run         | 0 at tt          | settling form with dither and LMS  |
| null                                     |                 |                 |                 |                  |                                    |
+------------------------------------------+-----------------+-----------------+-----------------+------------------+------------------------------------+

The spur is set by vp's ripple, whose component at f_ref is 100 to 700 times vi's. Over other windows of the same settling runs it moves by a few dB: -75.9 and -74.2 dBc at ss and -88.0 and -90.1 dBc at ff over the 16 cycles before the last 16 and the 16 before those, and -76.6 and -89.0 dBc over the last 32. At tt the settling run of commit 68e1ad4, whose fit differs from the one above by 0.07% in Kv_i, gave -68.1, -69.2 and -71.0 dBc over the same three sets of 16 cycles and -68.6 dBc over the last 32.

The power of each block group comes from the same whole transistor runs, over the last ten reference cycles. The buffers that carry the logic's outputs draw only leakage, because their inputs hold still in these runs.

+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Block group (mW)                                  | tt        | ss        | ff        | Budget at tt     |
+===================================================+===========+===========+===========+==================+
| Ring core and its control                         | 1.295     | 1.021     | 2.114     | 3.5              |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Output buffers on their loads                     | 1.080     | 0.990     | 1.179     | 4.0              |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Prescaler and counter                             | 0.124     | 0.114     | 0.134     | 1.5              |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Reference buffer, PFD and sampler                 | 0.052     | 0.048     | 0.056     | 0.5              |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Pumps, bias and buffer amplifier                  | 0.322     | 0.295     | 0.329     | 0.7              |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Buffers of the logic's outputs                    | 0.00002   | 0.00001   | 0.00002   |                  |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| IP, the sum (power_mw)                            | 2.873     | 2.468     | 3.811     | 14 (11.2 with    |
|                                                   |           |           |           | the logic)       |
+---------------------------------------------------+-----------+-----------+-----------+------------------+
| Clock-tree input models, outside the IP           | 2.559     | 2.307     | 2.816     |                  |
+---------------------------------------------------+-----------+-----------+-----------+------------------+

The CPU time of each part comes from the bench's own figures in the same runs. The settling run, the whole transistor run and the LMS sign runs went at once. The whole transistor cycles took 15.4, 14.4 and 20.3 CPU minutes a microsecond at tt, ss and ff.

+------------------------------------------------+-----------+-----------+-----------+
| Part (CPU minutes)                             | tt        | ss        | ff        |
+================================================+===========+===========+===========+
| Fits (ring points, pump operating points, PFD, | 0.92      | 1.10      | 0.99      |
| reference buffer)                              |           |           |           |
+------------------------------------------------+-----------+-----------+-----------+
| Settling run, 3 us                             | 2.38      | 2.18      | 2.92      |
+------------------------------------------------+-----------+-----------+-----------+
| Whole transistor run, 10 cycles                | 3.29      | 3.08      | 4.34      |
+------------------------------------------------+-----------+-----------+-----------+
| Whole-deck presets and probe                   | 2.73      | 2.05      | 3.54      |
+------------------------------------------------+-----------+-----------+-----------+
| Settling form presets                          | 1.11      | 0.36      | 0.43      |
+------------------------------------------------+-----------+-----------+-----------+
| LMS sign runs, 200 ps step limit               | 6.02      | not run   | not run   |
+------------------------------------------------+-----------+-----------+-----------+
| Logic and model builds, model runs and the     | 1.51      | 1.12      | 1.03      |
| rest                                           |           |           |           |
+------------------------------------------------+-----------+-----------+-----------+
| Total (cpu_minutes)                            | 17.96     | 9.90      | 13.25     |
+------------------------------------------------+-----------+-----------+-----------+

The bench meets its budget of 20 CPU minutes at every corner in these runs, where the runs of commit 48156e6 took 25.17, 15.11 and 14.85. Most of that difference is not the bench's: every part took less time, the ten whole transistor cycles 3.29 against 4.53 CPU minutes with the same deck, so the machine was less loaded. What the changes of this round saved, by their own measures at tt:

+------------------------------------+--------------------------------+------------------------+------------------------+
| Change                             | Part                           | Before (CPU minutes)   | After (CPU minutes)    |
+====================================+================================+========================+========================+
| Model built once for the step      | Model runs                     | 0.97 more (the null's  | none more              |
| comparison and the LMS null        |                                | own build, 58.2 CPU s, |                        |
|                                    |                                | commit 68e1ad4)        |                        |
+------------------------------------+--------------------------------+------------------------+------------------------+
| PFD and reference buffer benches   | Fits                           | 1.50 (commit 16362d0)  | 0.90 (commit 2a8c948), |
| run only up to the edge that their |                                |                        | the same reset pulse   |
| figure takes                       |                                |                        | and delay              |
+------------------------------------+--------------------------------+------------------------+------------------------+
| Band by the search's replay, one   | Fits                           | 7 ring points in 3     | 8 ring points in 5     |
| run a band read                    |                                | runs (commit 68e1ad4)  | runs (commit a034e0f)  |
+------------------------------------+--------------------------------+------------------------+------------------------+
| LMS sign runs at 200 ps, not 1 ns  | LMS sign runs                  | 2.78 (run from code    | 3.19 (commit a034e0f)  |
| (note on the PFD reset ramp)       |                                | 20, commit 2a8c948)    |                        |
+------------------------------------+--------------------------------+------------------------+------------------------+
| KLU in the settling form (not      | Settling run, 0.6 us rerun     | 0.79 (47.7 CPU s)      | 1.70 (102.1 CPU s)     |
| taken)                             | from its preset                |                        |                        |
+------------------------------------+--------------------------------+------------------------+------------------------+

Earlier rounds took the bench at tt from 47.64 CPU minutes alone (commit dd65ae6, against the CI run of commit 933c686) to 25.17 (commit 48156e6) with ten whole transistor cycles after the lead, presets as long as their settling needs, trtol kept at 7 beside the logic's bridges with KLU in the whole-deck decks, the 1 ns step limit of the settling run, and one logic build for each control value. That round's figures and its table of savings are kept in the version of this document of commit 68e1ad4. The LMS sign runs remain the largest part at tt. They are two runs of 131.75 reference cycles in the settling form, and the logic's window timing sets their length, because the first update comes on edge 98 and the second on edge 130.

.. figure:: loop_lock_tt.png

   Offset at the PFD inputs after the 1 ns step, and vi and vp of the settling run. Loop bench at tt (``make loop PLOTS=doc``), commit 9ff15a5, extracted ring core with its wire loads, other blocks from their schematics, outside CI.

6. Whole loop to lock
=====================

``scripts/belq_bench.py loop-full`` runs the whole transistor loop at one corner from the same preset, probe and 1 ns step for 3 us, and prints the lock residual, static phase error, count error, power, phase order and runts of its last 16 reference cycles, the frequency errors at both ends, the model's agreement over the run, and the mean offset of the 16 cycles before the last 16, with a plot of the offsets and of vi and vp. At 43 to 56 CPU minutes a microsecond for the whole transistor deck at tt at the time of this run, 3 us took over two hours, so it runs outside CI. With trtol kept at 7 the deck ran at 21.2 CPU minutes a microsecond in the loop bench at tt (commit 48156e6), which projects to about an hour for 3 us. The whole loop to lock was not rerun at that commit.

On the present design it was run at tt with ``make loop-full PLOTS=doc`` at commit 9ff15a5 (the extracted ring core with the 4 fF wire load on each ring node, the other blocks from their schematics), with the model's sources carrying uncommitted work on the temperature drift in the tree. The 3 us transistor run took 19.4 CPU minutes, 6.4 a microsecond, and the bench 21.5 in all. The loop bench at tt (``make loop PLOTS=doc``, same commit) gives the two-run form's figures beside it.

+------------------------------------------+---------------------+-------------------------+------------------+
| Figure                                   | Whole loop, 3 us    | Two-run form, loop      | Limit            |
|                                          |                     | bench at tt             |                  |
+==========================================+=====================+=========================+==================+
| Band, lock vi                            | 14 (vi not printed) | 14, 0.684 V             |                  |
+------------------------------------------+---------------------+-------------------------+------------------+
| Lock residual, last 16 cycles            | 5.01 ps             | 1.85 ps (settling run)  | at most 20 ps    |
+------------------------------------------+---------------------+-------------------------+------------------+
| Static phase error, last 16 cycles       | -12.0 ps            | 10.7 ps (settling run)  | within 50 ps     |
+------------------------------------------+---------------------+-------------------------+------------------+
| Static phase error, the 16 cycles before | -13.2 ps            |                         |                  |
+------------------------------------------+---------------------+-------------------------+------------------+
| Count error, phase order, runts          | 0, 0, 0             | 0, 0, 0 (16 cycles)     | 0, 0, 0          |
+------------------------------------------+---------------------+-------------------------+------------------+
| Power at 800 MHz                         | 4.73 mW             | 4.76 mW (16 cycles)     | at most 14 mW    |
+------------------------------------------+---------------------+-------------------------+------------------+
| Ring frequency error, start and end      | 38 and 34 ppm       | 38 and 117 ppm          | start within 200 |
|                                          |                     |                         | ppm              |
+------------------------------------------+---------------------+-------------------------+------------------+
| Step response against the model, RMS     | 3.76%, 0.93         | 3.76%, 0.93 (16 cycles) | at most 20%;     |
| difference over 10 cycles, 37% ratio     |                     |                         | 0.8 to 1.2       |
+------------------------------------------+---------------------+-------------------------+------------------+

The whole loop locks on transistors on the present design and meets every loop row at tt. Its static phase error lies 22.7 ps below the settling run's, as it did on the schematic ring (22.6 ps), and the model of the same run settles at -1.3 ps.

The earlier run below was made at tt with ``make loop-full`` at commit 70cdfc4, whose circuits are those of the CI run of commit 150ad3d, with ngspice started without the kit's settings (development runs take them since commit 8ec5a40). Its preset state had the PFD's reset ramp at the supply. The 3 us transistor run took about 129 CPU minutes, some 43 a microsecond: the process had used 122.25 CPU minutes seven minutes before it ended. The run's plot step then failed, because the Python that ``make`` found had no matplotlib, so the figures below were read from the same run's files by ``scripts/belq_bench.py loop-full --reuse`` at commit a5ae096, which also drew the plot. The bench now checks for the plot library before it simulates.

+------------------------------------------+---------------------+-------------------------+------------------+
| Figure                                   | Whole loop, 3 us    | Two-run form, CI run of | Limit            |
|                                          |                     | commit 150ad3d          |                  |
+==========================================+=====================+=========================+==================+
| Lock residual, last 16 cycles            | 3.05 ps             | 0.21 ps (settling run)  | at most 20 ps    |
+------------------------------------------+---------------------+-------------------------+------------------+
| Static phase error, last 16 cycles       | -18.5 ps            | 4.05 ps (settling run)  | within 50 ps     |
+------------------------------------------+---------------------+-------------------------+------------------+
| Static phase error, the 16 cycles before | -19.8 ps            |                         |                  |
+------------------------------------------+---------------------+-------------------------+------------------+
| Count error, phase order, runts          | 0, 0, 0             | 0, 0, 0 (16 cycles)     | 0, 0, 0          |
+------------------------------------------+---------------------+-------------------------+------------------+
| Power at 800 MHz                         | 2.85 mW             | 2.86 mW (16 cycles)     | at most 14 mW    |
+------------------------------------------+---------------------+-------------------------+------------------+
| Ring frequency error, start and end      | -68 and -13 ppm     | -26 and -12 ppm         | start within 200 |
|                                          |                     |                         | ppm              |
+------------------------------------------+---------------------+-------------------------+------------------+
| Step response against the model, RMS     | 4.96%, 0.90         | 4.82%, 0.91 (16 cycles) | at most 20%;     |
| difference over 10 cycles, 37% ratio     |                     |                         | 0.8 to 1.2       |
+------------------------------------------+---------------------+-------------------------+------------------+

The whole loop locks on transistors and meets every loop row at tt. Its static phase error differs from the settling run's by 22.6 ps. After 3 us it still moves toward zero by about 1.2 ps every 16 cycles (-33.4, -27.2, -23.9, -21.1, -19.8 and -18.5 ps over the last six sets of 16 cycles), so its settled value lies some 4 ps above -18.5 ps if the decay goes on at that rate; the model of the same run settles at 0.3 ps. The settling run thus under-reads the static phase at tt by about 18 to 23 ps, well inside the limit of 50 ps. Its cause was not found (see the note on the two-run static phase).

.. figure:: loop_full_tt.png

   Offset at the PFD inputs of the whole transistor loop and of the model from the same start, and vi and vp of the whole loop. ``make loop-full PLOTS=doc`` at tt, commit 9ff15a5, extracted ring core with its wire loads, other blocks from their schematics.
