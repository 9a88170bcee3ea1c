# BELQ loop model

The loop model is real-number SystemVerilog around the same `belq_logic` that is synthesised. Each analog block is one module, wired to the logic as in the chip: reference source, PFD with its reset pulse, integral pump into C_I, proportional pump into R_p and C_p, ring, divide-by-2 prescaler, counter, bang-bang sampler and a bias with a fixed settling delay. Every block is event-driven. Between events the pumps hold closed-form trajectories (vi a ramp, vp an exponential toward vmid + I R_p), and the ring integrates its phase exactly on them, f = f_band (1 + (Kv_i / fvco)(vi - vi0) + (Kv_p / fvco)(vp - vmid)). Verilator runs it with `--binary --timing` in seconds at a precision of 1 fs.

## 1. Build and run

The make fragment builds the model binary and the d_cosim library for ngspice into MODEL_BUILD, which must lie outside the repository.

```
make -f model/belq_model.mk MODEL_BUILD=/tmp/belq_model_build model
make -f model/belq_model.mk MODEL_BUILD=/tmp/belq_model_build cosim
```

`model/run_model.py` builds the binary when needed and runs the studies. Each subcommand takes `--build`, `--out`, `--jobs` (1 or 2 runs at once), `--param name=value` (repeatable, passed to every run) and `--plot DIR`, and exits non-zero when a run or a figure fails.

| Subcommand | Runs | Figures |
|---|---|---|
| build | Verilator | model path |
| lock | M = 4 and 8 from a 3% slow ring and +1 ns, and M = 8 through calibration | settled offset, peak-to-peak, settling time |
| null | window sum against pcode 4 to 31, N = 8 and 16, gain spreads, three correlators; closed LMS from the null +-4 | crossings, null code, final code |
| bandwidth | step responses at pcode 15, 16, 17 and after trim, sine check at the trimmed -3 dB point | `bw_n8_mhz`, `bw_n16_mhz` and the others |
| step | the loop deck's start condition, N = 16, pcode 16, band 8, vi0, +1 ns | `step.csv` in `--out` |

In `run_model.py`, kvi and kvp are given at 800 MHz and scaled to each run's fvco, which is N x 50 MHz unless fvco is given. The binary itself takes them at fvco.

## 2. Parameters

Every parameter is a plusarg of the binary, in SI units unless the name says otherwise.

| Plusarg | Default | Meaning |
|---|---|---|
| csv | model.csv | cycle record |
| m | 8 | M, 4 to 8 |
| fref | 50e6 | reference frequency (Hz) |
| fvco | 2 m fref | ring frequency at vi0, vp = vmid, preset band (Hz) |
| kvi | 300e6 fvco / 800e6 | integral gain at fvco (Hz/V) |
| kvp | 200e6 fvco / 800e6 | proportional gain at fvco (Hz/V) |
| band | 8 | preset band |
| band_ratio | 1.10 | frequency ratio of adjacent bands, code 0 slowest |
| vi0 | 0.85 | vi at the loop closing and at fvco (V) |
| vmid | 0.85 | rest level of vp and preset level of vi (V) |
| vdd | 1.8 | rail for the vi and vp assertions (V) |
| ii | 5e-6 | integral pump current (A) |
| ci | 8e-12 | C_I (F) |
| ip_unit | 2.2e-6 | proportional pump current a code (A) |
| rp, cp | 20e3, 1e-12 | R_p (Ohm), C_p (F) |
| t_reset | 120e-12 | PFD reset pulse (s) |
| t_div | 0 | ring edge to fb edge, prescaler and counter (s) |
| t_bb | 50e-12 | sampler clock to bb (s) |
| t_bias | 1e-6 | bias settling after bias_en (s) |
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

The registers are written during a short reset and preset phase while the pumps, PFD, ring and dividers are held, as an initial condition. The loop closes on the first reference edge after the bias has settled, which is t = 0 of the record. The ring and dividers start so that the first fb edge would arrive `phase_step_ps` after that edge at fvco. The pumps act from the reference edge on, so the recorded first offset is a few picoseconds smaller.

Assertions stop the run with a non-zero exit when the counter loads a modulus outside 3 to 9, when vi or vp leave the rails, when the ring's frequency falls below 5% of its band, or when its phase solution does not converge.

## 3. Cycle record

One row is written a reference cycle, mid-cycle, from the loop closing on.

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

## 4. Co-simulation with ngspice

`belq_cosim` wraps `belq_logic` with one input and one output vector, because vlnggen orders ports by their own rules. d_cosim maps its first pin to the vector's most significant bit.

| din bit | Signal | dout bit | Signal |
|---|---|---|---|
| 15 | ref_clk | 15:12 | mod[3:0] |
| 14 | fb | 11:8 | band[3:0] |
| 13 | bb | 7:3 | pcode[4:0] |
| 12 | rst_n | 2 | preset |
| 11 | reg_we | 1 | bias_en |
| 10:8 | reg_addr[2:0] | 0 | cal_failed |
| 7:0 | reg_wdata[7:0] | | |

The library is built in a scratch folder by vlnggen. vlnggen names it after the first `.v` file on its command line, so with `.sv` sources it writes `.so`, which the make fragment renames. A `--top-module` option is taken by ngspice itself and fails, and none is needed because `belq_cosim` is the only module that nothing instantiates.

```
cd $SCRATCH && ngspice vlnggen rtl/belq_registers.sv rtl/belq_dither.sv rtl/belq_lms.sv \
    rtl/belq_logic.sv rtl/belq_cosim.sv < /dev/null && mv .so belq_cosim.so
```

These lines worked in `tests/cases/model_cosim_plumbing.spice`, with every delay at 10 ps:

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
