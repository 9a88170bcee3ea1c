===================================
BELQ quadrature clock PLL datasheet
===================================

1. Description
==============

BELQ is a quadrature clock PLL for the controller side of a DRAM interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 2M, with M from 4 to 8, and delivers four phases at 400 to 800 MHz in 100 MHz steps: CK_t and CK_c at 0 and 180 degrees, DQS_t and DQS_c at 90 and 270 degrees. The phases come straight from the nodes of a four-stage pseudo-differential ring with cross-coupled latches and 16 switched-capacitor bands, through a balanced buffer on each pair of complementary nodes that switches where the two cross.

The loop is a dual-path charge-pump PLL. An integral pump charges C_I (vi), and a proportional pump with a 5-bit current DAC drives R_p and C_p about vmid (vp). Its bandwidth is trimmed to 2 MHz at start-up by a sign-sign LMS, which correlates the sign of a bang-bang sampler with a pseudo-random dither of the modulus and steps the proportional code. The logic also runs the start-up sequence, searches the band by counting cycles, detects lock and loss of lock, watches the reference from the feedback clock, and holds the registers.

The block diagram shows the signal path. The logic's outputs reach the analog blocks through sky130_fd_sc_hd__buf_2 cells.

::

    ref_in --> ref_buffer --+--------------> PFD --up/dn--+--> cp_int ---> vi (C_I) ------+
    (50 ohm)                |                 ^           +--> cp_prop --> vp (R_p, C_p) -+
                            +--> bbpd --bb--+ | fb                       ^ pcode[4:0]     v
                                            v |                          |           ring_core --> outbuf x4 --> ck_t ck_c dqs_t dqs_c
       reg port <--> belq_logic <-----------+ | <--fb--+                 |           band[3:0]       |
                                             -+- mod[3:0] --> counter <-- prescaler (/2) <-----------+
                     band, pcode, preset, enables --> analog (through buf_2 cells)
     bias (beta multiplier, start-up) --> ibias, vmid --> pumps

2. Ports
========

The IP's ports are listed below. Digital ports are synchronous to the reference unless stated.

+---------------------------------+-----------+----------------------------------------------------------------------+
| Port                            | Direction | Function                                                             |
+=================================+===========+======================================================================+
| vdd, vss                        | supply    | 1.8 V, 1.71 to 1.89 V                                                |
+---------------------------------+-----------+----------------------------------------------------------------------+
| ref_in                          | input     | 50 MHz reference, driven through 50 Ohm                              |
+---------------------------------+-----------+----------------------------------------------------------------------+
| ck_t, ck_c, dqs_t, dqs_c        | output    | 0, 180, 90 and 270 degrees, each into a clock-tree input (300 um of  |
|                                 |           | met3 as a 22 fF, 47 Ohm, 22 fF pi into a clkbuf_16 driving 200 fF)   |
+---------------------------------+-----------+----------------------------------------------------------------------+
| lock                            | output    | high while the loop is locked                                        |
+---------------------------------+-----------+----------------------------------------------------------------------+
| loss_of_lock                    | output    | set when lock is lost or the reference stops, held until written 1   |
|                                 |           | in STATUS                                                            |
+---------------------------------+-----------+----------------------------------------------------------------------+
| rst_n                           | input     | reset, asserted asynchronously and released synchronously            |
+---------------------------------+-----------+----------------------------------------------------------------------+
| reg_we, reg_addr[2:0],          | input     | register write strobe, address and data                              |
| reg_wdata[7:0]                  |           |                                                                      |
+---------------------------------+-----------+----------------------------------------------------------------------+
| reg_rdata[7:0]                  | output    | register read data, combinational from reg_addr                      |
+---------------------------------+-----------+----------------------------------------------------------------------+

Inside the IP, the logic (belq_logic) drives the analog blocks with the signals below, each through a buf_2 cell.

+---------------------------------+----------------------------------------------------------------------------------+
| Signal                          | Function                                                                         |
+=================================+==================================================================================+
| mod[3:0]                        | counter modulus, M or M +- 1 while the dither runs                               |
+---------------------------------+----------------------------------------------------------------------------------+
| band[3:0]                       | ring band, 0 the slowest                                                         |
+---------------------------------+----------------------------------------------------------------------------------+
| pcode[4:0]                      | proportional pump code, 0 while vi is preset                                     |
+---------------------------------+----------------------------------------------------------------------------------+
| preset                          | holds vi at vmid (0.85 V) and stops the integral pump                            |
+---------------------------------+----------------------------------------------------------------------------------+
| bias_en                         | enables the bias                                                                 |
+---------------------------------+----------------------------------------------------------------------------------+

The analog blocks return ref (the buffered reference), fb (the counter's output) and bb (the bang-bang sampler's output) to the logic.

3. Registers
============

The registers are eight bits wide. A write takes effect at the rising reference edge with reg_we high, and a read returns the addressed register at once. Unused bits read 0.

+----------+---------+-------+-------------------------------------------------------------------------------------------+
| Register | Address | Reset | Fields                                                                                    |
+==========+=========+=======+===========================================================================================+
| CTRL     | 0       | 0x1F  | bit 0 enable, bit 1 automatic sequence, bit 2 dither enable, bit 3 LMS enable, bit 4      |
|          |         |       | relock after a loss of lock                                                               |
+----------+---------+-------+-------------------------------------------------------------------------------------------+
| MODULUS  | 1       | 0x08  | bits 3:0 M, 4 to 8. Any other value is refused and sets STATUS.error                      |
+----------+---------+-------+-------------------------------------------------------------------------------------------+
| BAND     | 2       | 0x08  | bit 7 override, bits 3:0 band. Reads the band in use, which the search loads unless the   |
|          |         |       | override is set                                                                           |
+----------+---------+-------+-------------------------------------------------------------------------------------------+
| PCODE    | 3       | 0x10  | bit 7 override, bits 4:0 proportional code. Reads the code in use                         |
+----------+---------+-------+-------------------------------------------------------------------------------------------+
| TARGET   | 4       | 0x15  | bits 5:0 LMS weight g in units of 1/32 (0.656 at reset)                                   |
+----------+---------+-------+-------------------------------------------------------------------------------------------+
| STATUS   | 5       | 0x00  | bit 0 lock, bit 1 loss of lock, bit 2 calibration failed, bit 3 search done, bit 4        |
|          |         |       | error. Writing 1 to bit 1, 2 or 4 clears it                                               |
+----------+---------+-------+-------------------------------------------------------------------------------------------+
| STEP     | 6       | 0x00  | bits 3:0 sequencer step, read only: 0 idle, 1 bias start-up, 2 band search, 3 settling, 4 |
|          |         |       | calibration, 5 dither stop, 6 settling with the code frozen, 7 lock check, 8 locked, 9    |
|          |         |       | lost, 10 no reference                                                                     |
+----------+---------+-------+-------------------------------------------------------------------------------------------+

4. Operation
============

4.1 Start-up sequence
---------------------

With CTRL.enable and CTRL.auto set, the sequencer starts from reset release and runs the steps below. The counts are reference cycles of 20 ns.

+------------------------------------------------------------+--------+----------+
| Step                                                       | Cycles | Time     |
+============================================================+========+==========+
| Bias start-up                                              | 50     | 1.0 us   |
+------------------------------------------------------------+--------+----------+
| Band search with vi preset, 4 steps of 4 + 64 cycles       | 272    | 5.44 us  |
+------------------------------------------------------------+--------+----------+
| Loop closed at pcode 16, settling                          | 150    | 3.0 us   |
+------------------------------------------------------------+--------+----------+
| Calibration with the dither on, 24 updates of 32 cycles    | 768    | 15.36 us |
+------------------------------------------------------------+--------+----------+
| Code frozen, dither off at a window boundary, settling     | 150    | 3.0 us   |
+------------------------------------------------------------+--------+----------+
| Lock check, 4 windows of 32 cycles                         | 128    | 2.56 us  |
+------------------------------------------------------------+--------+----------+
| Total                                                      | 1518   | 30.36 us |
+------------------------------------------------------------+--------+----------+

The model bench's cold starts, which run the same logic around the model fitted at each corner, raise lock 31.85 us after reset release at every corner and every M from 4 to 8, against the specification's 40 us.

4.2 Band search
---------------

During the search vi is held at vmid (0.85 V) and the proportional pump is off. The search is binary over four steps from band 8. Each step lets the band settle for 4 cycles and then counts the feedback clock for 64 reference cycles with an 8-bit Gray counter, which the reference domain samples on its falling edge. A band is scored by the share of its reach that it keeps on its tighter side at the target, where the reach is the frequency range from vi = 0.5 V to 1.2 V about the preset. The reach of each band is the least over the extracted ring's tables at tt, ss and ff and at -40 C, the corner's temperature and 105 C. The best band tried wins, not the last, and the slower one wins a tie. With BAND's override set the search is skipped.

4.3 Calibration
---------------

The loop closes at pcode 16 and settles. The dither then swings the modulus in pairs M + x, M - x, with x taken from a 32-cycle pseudo-random sequence, and the bang-bang sampler's sign s is taken on edges that the dither does not displace. Each 32-cycle window sums s (x[j-3] - g x[j]), and the LMS steps the code by one toward the sign of the sum, up for a slow loop. After 24 updates the dither stops at a window boundary and the code freezes at the member of its final one-code cycle that follows the last update with a sum of zero or below.

Calibration fails when the code sits at its floor (6) or top (31) for four updates in a row, or when 896 cycles pass without 24 updates. The code then returns to 16, STATUS.calibration failed is set, and the sequence goes on to the lock check at that code.

4.4 Lock and loss of lock
-------------------------

The lock check needs four windows of 32 cycles, each with a count of exactly 32, while the phase window holds. The phase window compares ref and fb with copies of each delayed by about 1 ns through two kit delay cells. After four failed checks the sequence searches the band again. Lock rises only after the dither has stopped and the code is frozen.

In lock, a window whose count is not 32, or a phase window that fails for four cycles in a row, ends lock and sets loss_of_lock. With CTRL.relock set the sequence then searches the band again. Otherwise it stops in the lost step and leaves it at the next CTRL write.

4.5 Watchdog
------------

A watchdog clocked by fb follows a 4-bit Gray count of falling reference edges. When the count has not moved for four feedback cycles, it clears lock and sets loss_of_lock without waiting for a reference edge, stops both pumps and presets vi to vmid, so the ring keeps running in its band. When the reference returns, the sequence re-enters at the settling step if the band search has finished for the present M and CTRL.relock is clear, and at the band search otherwise.

4.6 Register writes and errors
------------------------------

A write to MODULUS with a value outside 4 to 8 is refused and sets STATUS.error, and changes nothing else. An accepted write that changes M restarts the sequence from the band search, but not before the bias start-up has passed. A write to BAND or PCODE loads its value only with bit 7 set. With bit 7 clear it clears the override alone, so that handing the band or code back to the logic never disturbs a locked loop.

5. Electrical characteristics
=============================

Every figure in this section comes from the clean-clone CI run of commit 8c37272 (``.ci/run`` with an empty HOME, 26 minutes 0 seconds on 8 cores), copied from the run's spec/values.csv and the benches' command logs under build/signoff. The conditions are the sign-off corners: tt at 1.8 V and 27 C, ss at 1.71 V and 105 C with resistors and capacitors high, and ff at 1.89 V and -40 C with them low. The ring core is simulated as extracted from its layout (capacitance only), and the other blocks from their hand-written schematics with junction areas and estimated wire loads. Limits are the specification's, and rows marked as project rows are the project's own. The table gives every row at each corner.

+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| Row                  | Parameter                | tt           | ss           | ff           | Limit            | Run                    | Netlist                |
+======================+==========================+==============+==============+==============+==================+========================+========================+
| range_low            | Slowest band at vi = 0.5 | 228.4 MHz    | 163.0 MHz    | 328.2 MHz    | at most 400 MHz  | vco bench              | extracted ring core,   |
|                      | V                        |              |              |              |                  |                        | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| range_high           | Fastest band at vi = 1.2 | 1111.0 MHz   | 867.9 MHz    | 1437.5 MHz   | at least 800 MHz | vco bench              | extracted ring core,   |
|                      | V                        |              |              |              |                  |                        | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| band_overlap         | Overlap of adjacent      | 39.1%        | 28.3%        | 47.6%        | at least 10%     | vco bench              | extracted ring core,   |
|                      | bands, worst pair        |              |              |              |                  |                        | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| vco_start_state      | Band frequency after two | not judged   | 0.006%       | 0.010%       | at most 0.1% at  | vco bench              | extracted ring core,   |
|                      | start states, 100 ns     |              |              |              | ss and ff        |                        | other blocks schematic |
|                      |                          |              |              |              | (project row)    |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| ring_range_high      | Ring core alone, band 15 | 1109.8 MHz   | 867.2 MHz    | 1435.2 MHz   | at least 800 MHz | ring bench             | extracted ring core    |
|                      | at vi = 1.2 V, eight     |              |              |              |                  |                        |                        |
|                      | output buffers           |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| ring_range_margin    | Same, slow corner margin | not judged   | 867.2 MHz    | not judged   | at least 840 MHz | ring bench             | extracted ring core    |
|                      |                          |              |              |              | at ss (project   |                        |                        |
|                      |                          |              |              |              | row)             |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| quadrature           | Quadrature error at 800  | -13.5 to 9.6 | -14.7 to     | -12.2 to 8.9 | within 10 ps     | phases bench, 20       | extracted ring core,   |
|                      | MHz, mean and 3 sigma of | ps           | 10.4 ps      | ps           | (missed)         | mismatch samples       | other blocks schematic |
|                      | 20 samples               |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| duty_cycle           | Duty cycle at 800 MHz,   | 49.3 to      | 48.6 to      | 48.8 to      | 47 to 53%        | phases bench, 20       | extracted ring core,   |
|                      | every output and sample  | 51.3%        | 49.6%        | 49.6%        |                  | mismatch samples       | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| lock_typical,        | Lock residual, peak to   | 0.93 ps      | 5.95 ps      | 3.63 ps      | at most 20 ps    | loop bench, settling   | schematics with an     |
| lock_corners         | peak over the last 16    |              |              |              |                  | run                    | oscillator fitted to   |
|                      | cycles                   |              |              |              |                  |                        | the extracted ring     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| static_phase         | Static phase error       | 8.63 ps      | -8.11 ps     | -1.48 ps     | within 50 ps     | loop bench, settling   | schematics with an     |
|                      |                          |              |              |              |                  | run                    | oscillator fitted to   |
|                      |                          |              |              |              |                  |                        | the extracted ring     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| divider_count        | Count error              | 0            | 0            | 0            | 0                | loop bench, whole      | extracted ring core,   |
|                      |                          |              |              |              |                  | transistor loop        | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| phase_order          | Output edges out of      | 0            | 0            | 0            | 0                | loop bench, whole      | extracted ring core,   |
|                      | order after lock         |              |              |              |                  | transistor loop        | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| runt_free            | Runt pulses after lock   | 0            | 0            | 0            | 0                | loop bench, whole      | extracted ring core,   |
|                      |                          |              |              |              |                  | transistor loop        | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| power                | Power at 800 MHz,        | 2.87 mW      | 2.47 mW (not | 3.81 mW (not | at most 14 mW at | loop bench, whole      | extracted ring core,   |
|                      | outputs on their loads,  |              | judged)      | judged)      | tt               | transistor loop        | other blocks schematic |
|                      | logic not included       |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| model_agreement      | Step response, RMS       | 4.12%        | 6.45%        | 3.64%        | at most 20%      | loop bench, whole      | extracted ring core,   |
|                      | difference over ten      |              |              |              |                  | transistor loop        | other blocks           |
|                      | cycles                   |              |              |              |                  | against the model      | schematic; model       |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| model_step_time      | Step response, 37% time  | 0.92         | 0.88         | 0.92         | 0.8 to 1.2       | same                   | extracted ring core,   |
|                      | ratio                    |              |              |              | (project row)    |                        | other blocks           |
|                      |                          |              |              |              |                  |                        | schematic; model       |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| loop_frequency_error | Ring frequency error at  | -27 ppm      | -46 ppm      | -60 ppm      | within 200 ppm   | loop bench, whole      | extracted ring core,   |
|                      | the start of the whole   |              |              |              | (project row)    | transistor loop        | other blocks schematic |
|                      | run                      |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| lms_sign_transistor  | LMS windows that miss a  | 0            | not run      | not run      | 0 at tt (project | loop bench, settling   | schematics with an     |
|                      | step toward the null     |              |              |              | row)             | form with dither and   | oscillator fitted to   |
|                      |                          |              |              |              |                  | LMS                    | the extracted ring     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| ref_spur             | Reference spur at f_out  | -68.2 dBc    | -77.5 dBc    | -90.1 dBc    | at most -35 dBc  | loop bench, settling   | schematics; Kv fitted  |
|                      | +- 50 MHz, dither off    |              |              |              | (stretch)        | run, vi and vp ripple  | on the extracted ring  |
|                      |                          |              |              |              |                  | at 50 MHz times Kv     |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| bandwidth_n8         | Bandwidth after trim, N  | 2.095 MHz    | 2.160 MHz    | 1.639 MHz    | 1.6 to 2.4 MHz   | model bench            | model fitted at the    |
|                      | = 8, every band the      |              |              |              |                  |                        | corner                 |
|                      | search can take          |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| bandwidth_n16        | Bandwidth after trim, N  | 2.086 MHz    | 2.084 MHz    | 1.607 MHz    | 1.6 to 2.4 MHz   | model bench            | model fitted at the    |
|                      | = 16, every band the     |              |              |              |                  |                        | corner                 |
|                      | search can take          |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| bandwidth_n8_tight,  | Bandwidth within 10% of  | met          | met          | missed       | 1.8 to 2.2 MHz   | model bench            | model fitted at the    |
| bandwidth_n16_tight  | 2 MHz                    |              |              |              | (stretch)        |                        | corner                 |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| model_null_n8,       | Calibration null         | 1, 1         | 1, 1         | 1, 1         | exactly 1        | model bench            | model fitted at the    |
| model_null_n16       | crossings                |              |              |              | (project rows)   |                        | corner                 |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| jitter_n8            | Random jitter 100 kHz to | 5.20 ps      | 6.59 ps      | 5.03 ps      | at most 15 ps    | model bench, from      | noise of the extracted |
|                      | 25 MHz, N = 8, estimate  |              |              |              |                  | simulated              | ring core and          |
|                      |                          |              |              |              |                  | sensitivities and      | schematic blocks,      |
|                      |                          |              |              |              |                  | device noise           | model loop             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| jitter_n16           | Random jitter 100 kHz to | 5.19 ps      | 5.06 ps      | 4.25 ps      | at most 15 ps    | same                   | same                   |
|                      | 25 MHz, N = 16, estimate |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| lock_time            | Reset release to lock, M | 31.85 us     | 31.85 us     | 31.85 us     | at most 40 us    | model bench, cold      | model with the RTL     |
|                      | = 4 to 8                 |              |              |              |                  | starts on the corner   |                        |
|                      |                          |              |              |              |                  | band table             |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| model_corner_lock    | Cold starts that never   | 0            | 0            | 0            | 0 (project row)  | model bench            | model with the RTL     |
|                      | lock, M = 4 to 8         |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| logic_bench          | Failed logic bench cases | 0 of 104     | no corner    | no corner    | 0                | logic bench            | model with the RTL     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| logic_reset          | Outputs unknown after    | 0            | no corner    | no corner    | 0                | Icarus reset test      | RTL                    |
|                      | reset                    |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| flow_setup_slow      | Setup slack, slow        | 0.114 ns     | no corner    | no corner    | at least 0       | OpenROAD flow          | routed netlist with    |
|                      | corner, 5% derate        |              |              |              |                  |                        | parasitics             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| flow_hold_slow       | Hold slack, slow corner, | 0.255 ns     | no corner    | no corner    | at least 0       | OpenROAD flow          | same                   |
|                      | 5% derate                |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| flow_setup_fast      | Setup slack, fast        | 2.827 ns     | no corner    | no corner    | at least 0       | OpenROAD flow          | same                   |
|                      | corner, 5% derate        |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| flow_hold_fast       | Hold slack, fast corner, | 0.129 ns     | no corner    | no corner    | at least 0       | OpenROAD flow          | same                   |
|                      | 5% derate                |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+
| flow_route           | Violations left by the   | 0            | no corner    | no corner    | 0                | OpenROAD flow          | routed database        |
|                      | detailed router          |              |              |              |                  |                        |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+------------------------+------------------------+

The quadrature row is missed at every corner (section 11). The stretch rows of the bandwidth are missed at ff, where the trimmed bandwidth is 1.64 MHz at N = 8 and 1.61 MHz at N = 16, and met at tt and ss. The band that each corner's figures use is the one that the logic's band search takes, replayed on the ring measured at that corner.

6. Plots
========

The plots below show the tuning curves, the lock transient, the phase noise by source and the ring core's layout. Each caption names the run that drew it.

.. figure:: vco_tuning_tt.png

   Tuning curves of the 16 bands at tt, extracted ring core. ``make vco`` at tt, commit 74f54f9.

.. figure:: loop_lock_tt.png

   Offset at the PFD inputs after a 1 ns step, and vi and vp of the settling run. Loop bench at tt (``make loop``) outside CI, schematic netlists with the ring core of commit 5755381, before the ring core was drawn.

.. figure:: loop_full_tt.png

   The whole transistor loop to lock at tt from the same 1 ns step, with the model started from the same point. ``make loop-full`` at tt, commit 70cdfc4, schematic netlists before the ring core was drawn.

.. figure:: jitter_sources_tt.png

   Output phase noise by source at N = 8 and 16, tt, estimated from simulated sensitivities and device noise. ``scripts/jitter.py --plot`` at tt, commit bba172d, schematic netlists before the ring core was drawn.

.. figure:: ring_core_layout.png

   Layout of the ring core. ``make layout-plot``, drawn by layout/ring_core.py, which has not changed since the CI run above.

7. Power
========

The table gives the power of each block group in lock at 800 MHz with the outputs on their clock-tree loads. The analog figures come from the whole transistor loop of the loop bench over its last ten reference cycles, each group fed from its own source at the supply voltage. The buffers that carry the logic's outputs draw only leakage, because their inputs hold still in that run. The logic's figure comes from the OpenROAD flow's power report on the routed netlist with its parasitics, with OpenSTA's default switching activity, at the flow's slow and fast Liberty corners. The report is taken in lock, where the feedback clock runs at 50 MHz like the reference, after the slack reports have timed it at 250 MHz. No tt Liberty corner is in the flow.

+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Block                                    | tt (mW)                | ss (mW)      | ff (mW)                | Budget at tt (mW)  |
+==========================================+========================+==============+========================+====================+
| Ring core and its control                | 1.295                  | 1.021        | 2.114                  | 3.5                |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Output buffers on their loads            | 1.080                  | 0.990        | 1.179                  | 4.0                |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Prescaler and counter                    | 0.124                  | 0.114        | 0.134                  | 1.5                |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Reference buffer, PFD and sampler        | 0.052                  | 0.048        | 0.056                  | 0.5                |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Pumps, bias and buffer amplifier         | 0.322                  | 0.295        | 0.329                  | 0.7                |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Buffers of the logic outputs             | 0.00002                | 0.00001      | 0.00002                |                    |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Analog blocks, the sum (row power)       | 2.873                  | 2.468        | 3.811                  | 10.2               |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Logic in lock at 50 MHz, from the flow   | 1.83 (slow Liberty     |              | 2.64 (fast Liberty     | 1.0                |
| report                                   | corner)                |              | corner)                |                    |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+
| Clock-tree input models, outside the IP  | 2.559                  | 2.307        | 2.816                  |                    |
+------------------------------------------+------------------------+--------------+------------------------+--------------------+

The IP with the logic stays inside the specification's 14 mW at tt with either logic figure. The logic's estimate exceeds its budget of 1.0 mW. It rests on the default activity that OpenSTA assumes on every net rather than on a simulated workload, and no workload was simulated for it.

8. Logic implementation
=======================

The logic (belq_logic) goes through the kit's stock OpenROAD flow scripts on sky130hd by one script, flow/run_flow.sh, which ``make flow`` also runs. The constraints put the reference domain at 20 ns and the feedback domain at 4 ns (250 MHz). Every crossing between the two is a Gray count or a single bit into two flops, held to one feedback period by a maximum delay with no hold check. The flow is timed at two Liberty corners with a 5% derate on both edges: ss at 100 C and 1.60 V for setup and hold at the slow corner, and ff at -40 C and 1.95 V at the fast corner. The kit has no Liberty view at the specification's 1.71 V and 105 C or 1.89 V and -40 C, so the slow view is 0.11 V lower and 5 C cooler than the slow sign-off corner and the fast view 0.06 V higher than the fast one. The flow's own ``make lvs`` fails as installed and is not used. The table gives the routed figures from the same CI run.

+----------------------------------------------------------+----------------------------------------------------+
| Figure                                                   | Value                                              |
+==========================================================+====================================================+
| Cells, without tap and fill cells                        | 2168                                               |
+----------------------------------------------------------+----------------------------------------------------+
| Cell area, without tap and fill cells                    | 21732 um2                                          |
+----------------------------------------------------------+----------------------------------------------------+
| Die, from the floorplan set for 35% core utilization     | 231.2 by 231.2 um; 22583 um2 of cells with the tap |
|                                                          | cells after routing, 44% of the core               |
+----------------------------------------------------------+----------------------------------------------------+
| Setup and hold slack, slow corner (ss, 100 C, 1.60 V)    | 0.114 ns, 0.255 ns                                 |
+----------------------------------------------------------+----------------------------------------------------+
| Setup and hold slack, fast corner (ff, -40 C, 1.95 V)    | 2.827 ns, 0.129 ns                                 |
+----------------------------------------------------------+----------------------------------------------------+
| Detailed router violations                               | 0                                                  |
+----------------------------------------------------------+----------------------------------------------------+
| Power in lock (both clocks at 50 MHz), slow and fast     | 1.83 mW, 2.64 mW                                   |
| corners                                                  |                                                    |
+----------------------------------------------------------+----------------------------------------------------+
| Power at the clocks of the constraints (feedback at 250  | 2.83 mW, 4.10 mW                                   |
| MHz), slow and fast corners                              |                                                    |
+----------------------------------------------------------+----------------------------------------------------+
| CPU and wall time                                        | 17.0 CPU minutes, 11.9 minutes on two threads      |
+----------------------------------------------------------+----------------------------------------------------+

9. Corner crossings
===================

Each block's shortest bench (vco, phases without mismatch, model, and the ring table that the phases bench reads) was run once outside CI at the four crossings that the specification's ranges allow beyond the sign-off corners: ss devices at -40 C and 1.71 V with passives high, ff devices at 105 C and 1.71 V with passives low, ff devices at -40 C and 1.89 V with passives high, and ss devices at 105 C and 1.71 V with passives low. Every binding row was met at every crossing. The stretch rows of the bandwidth were missed at the fast and hot crossing (1.68 MHz at N = 8 and 1.77 MHz at N = 16). The document "BELQ at the crossings of the ranges" gives every figure with its run, made by ``make crossings`` at commits c070544 to 4063ab3. Those commits hold the circuits and layout of the CI run above. The logic's window count has since been held in a register that takes at every rising reference edge the value that the earlier combinational count had, which an Icarus run of both side by side checks (tests/test_window_count.py).

10. Verification
================

10.1 Design review
------------------

The plan, the first loop and the drawn ring were reviewed by working concrete cases through them. The document "BELQ design review of the plan" gives each case with its fix. The table gives where each stands in the CI run of commit 8c37272.

+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| ID    | Severity | Case                           | Covered by                     | Status                           |
+=======+==========+================================+================================+==================================+
| R1    | high     | Dither sign correlation with   | model_null_n8, model_null_n16, | met                              |
|       |          | no null                        | lms_sign_transistor            |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R2    | high     | Slowest and fastest bands at   | range_low, range_high,         | met; logic bench case            |
|       |          | the corners                    | model_corner_lock              | coldstart_speed0.6_m8 a listed   |
|       |          |                                |                                | miss                             |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R3    | high     | Gray count wrap during band    | logic_bench                    | met                              |
|       |          | search at ff, M = 4            |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R4    | high     | Mid-code bandwidth above 2.4   | bandwidth_n8, bandwidth_n16    | met                              |
|       |          | MHz                            |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R5    | high     | Lock held with the reference   | logic_bench, logic_reset       | met                              |
|       |          | lost                           |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R6    | high     | Failing calibration walks      | logic_bench                    | met                              |
|       |          | pcode to 0                     |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R7    | high     | MODULUS write during bias      | logic_bench                    | met                              |
|       |          | start-up                       |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R8    | medium   | Whole transistor loop beyond   | two-run form of the loop bench | two-run form at every corner     |
|       |          | the CI budget                  |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| S1    | high     | Static phase read from ten     | static_phase, lock_typical,    | met                              |
|       |          | cycles in lock                 | lock_corners                   |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| S2    | high     | Re-entry at settling with a    | logic_bench                    | met                              |
|       |          | band never searched            |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| S3    | medium   | Search keeps a band that       | logic_bench                    | met; coldstart_speed0.6_m8 a     |
|       |          | cannot reach the target        |                                | listed miss                      |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| S4    | high     | Lock by count alone with a     | logic bench case               | listed miss; the case at a 0.8   |
|       |          | steady phase error             | vi_at_range_end                | speed step passes                |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| S5    | high     | Model agreement blind to a     | model_agreement,               | met                              |
|       |          | loop gain error                | model_step_time                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| C1    | high     | Planned correlation has no     | model_null_n8, model_null_n16  | met                              |
|       |          | null                           |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R9    | high     | Trim holds a shape, not a      | bandwidth rows at every corner | met; stretch rows missed at ff   |
|       |          | bandwidth                      |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R10   | high     | Ring off its preset read as a  | loop_frequency_error,          | met                              |
|       |          | gain error                     | model_step_time                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R11   | high     | Extracted ring below 800 MHz   | ring_range_high,               | met                              |
|       |          | at ss                          | ring_range_margin              |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R12   | high     | Band search picks a band       | logic_bench                    | met                              |
|       |          | needing vi below 0.5 V         |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R13   | medium   | Frozen code follows the update | logic_bench, planted logic     | met                              |
|       |          | count                          | fault                          |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R14   | medium   | Open band switch nodes float   | vco_start_state                | met                              |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R15   | high     | Temperature drift after lock   | logic_bench                    | 7 of 8 drift cases hold;         |
|       |          | at ff                          |                                | temperature_drift_ff_m8_from-40  |
|       |          |                                |                                | a listed miss                    |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R16   | high     | One 32-cycle count mis-picks   | logic_bench, bandwidth rows at | met                              |
|       |          | the band at ff                 | every band the search can take |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R17   | high     | CI beyond a two-core machine   | run times (section 10.3)       | met, except the flow budget,     |
|       |          |                                |                                | which is in the pending list     |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R18   | medium   | Register hand-back disturbs    | logic_bench                    | met                              |
|       |          | lock                           |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R19   | high     | Quadrature under mismatch      | quadrature                     | missed; the change is the next   |
|       |          | needs the ring scaled and      |                                | design step                      |
|       |          | balanced buffers               |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+

10.2 Planted faults
-------------------

Four planted faults, each a patch that signoff applies to a copy of the project, must turn a passing row into a failing one. The table gives each fault and what it did in the same CI run, where signoff reported every fault as caught.

+------------------------------+------------------------------------+--------------------------+--------------------------------+
| Fault                        | Slip                               | Caught by                | Figures with the fault         |
+==============================+====================================+==========================+================================+
| cp_int_reference_multiplier  | the integral pump reference device | bandwidth_n16, model     | bandwidth at N = 16 1.460,     |
|                              | without its multiplier of five, so | bench at every corner    | 1.572, 1.196 MHz at tt, ss and |
|                              | both integral currents fall to a   |                          | ff                             |
|                              | fifth                              |                          |                                |
+------------------------------+------------------------------------+--------------------------+--------------------------------+
| outbuf_input_width           | the output buffer input nmos 11 um | range_high, vco bench at | fastest band 738.9, 584.4,     |
|                              | wide instead of 1.1 um             | every corner             | 945.2 MHz at tt, ss and ff,    |
|                              |                                    |                          | missed at tt and ss            |
+------------------------------+------------------------------------+--------------------------+--------------------------------+
| logic_freeze_any_update      | the frozen code taken after every  | logic_bench              | 1 failed case                  |
|                              | LMS update, so it follows the      |                          |                                |
|                              | update count                       |                          |                                |
+------------------------------+------------------------------------+--------------------------+--------------------------------+
| latch_gate_contact           | the li bar from the latch gates    | ring core LVS            | LVS mismatch                   |
|                              | without its mcon onto the drain    |                          |                                |
|                              | strap, so the gates float          |                          |                                |
+------------------------------+------------------------------------+--------------------------+--------------------------------+

10.3 Run times
--------------

The table gives the CPU minutes of each bench at each corner in the same CI run, from the benches' own figures in the signoff logs. The phases bench runs once for each of its 20 mismatch samples, and its figure is the sum over the samples. The clean-clone CI run took 26 minutes 0 seconds on 8 cores, with the unit tests, the builds, both sign-off configurations and the planted faults.

+--------------+--------------------+--------------------+--------------------+------------------+
| Bench        | tt                 | ss                 | ff                 | Budget a corner  |
+==============+====================+====================+====================+==================+
| flow         | 17.0               | no corner          | no corner          | 10               |
+--------------+--------------------+--------------------+--------------------+------------------+
| logic        | 0.6                | no corner          | no corner          | 1                |
+--------------+--------------------+--------------------+--------------------+------------------+
| loop         | 18.0               | 9.6                | 11.6               | 20               |
+--------------+--------------------+--------------------+--------------------+------------------+
| model        | 5.0                | 4.9                | 5.4                | 7                |
+--------------+--------------------+--------------------+--------------------+------------------+
| phases       | 5.4 (20 samples)   | 4.9 (20 samples)   | 5.9 (20 samples)   | 0.5 a sample     |
+--------------+--------------------+--------------------+--------------------+------------------+
| vco          | 1.1                | 1.7                | 2.1                | 3                |
+--------------+--------------------+--------------------+--------------------+------------------+
| All benches  | 93.3               |                    |                    | 130 in all       |
+--------------+--------------------+--------------------+--------------------+------------------+

The benches took 93.3 CPU minutes, within the plan's 130, and the planted faults' reruns 20.7 more (model bench at three corners 14.1, vco bench at three corners 5.7, logic bench 0.8). Every bench met its budget except the flow (section 11.4). The CPU time of the same benches follows the load of the host. The clean-clone CI runs of commits e3b26f6 and eef707c, with the benches and circuits of this run, took 159.0 and 155.0 CPU minutes for the benches and 44 minutes 10 seconds and 43 minutes 34 seconds in all, and the document "BELQ bench run times" gives them.

11. Not met
===========

The rows and budgets below are not met, and each stands in the pending list, signoff/pending, which CI prints.

11.1 Quadrature
---------------

The quadrature row is the one binding row that is missed. Its best figure is the CI run's above: mean and 3 sigma over 20 mismatch samples on the extracted ring span -13.5 to 9.6 ps at tt, -14.7 to 10.4 ps at ss and -12.2 to 8.9 ps at ff, against 10 ps. Three attempts on the output buffer are recorded in the note "Output phases: quadrature error under mismatch", sections 2 to 4. The table gives them.

+---+---------------------------------------------+-----------------------------------+---------------------------------------------+
| # | Change                                      | Mean and 3 sigma at tt            | Cause of what remained                      |
+===+=============================================+===================================+=============================================+
| 1 | First buffer, input nmos 0.55/0.15 um       | -36.3 to 42.7 ps, schematic ring  | The narrow input nmos sets the rising edge, |
|   |                                             |                                   | and its mismatch gave the buffers a sigma   |
|   |                                             |                                   | of 12.6 ps                                  |
+---+---------------------------------------------+-----------------------------------+---------------------------------------------+
| 2 | Input nmos 1.1/0.3 um, output stage 3.6/4.4 | -14.4 to 15.5 ps, schematic ring  | Buffers' sigma 2.8 ps and the ring's 3.6 ps |
|   | um                                          | without wire loads                |                                             |
+---+---------------------------------------------+-----------------------------------+---------------------------------------------+
| 3 | The same buffer on the extracted ring,      | -13.5 to 9.6 ps                   | The ring's own sigma of 2.6 ps and its      |
|   | phases bench at the ring table's operating  |                                   | layout mean of -1.4 to -2.2 ps leave no     |
|   | point                                       |                                   | room for the buffers' 2.3 to 3.1 ps         |
+---+---------------------------------------------+-----------------------------------+---------------------------------------------+

A larger input device would cost more of the top band at ss than the extracted ring can spare against its 840 MHz margin. The row needs the ring's own share brought down as well, which is the next design change (design review R19): the ring core and its band capacitors scaled by two, a balanced buffer on each pair p<k> and p<k+4> that switches at their crossing, and node tracks with equal neighbours.

11.2 Stretch rows
-----------------

The stretch rows bandwidth_n8_tight and bandwidth_n16_tight (1.8 to 2.2 MHz) are missed at ff, with 1.64 MHz at N = 8 and 1.61 MHz at N = 16, and met at tt and ss. The trim holds the loop's response shape rather than its bandwidth (design review R9), so the bandwidth follows the gain spread of the corner. Stretch rows gate nothing, and no attempt has been made on them.

11.3 Logic bench cases
----------------------

Three cases of the logic bench fail and are kept as listed misses, which the bench prints and does not count as failures. The table gives each with its cause.

+----------------------------------+---------------------------------------------------------------------------------------+
| Case                             | Cause                                                                                 |
+==================================+=======================================================================================+
| coldstart_speed0.6_m8            | The extracted ring's tt table scaled to 0.6 of its speed tops out near 667 MHz in     |
|                                  | band 15 at vi = 1.2 V, short of 800 MHz. The ring is not built for the plan's -38%    |
|                                  | corner move, and it reaches 867 MHz at ss.                                            |
+----------------------------------+---------------------------------------------------------------------------------------+
| vi_at_range_end                  | On the extracted ring's tt table the 0.85 speed step is held at vi = 1.169 V, so vi   |
|                                  | never reaches the end of its range. The same case at a 0.8 step passes.               |
+----------------------------------+---------------------------------------------------------------------------------------+
| temperature_drift_ff_m8_from-40  | Searched at -40 C at ff and M = 8, band 11 reaches only 772 MHz at 105 C. Three aims  |
|                                  | of the search and a band step in lock were tried (note "Lock over the junction's      |
|                                  | temperature drift").                                                                  |
+----------------------------------+---------------------------------------------------------------------------------------+

11.4 Run-time budgets
---------------------

The flow took 17.0 CPU minutes against the plan's 10 in the CI run of section 10.3, and 26.8 and 26.9 in the CI runs of commits e3b26f6 and eef707c, because the router's pin access runs twice at 4.3 to 6.2 CPU minutes a pass. Three attempts on the flow (placement padding, adders left to abc, complex cells left out) are in the note "OpenROAD flow over its CPU budget". Every other budget of the plan was met in that run, the benches' 130 CPU minutes with 93.3 and CI's 30 minutes with 26 minutes 0 seconds.

12. Release runs
================

Each sign-off configuration was run once with the release bars, at commit eef707c in the clean clone of that commit's CI run (``signoff run signoff/belq.toml --release`` and ``signoff run signoff/ring_core.toml --release``, each with its own output folder). A release admits no open item, so the pending list does not hold a row there. The table gives the verdicts.

+-------------------------+------------------+------------------------------------------------------------------------------+
| Configuration           | Verdict          | Checks                                                                       |
+=========================+==================+==============================================================================+
| signoff/belq.toml       | SIGNOFF FAIL     | lock passed; spec failed on the quadrature row alone (31 of 32 items         |
|                         |                  | passed, -14.69 ps at ss); faults passed, all three caught; logic, liberty,   |
|                         |                  | arcs, reference, rebuilt and goals not applicable                            |
+-------------------------+------------------+------------------------------------------------------------------------------+
| signoff/ring_core.toml  | SIGNOFF PASS     | lock, DRC, LVS, extraction, spec (3 of 3 items) and the layout fault passed; |
|                         |                  | LEF, rebuilt and goals not applicable                                        |
+-------------------------+------------------+------------------------------------------------------------------------------+

The IP is not released. The quadrature row has three recorded attempts and its best figure (section 11.1), and it can stand at a release only once an out_of_reach record of those attempts is added to the locked limits, or once the row is met. The commits after eef707c add the logic's power in lock to the flow's report and change documents only, so the circuits, logic and rows of the release runs are those of the CI run in section 5.
