# BELQ loop model

The loop model is real-number SystemVerilog around the same `belq_logic` that is synthesised. Each analog block is one module, wired to the logic as in the chip: reference source, PFD with its reset pulse, integral pump into C_I, proportional pump into R_p and C_p, ring, divide-by-2 prescaler, counter, bang-bang sampler and a bias whose vmid ramps up after bias_en. Every block is event-driven. Between events the pumps hold closed-form trajectories (vi a ramp, vp an exponential toward vmid + I R_p), and the ring integrates its phase exactly on them. Verilator runs it with `--binary --timing` in seconds at a precision of 1 fs.

## 1. Blocks

The ring runs on one of two tuning laws. Without a table it is the straight line of the loop plan, f = f_band (1 + (Kv_i / fvco)(vi - vi0) + (Kv_p / fvco)(vp - vmid)) with uniform bands, which the bandwidth and step studies use with gains taken at the operating point. With a measured table (`+ring_table`) each band follows the quadratic in vi through its three measured points at vi = 0.5, 0.85 and 1.2 V, with tangents outside them (held flat below 0.5 V where the tangent would fall), and the proportional path scales the whole band, f = G_band(vi) (1 + r_band (vp - vp_table)), where r_band is the band's Kv_p / f at the preset. A second measured table (`+ring_table_far`) is the ring at the other end of the junction's temperature range. At drift fraction d every band's three points and its r_band are then y + d (y' - y), each moving from its value y in the first table to its value y' in the second, so that each point follows its own measured ratio. Both laws integrate in closed form over a vi ramp and a vp exponential, and the drift fraction moves in steps, between which the ring is recomputed. `ring_scale` multiplies the whole ring, `kvi_scale` scales the integral slope about the preset point and `kvp_scale` scales r_band.

The tracking path is three more blocks. The tracking pump moves vt by `track_step_up` or `track_step_down` for each reference period that track_up or track_dn is high, presets it to vt_mid while track_preset is high, stops it at vt_min and vt_max, and moves it by `track_leak` (V/s) in steps of `track_leak_tick`. vt moves in steps, so the ring multiplies its whole law by the ratio f(vt) / f(vt_mid) between events and keeps its closed form. Without a track table the ratio is 1 + kvt (vt - vt_mid). With one (`+track_table`) it is piecewise linear through the band's five measured vt points, held at the end values outside them (a study can take a track table with the straight-line ring, a cold start only with a ring table), and with a far temperature end (`+track_table_far`) each point moves as y + d (y' - y), as the ring's own points do. The vi window comparator samples vi on the rising reference edge and, t_window later, sets vi_high above vmid + window_half + window_offset_high and vi_low below vmid - window_half + window_offset_low, held until the next edge. The pump's steps and the window's thresholds default to their design values, 0.33 mV a pulse and vmid -/+ 0.15 V.

The bias raises vmid from 0 to its value over t_bias after bias_en, in 40 steps so that the preset vi and the rest level of vp stay piecewise constant, and enables both pumps when the ramp ends. A band search started too early therefore sees a slow ring with vi preset to a low vmid. The pumps saturate at their compliance (vi_min, vi_max, vp_min, vp_max): vi stops at a limit, and vp follows its exponential up to a limit and holds there. The limits apply in a cold start by default. A study has none, so that a loop running away still stops on the rail assertion.

The reference can start late, and can stop once for a given time, held low or held high, before it resumes on its own grid of edges.

Assertions stop the run with a non-zero exit and a message that starts with `assertion:` when the counter loads a modulus outside 3 to 9, when vi or vp leave the rails, when the ring's frequency falls below 5% of its band, when its phase solution does not converge, and, in a cold start, when band search begins before the bias is ready.

## 2. Build and run

The make fragment builds the model binary and the d_cosim library for ngspice into MODEL_BUILD (build/model by default, which git ignores). Its RTL list is every file in rtl/ except the d_cosim wrapper.

```
make -f model/belq_model.mk MODEL_BUILD=build/model model
make -f model/belq_model.mk MODEL_BUILD=build/model cosim
```

`model/run_model.py` builds the binary when needed and runs the studies. Each subcommand takes `--build`, `--out`, `--jobs` (1 or 2 runs at once), `--param name=value` (repeatable, passed to every run) and `--plot DIR`, and exits non-zero when a run or a figure fails.

| Subcommand | Runs | Figures |
|---|---|---|
| build | Verilator | model path |
| lock | M = 4 and 8 from a 3% slow ring and +1 ns, and M = 8 through calibration | settled offset, peak-to-peak, settling time |
| null | window sum against pcode 4 to 31, N = 8 and 16, gain spreads, three correlators; closed LMS from the null +-4 | crossings, null code, final code |
| bandwidth | step responses at pcode 15, 16, 17 and after trim, sine check at the trimmed -3 dB point | `bw_n8_mhz`, `bw_n16_mhz` and the others |
| drift | trim with the gains scaled by `--trim-scales KVI KVP`, step responses at both codes of its final cycle with them scaled by `--measure-scales KVI KVP` | `bw_drift_m{4,8}_{low,high}_mhz`, the codes |
| track | one tracking pulse at cycle 200, and 64 pulses one every 16 cycles from cycle 200, each sign, vt law from `kvt` or `track_table` | `track_m{4,8}_{up,down}_ps` (one pulse) and `track_burst_m{4,8}_{up,down}_ps` (peak excursion from the lead's mean, signed), `track_phase_hit_ps` and `track_burst_phase_ps` (largest magnitude) |
| step | the loop deck's start condition, N = 16, pcode 16, band 8, vi0, +1 ns | `step.csv` in `--out` |

In `run_model.py`, kvi and kvp are given at 800 MHz and scaled to each run's fvco, which is N x 50 MHz unless fvco is given. The binary itself takes them at fvco. The studies run the straight-line ring, and their figures did not change when the table, the bias ramp and the sequenced logic were added (lock, null, bandwidth and step compared line by line against the previous model).

`model/run_logic_bench.py` runs the cold start and the logic bench (section 5).

## 3. Parameters

Every parameter is a plusarg of the binary, in SI units unless the name says otherwise. The table lists those of both modes.

| Plusarg | Default | Meaning |
|---|---|---|
| mode | study | `coldstart` runs reset to lock with the product's reset values |
| csv | model.csv | cycle record |
| m | 8 | M, 4 to 8 |
| fref | 50e6 | reference frequency (Hz) |
| fvco | 2 m fref | ring frequency at vi0, vp = vmid, preset band (Hz) |
| kvi | 300e6 fvco / 800e6 | integral gain at fvco (Hz/V) |
| kvp | 200e6 fvco / 800e6 | proportional gain at fvco (Hz/V) |
| band | 8 | preset band |
| band_ratio | 1.10 | frequency ratio of adjacent bands, code 0 slowest |
| ring_table | none | measured ring in the model's own form (section 4), which replaces fvco, kvi, kvp, band_ratio and vi0 |
| ring_table_far | none | the same ring at the other temperature end, on the same vi points and vp |
| drift | 0 | drift fraction from ring_table (0) to ring_table_far (1) |
| ring_scale | 1 | speed of the whole ring |
| kvi_scale, kvp_scale | 1, 1 | scales of the measured gains |
| vi0 | 0.85 | vi at the loop closing and at fvco (V) |
| vmid | 0.85 | rest level of vp and preset level of vi once the bias is up (V) |
| vdd | 1.8 | rail for the vi and vp assertions (V) |
| vi_min, vi_max | none; 0.2, 1.6 in a cold start | integral pump compliance (V) |
| vp_min, vp_max | none; 0.2, 1.6 in a cold start | proportional pump compliance (V) |
| ii | 5e-6 | integral pump current (A) |
| ci | 8e-12 | C_I (F) |
| ip_unit | 2.2e-6 | proportional pump current a code (A) |
| rp, cp | 20e3, 1e-12 | R_p (Ohm), C_p (F) |
| t_reset | 120e-12 | PFD reset pulse (s) |
| t_div | 0 | ring edge to fb edge, prescaler and counter (s) |
| t_bb | 50e-12 | sampler clock to bb (s) |
| t_bias | 1e-6 | vmid ramp after bias_en (s) |
| pump_mismatch | 0 | integral pump (up - down) / nominal |
| prop_mismatch | 0 | proportional pump (up - down) / nominal |
| phase_step_ps | 1000 | feedback delay at the loop closing, positive late (ps) |
| pm_amplitude_ps, pm_frequency | 0, 0 | sine phase modulation of the reference (ps, Hz) |
| jitter_ps, seed | 0, 1 | Gaussian reference jitter (ps rms) and its seed |
| pcode | 16 | PCODE written before the loop closes |
| g | reset value | TARGET written before the loop closes, when given |
| dither, lms | 0, 0 | CTRL dither and LMS enables |
| dither_start, dither_stop | 0, 0 | cycles after closing at which calibration is written on and off |
| scheme | pair | `frequency` replaces the counter modulus by the frequency-dither candidate |
| cycles | 400 | reference cycles after the loop closes |
| kvt | 0 | vt gain of the straight-line ratio, f / f(vt_mid) a volt (1/V) |
| vt_mid, vt_min, vt_max | vmid, 0.35, vdd - 0.45 | vt's preset level and ends (V), from the track table when given |
| track_table, track_table_far | none | track ratios at the start and the far temperature end (section 4) |
| track_step_up, track_step_down | 0.33e-3 | vt step a pulse of one reference period (V) |
| track_leak, track_leak_tick | 0, 1e-6 | vt's drift by leakage (V/s) and the step time it is taken in (s) |
| window_half | 0.15 | half width of the vi window about vmid (V) |
| window_offset_low, window_offset_high | 0, 0 | offsets of the window's thresholds (V) |
| t_window | 1e-9 | comparator decision after the reference edge (s) |
| track_burst, track_sign, track_burst_cycle, track_spacing | 0, 1, 0, 16 | a study's burst: pulses, sign, first cycle after closing, cycles apart |

The cold start takes these as well. Times are in microseconds after the release of rst_n, and cycles are reference cycles counted from the edge at which the logic leaves its two-stage reset synchroniser (cycle 0), so cycle 1 is the first edge that takes a register write.

| Plusarg | Default | Meaning |
|---|---|---|
| release_us | 0.2 | release of rst_n |
| modulus_cycle | 1 | cycle of the MODULUS write of M, -1 for none |
| writeK_cycle, writeK_addr, writeK_data | none | up to eight more writes, K = 0 to 7 |
| lock_write_us, lock_write_addr, lock_write_data | none, 1, 0 | one write this long after lock |
| ref_delay_us | 0 | first reference edge late by this time |
| stop_us | none | reference stop at this time |
| stop_after_lock_us | none | reference stop this long after lock |
| stop_length_us, stop_high | 5, 0 | length and level of the stop |
| speed_step_us, speed_step, speed_ramp_us | none, ring_scale, 0 | ring_scale moved to speed_step this long after lock, at once or over the ramp |
| drift_after_us, drift_ramp_us, drift_steps | none, 50, 100 | drift fraction moved to 1 and back this long after lock, each way over the ramp in the given count of steps; the run ends after_lock_us after the return |
| drift_return, stop_after_drift_us | 1, none | 0 ends the drift at the far end; a reference stop this long after the drift's end, the run ending after_lock_us after relock |
| lock_writeK_us, lock_writeK_addr, lock_writeK_data | none | up to three more writes after lock, K = 1 to 3, in their order |
| updates | product | calibration ends after this count of LMS updates |
| after_lock_us | 2 | run on after lock, or after relock when the reference stops |
| max_us | 60 | end of the run without lock |

In a study the registers are written during a short reset and preset phase while the pumps, PFD, ring and dividers are held, as an initial condition. The loop closes on the first reference edge after the bias has settled, which is t = 0 of the record. The ring and dividers start so that the first fb edge would arrive `phase_step_ps` after that edge at fvco. The pumps act from the reference edge on, so the recorded first offset is a few picoseconds smaller.

In a cold start every block runs from time zero with C_I discharged, the logic in reset and CTRL at its product reset value, which runs the whole sequence. Verilator starts every flop at zero, so the logic's internal resets are forced high for an instant at time zero and rst_n then falls, which clears every flop as the asynchronous reset does in the chip, with or without a reference. `updates` forces the sequencer's end-of-calibration strobe at the given update count, as a logic built with that count would end; the forced strobe is seen one cycle after the product's own.

## 4. Ring table

`band_search.py` reads a ring table as `scripts/vco_sweep.py` writes it (columns band, vi, vp, freq_mhz, with `#` comment lines allowed), checks that every band has its three vi points at vp = 0.85 V and rises with vi, and takes each band's Kv_p / f from the vp points either side of 0.85 V at vi = 0.85 V (from the nearest band that has them where a band has none). `run_logic_bench.py` writes the model's form of it:

```
vi 0.5 0.85 1.2
vp 0.85
0 247.4300 269.5600 328.6700 0.240763
...
```

A track table (tests/cases/ring_track_{tt,ss,ff}.csv, columns corner, temp_c, band, vi, vt, freq_mhz) holds every band at five vt points with vi at the corner's vmid, the middle point, at both temperature ends and at the corner's own temperature. `run_logic_bench.py` writes each temperature in the model's form, a `vt` line with the five points and a row a band with f(vt) / f(vmid) at each. A table without every band on the same five rising points, or without either end, is refused, and so is a plan of the bench without the track tables.

The corner tables in tests/cases/ring_table_{tt,ss,ff}.csv were made by `scripts/corner_tables.py`, and their headers name the netlist. The temperature tables in tests/cases/ring_temperature_{tt,ss,ff}.csv hold every band at the three vi points and at vp 0.1 V either side of rest at -40 and 105 C with the corner's process and supply, made by `scripts/temperature_tables.py` (`make temperature-tables`) from the extracted ring. A temperature table that lacks either end, or a band's vp points at either end, is refused, and each end's model ring takes its own Kv_p / f. In the drift cases the model runs on the table of the start end with the other end as its far table.

## 5. Cold start and the logic bench

A single cold start prints the lock time (reset release to lock rising), the final band, pcode, vi and the calibration flag, and exits non-zero when the model fails or never locks, after printing what it has.

```
python3 model/run_logic_bench.py coldstart --table tests/cases/ring_table_tt.csv --m 6 --param ii=2.5e-6
```

Parameters are passed as in `run_model.py`. With a table the ring comes from the table, so kvi, kvp, fvco, band, band_ratio and vi0 are dropped with a note.

The logic bench (`python3 model/run_logic_bench.py bench`) builds the model once, runs every case on two workers with fixed parameters and the integral pump as built (4.375 uA), prints `case NAME: pass` or `case NAME: fail (reason)` for each, then `failures = N` and `cases = K`. A case on the bench's list of listed misses, each with its cause, prints `case NAME: miss (reason; listed: cause)` when it fails and is not counted in `failures`, and fails the bench when it passes, until it is taken off the list. `listed_misses` counts them. It exits non-zero only when a case cannot be judged: a build error, a crash without an assertion, a missing final line or a line it cannot read. A model assertion is a failure of the cases that use that run. `--case NAME` runs one case. The cases are listed below.

| Case | Runs | Passes when |
|---|---|---|
| coldstart_{tt,ss,ff}_m{4..8} | corner tables | lock within 40 us holds, calibration does not fail |
| search_band_{tt,ss,ff}_m{4..8} | the corner cold starts | the final band is one that the search's replay (model/band_search.py) allows on the table |
| coldstart_speed{0.6,1.45}_m{4..8} | typical table at 0.6 and 1.45 times its speed | as above |
| count_72_reads_fast | band 8 at 900 MHz, M = 4 | the first probe sees 72 feedback edges (71 to 73) and the next probe is a slower band |
| reference_stop_{low,high}_m{4,8} | reference held 5 us in lock, ff at M = 4, ss at M = 8 | lock falls and loss_of_lock rises within 180 ns of the last reference edge, fb toggles on, vi stays within 0.5 to 1.2 V, relock within 40 us of the return |
| reference_stop_relock_off_m8 | as above with relock clear, typical table | as above, and the sequence re-enters at settling (STEP 3) in the band it had |
| handback_{band,pcode}_m8 | BAND or PCODE written 0x00 1 us after lock, typical table | lock stays high and loss_of_lock low, band and pcode as in an undisturbed start and unchanged in lock |
| lms_without_dither | CTRL with the LMS on and the dither off | lock, and pcode never leaves 16 |
| modulus_writes | MODULUS writes at cycles 1, 10, 49, 51, and 9 in lock | band search starts at cycle 50 or later, same band as an undisturbed start, lock held through the refused write, error bit set |
| reference_late | reference 3 us late | lock within 40 us of its start, same band as a normal start |
| reference_pause_in_search | reference held low 2 us during band search, relock clear | the sequence goes from the stopped step back to band search, same band, lock within 40 us not counting the pause |
| band_reach_m{4..8}_{slow,fast}_x{1.08..1.14} | target at 1.08 to 1.14 times the band with the widest step among those that a ring speed of 0.6 to 1 (slow) or 1 to 1.45 (fast) puts there, typical table at that speed | lock within 40 us with vi between 0.55 and 1.15 V |
| vi_at_range_end | relock off, ring slowed to 0.85 in lock over 10 us, vi_max 1.2 V | lock falls with a full count of 32 and over 1 ns of phase error, loss_of_lock stays set, no lock again |
| temperature_drift_{tt,ss,ff}_m{4..8}_from{-40,105} | table and track table of one temperature end, ring moved from 1 us after lock to the other end's tables and back, each way over 300 us at tt, 200 us at ss and 550 us at ff, vi stopping at 0.5 and 1.2 V | lock within 40 us, the drift runs to its end, lock never falls, loss_of_lock never rises and track_limit stays low |
| track_rules_drift_{tt,ss,ff}_m{4..8}_from{-40,105} | the drift runs | no pulse before the first lock or with lock low or the reference stopped, never up and down together, pulses at least 16 cycles apart and one reference cycle long, the TRACK count equal to up less down pulses since the last preset |
| track_relock_ff_m{4,8} | relock clear, ff from -40 C, ramp to 105 C, then the reference stopped 5 us | the rules, relock within 40 us through settling without a band search, the band kept, vt not preset after lock and away from vt_mid at the stop |
| track_pull_in_{slow,fast}, track_rules_pull_in_{slow,fast} | tt, M = 8, the ring slowed by 14% over 60 us in lock (slow) or left as it locks with vi below the window (fast) | up (slow) or down (fast) pulses bring vi back into the window, lock held, track_limit low; the rules |
| track_reference_stop | tt, M = 8, ring 4% faster over 40 us, reference stopped 5 us while pulses run | the rules and reference_stop's conditions, pulses before the stop |
| track_register_writes | as above, TRACK_COUNT written 0x55, TRACK 0xF3 and then 0x00 in lock | the rules, vt moves only with a pulse, pulses between the first writes and none after the enable is cleared, TRACK reads its enable clear |
| track_limit_at_vt_end | tt, M = 8, ring slowed over 200 us to where vt's top end leaves vi at 1.10 V, pump step eight times its design value | the rules, vt at its end, track_limit raised after vt reached its end and at least 4096 cycles after lock |
| freeze_update_count | 23, 24 and 25 updates | the same frozen code, no calibration failure |
| calibration_fails | Kv_p x 0.25 | cal_failed set, pcode 16, lock |

Each run leaves its command line and log (`<run>.log`) and its cycle record (`<run>.csv`) in `runs/` under `--out`, or under `$SIGNOFF_DIR` in a signoff run. A log holds the figures and one line an event, `event <us> <cycle> <name> <value>`, for the band (with `probe_count`, the feedback edges counted by the model over the 32 cycles before the change), pcode, step (read back from the STEP register), preset, the bias, lock, loss_of_lock, cal_failed and the reference stop, and for the tracking path each pulse (`track_up`, `track_dn`, with their running count), `track_both`, `track_preset`, vt after each step (`vt_uv`), and the count and limit read back from TRACK and TRACK_COUNT after STEP each cycle (`track_count`, `track_limit`).

## 6. Cycle record

One row is written a reference cycle, mid-cycle, from the loop closing on, or from time zero in a cold start.

| Column | Meaning |
|---|---|
| cycle | reference cycle after the loop closed |
| time_ns | reference edge time after the loop closed, with its modulation |
| offset_ps | fb edge less reference edge at the PFD inputs, positive late, `nan` without an fb edge |
| vi, vp | control voltages mid-cycle (V) |
| pcode | proportional code |
| window_cycle | the logic's position in its 32-cycle window |
| window_sum | last complete LMS window sum, in units of one term |
| window_end | 1 on the row where window_sum was taken |
| mod | counter modulus, as set on the previous falling edge |
| bb | sampler output for this cycle's edge, 1 early |
| dither | dither running |
| cal_failed | calibration failure flag |

## 7. Co-simulation with ngspice

`belq_cosim` wraps `belq_logic` with one input and one output vector, because vlnggen orders ports by their own rules. d_cosim maps its first pin to the vector's most significant bit.

| din bit | Signal | dout bit | Signal |
|---|---|---|---|
| 18 | vi_high | 20 | track_up |
| 17 | vi_low | 19 | track_dn |
| 16 | ref_clk | 18 | track_preset |
| 15 | fb | 17 | lock |
| 14 | bb | 16 | loss_of_lock |
| 13 | rst_n | 15:12 | mod[3:0] |
| 12 | reg_we | 11:8 | band[3:0] |
| 11:8 | reg_addr[3:0] | 7:3 | pcode[4:0] |
| 7:0 | reg_wdata[7:0] | 2 | preset |
| | | 1 | bias_en |
| | | 0 | cal_failed |

Until the vi window and the tracking pump are in the loop deck, scripts/loop_preset.py ties vi_high and vi_low low through the input bridge and leaves the three tracking outputs on their own nets.

The library is built in a scratch folder by vlnggen. vlnggen names it after the first `.v` file on its command line, so with `.sv` sources it writes `.so`, which the make fragment renames. A `--top-module` option is taken by ngspice itself and fails, and none is needed because `belq_cosim` is the only module that nothing instantiates.

```
cd $SCRATCH && ngspice vlnggen <rtl/*.sv, belq_cosim.sv last> < /dev/null && mv .so belq_cosim.so
```

These lines worked in `tests/cases/model_cosim_plumbing.spice` with the 16-bit output of the first logic, with every delay at 10 ps:

```
abridge_in [ref fb bb rst_n we a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dref dfb dbb drst dwe da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] to_digital
alogic [dref dfb dbb drst dwe da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [dm3 dm2 dm1 dm0 db3 db2 db1 db0 dp4 dp3 dp2 dp1 dp0 dpreset dbias dfail] logic
abridge_out [dm3 dm2 dm1 dm0 db3 db2 db1 db0 dp4 dp3 dp2 dp1 dp0 dpreset dbias dfail]
+ [mod3 mod2 mod1 mod0 band3 band2 band1 band0 pcode4 pcode3 pcode2 pcode1 pcode0 preset bias_en cal_failed] to_analog
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model logic      d_cosim(simulation="./belq_cosim.so" delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
```

From the reference's mid-rail crossing to a logic output's mid-rail crossing at the dac_bridge, the path measured 30 ps with these settings (10 ps adc_bridge, 10 ps d_cosim, half of the 10 ps dac_bridge ramp, and the 10 ps time step) and 2.5 ns with the XSPICE defaults of 1 ns each. The buf_2 cells that follow add their own delay. The deck runs ngspice in the folder that holds `belq_cosim.so`.
