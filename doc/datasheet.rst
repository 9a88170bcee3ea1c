===================================
BELQ quadrature clock PLL datasheet
===================================

1. Description
==============

BELQ is a quadrature clock PLL for the controller side of a DRAM interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 2M, with M from 4 to 8, and delivers four phases at 400 to 800 MHz in 100 MHz steps: CK_t and CK_c at 0 and 180 degrees, DQS_t and DQS_c at 90 and 270 degrees. The phases come straight from the nodes of a four-stage pseudo-differential ring with cross-coupled latches and 16 switched-capacitor bands, through a balanced buffer on each pair of complementary nodes that switches where the two cross.

The loop is a dual-path charge-pump PLL. An integral pump charges C_I (vi), and a proportional pump with a 5-bit current DAC drives R_p and C_p about vmid (vp). Its bandwidth is trimmed to 2 MHz at start-up by a sign-sign LMS, which correlates the sign of a bang-bang sampler with a pseudo-random dither of the modulus and steps the proportional code. The logic also runs the start-up sequence, searches the band by counting cycles, detects lock and loss of lock, watches the reference from the feedback clock, and holds the registers.

The block diagram shows the signal path. The logic's outputs reach the analog blocks through sky130_fd_sc_hd__buf_2 cells.

The four output buffers are placed in a column on the east side of the ring core (57 by 117 um as drawn), beside the core's pins p0 to p7, and the prescaler beside the buffer on p1 and p5. The longest route from a ring pin to its buffer input is about 40 um, and every route is matched to it, so each of the eight ring nodes carries the same estimated wire load of 4 fF (0.1 fF per um) in the top level and in every bench of the ring with its buffers.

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

Every figure in this section comes from the clean-clone CI run of commit cbed5f3 (``.ci/run`` with an empty HOME, 15 minutes 26 seconds on 8 cores), written into the table by scripts/datasheet_tables.py (``make datasheet``) from the run's spec/values.csv and the benches' command logs, with the status of each row as signoff gives it in the run's spec/table.md. The conditions are the sign-off corners: tt at 1.8 V and 27 C, ss at 1.71 V and 105 C with resistors and capacitors high, and ff at 1.89 V and -40 C with them low. The ring core is simulated as extracted from its layout (capacitance only), and the other blocks from their hand-written schematics with junction areas and estimated wire loads. Limits are the specification's, and rows marked as project rows are the project's own. A row judged at some corners only reads "not judged" at the others, and a bench without corners (the logic bench and the flow) reads "no corner".

.. generated by scripts/datasheet_tables.py from clean-clone CI run of commit cbed5f3; rerun make datasheet rather than editing

The table gives every row at each corner in the clean-clone CI run of commit cbed5f3, from its spec/values.csv and the benches' command logs, and signoff's status of each row from its spec/table.md. Signoff ended SIGNOFF PASS for belq and SIGNOFF PASS for ring_core in that run. The lines without a row (phases.diff_quad_error_ps and phases.ck_cross_ps) give the mean and 3 sigma over the phases bench's samples at each corner, which scripts/datasheet_tables.py computes from the samples' command logs. No row limits them.

+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| Row                  | Parameter                | tt           | ss           | ff           | Limit            | Status               | Run                  | Netlist                |
+======================+==========================+==============+==============+==============+==================+======================+======================+========================+
| range_low            | Slowest band at vi = 0.5 | 235.6 MHz    | 170.7 MHz    | 337.4 MHz    | at most 400 MHz  | met on the schematic | vco bench            | extracted ring core,   |
|                      | V                        |              |              |              |                  |                      |                      | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| range_high           | Fastest band at vi = 1.2 | 1200.5 MHz   | 944.7 MHz    | 1587.0 MHz   | at least 800 MHz | met on the schematic | vco bench            | extracted ring core,   |
|                      | V                        |              |              |              |                  |                      |                      | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| band_overlap         | Overlap of adjacent      | 30.3%        | 20.7%        | 39.8%        | at least 10%     | met on the schematic | vco bench            | extracted ring core,   |
|                      | bands, worst pair        |              |              |              |                  |                      |                      | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| vco_start_state      | Band frequency after two | not judged   | 0.007%       | 0.019%       | at most 0.1% at  | met on the schematic | vco bench            | extracted ring core,   |
|                      | start states, 100 ns     |              |              |              | ss and ff        |                      |                      | other blocks schematic |
|                      |                          |              |              |              | (project row)    |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| vco_switch_plate     | Lowest plate of a closed | -0.210 V     | -0.228 V     | -0.210 V     | at least -0.3 V  | met on the schematic | vco bench            | extracted ring core,   |
|                      | band switch, top of vi   |              |              |              | (project row)    |                      |                      | other blocks schematic |
|                      | in every band            |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| ring_range_high      | Ring core alone, band 15 | 1197.1 MHz   | 942.8 MHz    | 1580.8 MHz   | at least 800 MHz | met                  | ring bench           | extracted ring core    |
|                      | at vi = 1.2 V, four      |              |              |              |                  |                      |                      |                        |
|                      | balanced output buffers  |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| ring_range_margin    | Same, slow corner margin | not judged   | 942.8 MHz    | not judged   | at least 840 MHz | met                  | ring bench           | extracted ring core    |
|                      |                          |              |              |              | at ss (project   |                      |                      |                        |
|                      |                          |              |              |              | row)             |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| quadrature           | Quadrature error at 800  | -6.9 to 6.4  | -8.2 to 7.3  | -6.3 to 5.7  | within 10 ps     | met on the schematic | phases bench, 20     | extracted ring core,   |
|                      | MHz, mean and 3 sigma    | ps           | ps           | ps           |                  |                      | mismatch samples     | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| duty_cycle           | Duty cycle at 800 MHz,   | 50.4 to      | 51.4 to      | 50.1 to      | 47 to 53%        | met on the schematic | phases bench, 20     | extracted ring core,   |
|                      | every output and sample  | 51.0%        | 52.1%        | 50.6%        |                  |                      | mismatch samples     | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| no row               | Differential quadrature  | -6.8 to 6.6  | -8.4 to 7.8  | -6.0 to 5.7  | none             | no row               | phases bench, 20     | extracted ring core,   |
|                      | error, CK_t/CK_c         | ps           | ps           | ps           |                  |                      | mismatch samples     | other blocks schematic |
|                      | crossing to DQS_t/DQS_c  |              |              |              |                  |                      |                      |                        |
|                      | crossing less a quarter  |              |              |              |                  |                      |                      |                        |
|                      | period, mean and 3 sigma |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| no row               | CK crossing offset, CK_c | 1.2 to 9.1   | 12.7 to 22.6 | -1.4 to 5.2  | none             | no row               | phases bench, 20     | extracted ring core,   |
|                      | fall less CK_t rise,     | ps           | ps           | ps           |                  |                      | mismatch samples     | other blocks schematic |
|                      | mean and 3 sigma         |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| lock_typical,        | Lock residual, peak to   | 0.46 ps      | 0.88 ps      | 1.65 ps      | at most 20 ps    | met on the schematic | loop bench, settling | schematics with an     |
| lock_corners         | peak over the last 16    |              |              |              |                  |                      | run                  | oscillator fitted to   |
|                      | cycles                   |              |              |              |                  |                      |                      | the extracted ring     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| static_phase         | Static phase error       | -6.40 ps     | -1.86 ps     | 8.69 ps      | within 50 ps     | met on the schematic | loop bench, settling | schematics with an     |
|                      |                          |              |              |              |                  |                      | run                  | oscillator fitted to   |
|                      |                          |              |              |              |                  |                      |                      | the extracted ring     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| divider_count        | Count error              | 0            | 0            | 0            | 0                | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      |                          |              |              |              |                  |                      | transistor loop      | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| phase_order          | Output edges out of      | 0            | 0            | 0            | 0                | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      | order after lock         |              |              |              |                  |                      | transistor loop      | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| runt_free            | Runt pulses after lock   | 0            | 0            | 0            | 0                | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      |                          |              |              |              |                  |                      | transistor loop      | other blocks schematic |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| power                | Power at 800 MHz,        | 5.27 mW      | 3.92 mW (not | 6.43 mW (not | at most 14 mW at | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      | outputs on their loads,  |              | judged)      | judged)      | tt               |                      | transistor loop      | other blocks schematic |
|                      | logic not included       |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| model_agreement      | Step response, RMS       | 2.68%        | 7.30%        | 2.57%        | at most 20%      | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      | difference over ten      |              |              |              |                  |                      | transistor loop      | other blocks           |
|                      | cycles                   |              |              |              |                  |                      | against the model    | schematic; model       |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| model_step_time      | Step response, 37% time  | 0.93         | 0.90         | 0.95         | 0.8 to 1.2       | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      | ratio                    |              |              |              | (project row)    |                      | transistor loop      | other blocks           |
|                      |                          |              |              |              |                  |                      | against the model    | schematic; model       |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| loop_frequency_error | Ring frequency error at  | -18 ppm      | 19 ppm       | -5 ppm       | within 200 ppm   | met on the schematic | loop bench, whole    | extracted ring core,   |
|                      | the start of the whole   |              |              |              | (project row)    |                      | transistor loop      | other blocks schematic |
|                      | run                      |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| lms_sign_transistor  | LMS windows that miss a  | 0            | not judged   | not judged   | 0 at tt (project | met on the schematic | loop bench, settling | schematics with an     |
|                      | step toward the null     |              |              |              | row)             |                      | form with dither and | oscillator fitted to   |
|                      |                          |              |              |              |                  |                      | LMS                  | the extracted ring     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| ref_spur             | Reference spur at f_out  | -81.6 dBc    | -78.6 dBc    | -67.1 dBc    | at most -35 dBc  | met on the schematic | loop bench, settling | schematics; Kv fitted  |
|                      | +- 50 MHz, dither off    |              |              |              | (stretch)        | (stretch)            | run, vi and vp       | on the extracted ring  |
|                      |                          |              |              |              |                  |                      | ripple at 50 MHz     |                        |
|                      |                          |              |              |              |                  |                      | times Kv             |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| bandwidth_n8         | Bandwidth after trim, N  | 2.066 MHz    | 2.225 MHz    | 1.627 MHz    | 1.6 to 2.4 MHz   | met on the schematic | model bench          | model fitted at the    |
|                      | = 8, every band the      |              |              |              |                  |                      |                      | corner                 |
|                      | search can take          |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| bandwidth_n16        | Bandwidth after trim, N  | 1.659 MHz    | 2.292 MHz    | 1.782 MHz    | 1.6 to 2.4 MHz   | met on the schematic | model bench          | model fitted at the    |
|                      | = 16, every band the     |              |              |              |                  |                      |                      | corner                 |
|                      | search can take          |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| bandwidth_n8_tight,  | Bandwidth within 10% of  | 2.066 MHz,   | 2.225 MHz,   | 1.627 MHz,   | 1.8 to 2.2 MHz   | missed on the        | model bench          | model fitted at the    |
| bandwidth_n16_tight  | 2 MHz, N = 8 and 16      | 1.659 MHz    | 2.292 MHz    | 1.782 MHz    | (stretch)        | schematic (stretch)  |                      | corner                 |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| model_null_n8,       | Calibration null         | 1, 1         | 1, 1         | 1, 1         | exactly 1        | met on the schematic | model bench          | model fitted at the    |
| model_null_n16       | crossings                |              |              |              | (project rows)   |                      |                      | corner                 |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| jitter_n8            | Random jitter 100 kHz to | 4.23 ps      | 4.34 ps      | 3.91 ps      | at most 15 ps    | met on the schematic | model bench, from    | noise of the extracted |
|                      | 25 MHz, N = 8, estimate  |              |              |              |                  |                      | simulated            | ring core and          |
|                      |                          |              |              |              |                  |                      | sensitivities and    | schematic blocks,      |
|                      |                          |              |              |              |                  |                      | device noise         | model loop             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| jitter_n16           | Random jitter 100 kHz to | 3.68 ps      | 4.32 ps      | 4.01 ps      | at most 15 ps    | met on the schematic | model bench, from    | noise of the extracted |
|                      | 25 MHz, N = 16, estimate |              |              |              |                  |                      | simulated            | ring core and          |
|                      |                          |              |              |              |                  |                      | sensitivities and    | schematic blocks,      |
|                      |                          |              |              |              |                  |                      | device noise         | model loop             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| lock_time            | Reset release to lock, M | 31.85 us     | 31.85 us     | 31.85 us     | at most 40 us    | met on the schematic | model bench, cold    | model with the RTL     |
|                      | = 4 to 8                 |              |              |              |                  |                      | starts on the corner |                        |
|                      |                          |              |              |              |                  |                      | band table           |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| model_corner_lock    | Cold starts that never   | 0            | 0            | 0            | 0 (project row)  | met on the schematic | model bench, cold    | model with the RTL     |
|                      | lock, M = 4 to 8         |              |              |              |                  |                      | starts on the corner |                        |
|                      |                          |              |              |              |                  |                      | band table           |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| logic_bench          | Failed logic bench cases | 0 of 104     | no corner    | no corner    | 0                | met                  | logic bench          | model with the RTL     |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| logic_reset          | Outputs unknown after    | 0            | no corner    | no corner    | 0                | met                  | Icarus reset test    | RTL                    |
|                      | reset                    |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| flow_setup_slow      | Setup slack, slow        | 0.076 ns     | no corner    | no corner    | at least 0       | met                  | OpenROAD flow        | routed netlist with    |
|                      | corner, 5% derate        |              |              |              |                  |                      |                      | parasitics             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| flow_hold_slow       | Hold slack, slow corner, | 0.264 ns     | no corner    | no corner    | at least 0       | met                  | OpenROAD flow        | routed netlist with    |
|                      | 5% derate                |              |              |              |                  |                      |                      | parasitics             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| flow_setup_fast      | Setup slack, fast        | 2.854 ns     | no corner    | no corner    | at least 0       | met                  | OpenROAD flow        | routed netlist with    |
|                      | corner, 5% derate        |              |              |              |                  |                      |                      | parasitics             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| flow_hold_fast       | Hold slack, fast corner, | 0.136 ns     | no corner    | no corner    | at least 0       | met                  | OpenROAD flow        | routed netlist with    |
|                      | 5% derate                |              |              |              |                  |                      |                      | parasitics             |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+
| flow_route           | Violations left by the   | 0            | no corner    | no corner    | 0                | met                  | OpenROAD flow        | routed database        |
|                      | detailed router          |              |              |              |                  |                      |                      |                        |
+----------------------+--------------------------+--------------+--------------+--------------+------------------+----------------------+----------------------+------------------------+

.. end of the electrical table generated by scripts/datasheet_tables.py

Every binding row is met at every corner. The quadrature row is met, with ss as its worst corner, after the ring core was scaled by two and redrawn with equal neighbours on every node track and a balanced buffer was placed on each node pair (design review R19). Of each sample's error the ring's share, taken at the crossings of p0 with p4 and of p2 with p6, has a sigma of 1.28 to 1.41 ps, and the buffers' share 1.45 to 1.92 ps (note "Output phases: quadrature error under mismatch", section 6). The two lines without a row give the error as a DRAM interface times it, from the differential crossings of the outputs, and the offset of the CK crossing from the CK_t rise, which follows the duty cycle. The stretch rows of the bandwidth are missed at some corners (section 11.1). The band that each corner's figures use is the one that the logic's band search takes, replayed on the ring measured at that corner.

6. Plots
========

The plots below show the tuning curves, the lock transient, the phase noise by source and the ring core's layout. Each caption names the run that drew it.

.. figure:: vco_tuning_tt.png

   Tuning curves of the 16 bands at tt, extracted ring core with the balanced buffers. ``make vco`` at tt, commit e47b429.

.. figure:: loop_lock_tt.png

   Offset at the PFD inputs after a 1 ns step, and vi and vp of the settling run. Loop bench at tt (``make loop``) outside CI, schematic netlists with the ring core of commit 5755381, before the ring core was drawn.

.. figure:: loop_full_tt.png

   The whole transistor loop to lock at tt from the same 1 ns step, with the model started from the same point. ``make loop-full`` at tt, commit 70cdfc4, schematic netlists before the ring core was drawn.

.. figure:: jitter_sources_tt.png

   Output phase noise by source at N = 8 and 16, tt, estimated from simulated sensitivities and device noise. ``scripts/jitter.py --plot`` at tt, commit bba172d, schematic netlists before the ring core was drawn.

.. figure:: ring_core_layout.png

   Layout of the ring core at twice its first size, with a vss track between every two node tracks. ``make layout-plot``, drawn by layout/ring_core.py of commit 7b952f4, the drawing of the CI run above.

7. Power
========

Each block group's power is taken in lock at 800 MHz with the outputs on their clock-tree loads. The analog figures come from the whole transistor loop of the loop bench over its last ten reference cycles, each group fed from its own source at the supply voltage. The buffers that carry the logic's outputs draw only leakage, because their inputs hold still in that run. The logic's figure comes from the OpenROAD flow's power report on the routed netlist with its parasitics, with OpenSTA's default switching activity, at the flow's slow and fast Liberty corners. The report is taken in lock, where the feedback clock runs at 50 MHz like the reference, after the slack reports have timed it at 250 MHz. No tt Liberty corner is in the flow, so the logic's figures stand under ss and ff, from the flow's slow and fast Liberty corners.

.. generated by scripts/datasheet_tables.py from clean-clone CI run of commit cbed5f3; rerun make datasheet rather than editing

The table gives the power of each block group in the clean-clone CI run of commit cbed5f3, from the loop bench's command log at each corner and the flow's.

+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Block                                         | tt (mW)              | ss (mW)                    | ff (mW)                    | Budget at tt (mW) |
+===============================================+======================+============================+============================+===================+
| Ring core and its control                     | 3.072                | 1.858                      | 4.039                      | 3.5               |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Output buffers on their loads                 | 1.706                | 1.602                      | 1.871                      | 4.0               |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Prescaler and counter                         | 0.124                | 0.114                      | 0.133                      | 1.5               |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Reference buffer, PFD and sampler             | 0.052                | 0.049                      | 0.056                      | 0.5               |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Pumps, bias and buffer amplifier              | 0.312                | 0.300                      | 0.333                      | 0.7               |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Buffers of the logic outputs                  | 0.00002              | 0.00001                    | 0.00002                    | none              |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Analog blocks, the sum (row power)            | 5.266                | 3.924                      | 6.433                      | 10.2              |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Logic in lock at 50 MHz, from the flow report | no tt Liberty corner | 2.94 (slow Liberty corner) | 4.24 (fast Liberty corner) | 1.0               |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+
| Clock-tree input models, outside the IP       | 2.561                | 2.314                      | 2.821                      | none              |
+-----------------------------------------------+----------------------+----------------------------+----------------------------+-------------------+

.. end of the power table generated by scripts/datasheet_tables.py

The IP with the logic stays inside the specification's 14 mW at tt with either logic figure. The logic's estimate exceeds its budget of 1.0 mW. It rests on the default activity that OpenSTA assumes on every net rather than on a simulated workload, and no workload was simulated for it.

8. Logic implementation
=======================

The logic (belq_logic) goes through the kit's stock OpenROAD flow scripts on sky130hd by one script, flow/run_flow.sh, which ``make flow`` also runs. The constraints put the reference domain at 20 ns and the feedback domain at 4 ns (250 MHz). Every crossing between the two is a Gray count or a single bit into two flops, held to one feedback period by a maximum delay with no hold check. The flow is timed at two Liberty corners with a 5% derate on both edges: ss at 100 C and 1.60 V for setup and hold at the slow corner, and ff at -40 C and 1.95 V at the fast corner. The kit has no Liberty view at the specification's 1.71 V and 105 C or 1.89 V and -40 C, so the slow view is 0.11 V lower and 5 C cooler than the slow sign-off corner and the fast view 0.06 V higher than the fast one. The flow's own ``make lvs`` fails as installed and is not used. The flow runs on two threads, as flow/run_flow.sh sets them by default.

.. generated by scripts/datasheet_tables.py from clean-clone CI run of commit cbed5f3; rerun make datasheet rather than editing

The table gives the routed figures of the clean-clone CI run of commit cbed5f3, from the flow bench's command log. The flow bench's log in that run has no figure of the die area or the core utilization, so the table leaves them out.

+----------------------------------------------------------+----------------------------------------------------+
| Figure                                                   | Value                                              |
+==========================================================+====================================================+
| Cells, without tap and fill cells                        | 2287                                               |
+----------------------------------------------------------+----------------------------------------------------+
| Cell area, without tap and fill cells                    | 22325 um2                                          |
+----------------------------------------------------------+----------------------------------------------------+
| Setup and hold slack, slow corner (ss, 100 C, 1.60 V)    | 0.076 ns, 0.264 ns                                 |
+----------------------------------------------------------+----------------------------------------------------+
| Setup and hold slack, fast corner (ff, -40 C, 1.95 V)    | 2.854 ns, 0.136 ns                                 |
+----------------------------------------------------------+----------------------------------------------------+
| Detailed router violations                               | 0                                                  |
+----------------------------------------------------------+----------------------------------------------------+
| Power in lock (both clocks at 50 MHz), slow and fast     | 2.94 mW, 4.24 mW                                   |
| corners                                                  |                                                    |
+----------------------------------------------------------+----------------------------------------------------+
| Power at the clocks of the constraints (feedback at 250  | 3.86 mW, 5.57 mW                                   |
| MHz), slow and fast corners                              |                                                    |
+----------------------------------------------------------+----------------------------------------------------+
| CPU and wall time                                        | 6.60 CPU minutes, 4.95 minutes of wall time        |
+----------------------------------------------------------+----------------------------------------------------+

.. end of the flow table generated by scripts/datasheet_tables.py

The floorplan sets the die for 35% core utilization (flow/config.mk).

9. Corner crossings
===================

Each block's shortest bench (vco, phases without mismatch, model, and the ring table that the phases bench reads) was run once outside CI at the four crossings that the specification's ranges allow beyond the sign-off corners: ss devices at -40 C and 1.71 V with passives high, ff devices at 105 C and 1.71 V with passives low, ff devices at -40 C and 1.89 V with passives high, and ss devices at 105 C and 1.71 V with passives low. Every binding row was met at every crossing, quadrature and duty cycle included (-0.15 ps and 51.1% at ss devices, -40 C and 1.71 V, -0.07 ps and 50.7% at ff devices, 105 C and 1.71 V). The stretch rows of the bandwidth were missed at three crossings (1.67 to 2.26 MHz). The document "BELQ at the crossings of the ranges" gives every figure with its run, made by ``make crossings`` at commits 389b050 to 3b0f693, some with edits to documents and tests not yet committed (marked dirty there). Those commits hold the circuits, layout and tables of the CI run above. The vco bench at ff devices, -40 C and 1.89 V ran past its time-out on a loaded host and was run again alone.

10. Verification
================

10.1 Design review
------------------

The plan, the first loop and the drawn ring were reviewed by working concrete cases through them. The document "BELQ design review of the plan" gives each case with its fix. The table gives where each stands in the CI run of commit b3f1773.

+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| ID    | Severity | Case                           | Covered by                     | Status                           |
+=======+==========+================================+================================+==================================+
| R1    | high     | Dither sign correlation with   | model_null_n8, model_null_n16, | met                              |
|       |          | no null                        | lms_sign_transistor            |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R2    | high     | Slowest and fastest bands at   | range_low, range_high,         | met; the cold start at 0.6 of    |
|       |          | the corners                    | model_corner_lock              | the ring's speed now locks       |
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
| S3    | medium   | Search keeps a band that       | logic_bench                    | met                              |
|       |          | cannot reach the target        |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| S4    | high     | Lock by count alone with a     | logic bench case               | met                              |
|       |          | steady phase error             | vi_at_range_end                |                                  |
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
| R15   | high     | Temperature drift after lock   | logic_bench                    | 6 of 8 drift cases hold;         |
|       |          | at ff                          |                                | temperature_drift_ff_m4_from-40  |
|       |          |                                |                                | and                              |
|       |          |                                |                                | temperature_drift_ff_m8_from-40  |
|       |          |                                |                                | listed misses                    |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R16   | high     | One 32-cycle count mis-picks   | logic_bench, bandwidth rows at | met                              |
|       |          | the band at ff                 | every band the search can take |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R17   | high     | CI beyond a two-core machine   | run times (section 10.3)       | met in the CI run of commit      |
|       |          |                                |                                | cbed5f3 (51.5 CPU minutes, 15    |
|       |          |                                |                                | minutes 26 seconds); missed on   |
|       |          |                                |                                | the slower host of commit        |
|       |          |                                |                                | b3f1773                          |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R18   | medium   | Register hand-back disturbs    | logic_bench                    | met                              |
|       |          | lock                           |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+
| R19   | high     | Quadrature under mismatch      | quadrature, duty_cycle,        | met                              |
|       |          | needs the ring scaled and      | vco_switch_plate               |                                  |
|       |          | balanced buffers               |                                |                                  |
+-------+----------+--------------------------------+--------------------------------+----------------------------------+

10.2 Planted faults
-------------------

Four planted faults, each a patch that signoff applies to a copy of the project, must turn a passing row into a failing one. The table gives each fault and what it did in the same CI run, where signoff reported every fault as caught.

+------------------------------+------------------------------------+--------------------------+--------------------------------+
| Fault                        | Slip                               | Caught by                | Figures with the fault         |
+==============================+====================================+==========================+================================+
| cp_int_reference_multiplier  | the integral pump reference device | bandwidth_n16, model     | bandwidth at N = 16 1.315,     |
|                              | without its multiplier of five, so | bench at every corner    | 1.783, 1.233 MHz at tt, ss and |
|                              | both integral currents fall to a   |                          | ff, missed at tt and ff        |
|                              | fifth                              |                          |                                |
+------------------------------+------------------------------------+--------------------------+--------------------------------+
| outbuf_input_width           | the input nmos of both halves of   | range_high, vco bench at | fastest band 712.9, 569.4,     |
|                              | the output buffer 28 um wide       | every corner             | 927.2 MHz at tt, ss and ff,    |
|                              | instead of 2.8 um                  |                          | missed at tt and ss            |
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

The CPU minutes of each bench come from the run of section 5, read by scripts/bench_times.py from the figures that every bench prints in its command log. The phases bench runs once for each of its mismatch samples, and its figure is the sum over the samples. The logic bench and the flow have no corner, so signoff runs each once. The run took 15 minutes 26 seconds on 8 cores, with the unit tests, the builds, both sign-off configurations and the planted faults.

.. generated by scripts/datasheet_tables.py from clean-clone CI run of commit cbed5f3; rerun make datasheet rather than editing

The table gives the CPU minutes of each bench at each corner in the clean-clone CI run of commit cbed5f3, from the benches' own figures in their command logs, against the plan's budgets.

+-------------+------------------+------------------+------------------+-------------+--------------+
| Bench       | tt               | ss               | ff               | All corners | Budget       |
+=============+==================+==================+==================+=============+==============+
| flow        | 6.6              | no corner        | no corner        | 6.6         | 10           |
+-------------+------------------+------------------+------------------+-------------+--------------+
| logic       | 0.4              | no corner        | no corner        | 0.4         | 1            |
+-------------+------------------+------------------+------------------+-------------+--------------+
| loop        | 9.5              | 5.1              | 6.2              | 20.8        | 20 a corner  |
+-------------+------------------+------------------+------------------+-------------+--------------+
| model       | 2.9              | 2.9              | 4.7              | 10.5        | 7 a corner   |
+-------------+------------------+------------------+------------------+-------------+--------------+
| phases      | 2.9 (20 samples) | 2.5 (20 samples) | 3.4 (20 samples) | 8.8         | 0.5 a sample |
+-------------+------------------+------------------+------------------+-------------+--------------+
| vco         | 0.8              | 1.2              | 2.5              | 4.4         | 3 a corner   |
+-------------+------------------+------------------+------------------+-------------+--------------+
| All benches | 23.1             | 11.6             | 16.8             | 51.5        | 130 in all   |
+-------------+------------------+------------------+------------------+-------------+--------------+

.. end of the bench_times table generated by scripts/datasheet_tables.py

The benches' total, in the table's last row, stays well inside the plan's 130 CPU minutes, and the planted faults' reruns took 15.3 more (model bench at three corners 10.2, vco bench at three corners 4.8, logic bench 0.4). Every budget of the plan is met. The CPU time of the same benches follows the host. The clean-clone CI run of commit b3f1773 differs from this one only in the flow's settings: until commit cbed5f3 the detailed router ran its own pin access instead of taking the access points of global routing's. Its worst figure of every row of section 5 and its flow's slack, violations, cells, cell area and power of section 8 came out the same (compared with signoff's report and the flow's log of each run), but on a slower host it took 152.8 CPU minutes for the benches and 41 minutes 15 seconds, with the vco bench at tt at 2.1 CPU minutes against 0.8 here from the same deck. The flow's change took it from 9.71 to 6.30 CPU minutes on the host of this run. The document "BELQ bench run times" gives both runs and the earlier ones.

11. Not met
===========

The rows and cases below are not met, and each stands in the pending list, signoff/pending, which CI prints. Every run-time budget of the plan is met in the CI run of section 10.3.

11.1 Stretch rows
-----------------

The stretch rows bandwidth_n8_tight and bandwidth_n16_tight (1.8 to 2.2 MHz) are missed at some corners in the CI run of section 5. At N = 8 the trimmed bandwidth is 2.07 MHz at tt, 2.23 MHz at ss and 1.63 MHz at ff, so only tt is met, and at N = 16 it is 1.66, 2.29 and 1.78 MHz, so none is met. The trim holds the loop's response shape rather than its bandwidth (design review R9), so the bandwidth follows the gain spread of the corner and of the band's operating point. At tt the search puts 800 MHz in band 13 at vi = 1.04 V, where the proportional gain is lower than in the middle of the band (note "Ring core at twice its first size"). Stretch rows gate nothing, and no attempt has been made on them.

11.2 Logic bench cases
----------------------

Two cases of the logic bench fail and are kept as listed misses, which the bench prints and does not count as failures. Both come from the ring's temperature drift at ff, which moves a band's frequency by 8 to 15% between -40 and 105 C, more at the top of vi, while a band tunes by about 19% at 105 C. The table gives each with its cause. The cases coldstart_speed0.6_m8 and vi_at_range_end, listed misses on the first ring, pass on the scaled ring and have left the list.

+----------------------------------+---------------------------------------------------------------------------------------+
| Case                             | Cause                                                                                 |
+==================================+=======================================================================================+
| temperature_drift_ff_m4_from-40  | Searched at -40 C at ff and M = 4, the search takes band 1, which reaches only 390    |
|                                  | MHz at vi = 1.2 V at 105 C. Band 2 holds 400 MHz at both ends, but one count at an    |
|                                  | unknown temperature cannot tell the two apart.                                        |
+----------------------------------+---------------------------------------------------------------------------------------+
| temperature_drift_ff_m8_from-40  | Searched at -40 C at ff and M = 8, band 11 reaches only 779 MHz at 105 C, and band 12 |
|                                  | starts at 805 MHz at -40 C, so no band holds 800 MHz over the whole drift. Three aims |
|                                  | of the search and a band step in lock were tried (note "Lock over the junction's      |
|                                  | temperature drift").                                                                  |
+----------------------------------+---------------------------------------------------------------------------------------+

12. Release runs
================

In the CI run of section 5, of commit cbed5f3, both sign-off configurations ended SIGNOFF PASS: signoff/belq.toml with lock, spec (33 of 33 items) and faults (3 of 3 caught) passed, and signoff/ring_core.toml with lock, DRC, LVS, extraction, spec (3 of 3 items) and its layout fault passed. The release bars (``--release``) were not run on this design. They were last run at commit eef707c on the first ring, where the IP ended SIGNOFF FAIL on the quadrature row alone and the ring core SIGNOFF PASS. The CI run of commit b3f1773 (section 10.3) ended SIGNOFF PASS for both configurations too, without ``--release``. A release admits no open item, and the pending list still holds the two logic bench cases of section 11.
