# BELQ quadrature clock PLL

BELQ is a quadrature clock PLL for the controller side of a DRAM interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 2M (M = 4 to 8) and delivers four phases at 400 to 800 MHz: CK at 0 and 180 degrees and DQS at 90 and 270 degrees, taken straight from a four-stage pseudo-differential ring. It is a dual-path charge-pump loop whose bandwidth is trimmed to 2 MHz at start-up by a sign-sign LMS. The LMS correlates the sign of a bang-bang sampler with a pseudo-random modulus dither and steers the current DAC of the proportional pump.

```
 ref_in ─► ref_buffer ─┬──────────────► PFD ──up/dn──┬─► cp_int ──► vi (C_I) ──────┐
 (50 ohm)              │                 ▲           └─► cp_prop ─► vp (R_p‖C_p) ──┤
                       └─► bbpd ──bb──┐  │ fb                      ▲ pcode[4:0]    ▼
                                      ▼  │                         │          ring_core ─► outbuf x8 ─► ck_t ck_c dqs_t dqs_c
   reg port ◄──► belq_logic ◄─────────┘  │ ◄──fb──┐                │          band[3:0]      │
                                        ─┴─ mod[3:0] ─► counter ◄─ prescaler (/2) ◄──────────┘
                 band, pcode, preset, enables ─► analog (through buf_2 cells)
 bias (beta multiplier, start-up) ─► ibias, vmid ─► pumps
```

## 1. Results

The table gives the figures of this first closed loop, from the signoff run of .ci/run on a clean clone (loop, model and vco benches). Every figure names the run and the netlist that made it: schematic means the hand-written SPICE blocks with junction areas and estimated wire loads, and no block is drawn or extracted yet. Limits are the specification's.

| Figure | tt | ss | ff | Limit | Run, netlist |
|---|---|---|---|---|---|
| Slowest band at vi = 0.5 V | 247 MHz | 167 MHz | 372 MHz | at most 400 MHz | vco bench, schematic |
| Fastest band at vi = 1.2 V | 1527 MHz | 1173 MHz | 2001 MHz | at least 800 MHz | vco bench, schematic |
| Worst band overlap | 29.7% | 30.1% | 30.1% | at least 10% | vco bench, schematic |
| Lock residual, last 16 cycles | 0.09 ps | 0.10 ps | 0.16 ps | at most 20 ps | loop bench, settling run |
| Static phase error | -4.3 ps | -7.5 ps | 10.2 ps | within 50 ps | loop bench, settling run |
| Count error | 0 | 0 | 0 | 0 | loop bench, whole transistor loop |
| Power at 800 MHz, outputs on their loads | 2.93 mW | 2.34 mW | 3.44 mW | at most 14 mW at tt | loop bench, whole transistor loop |
| Phase order errors, runt pulses | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop bench, whole transistor loop |
| Step response, RMS difference over 10 cycles | 11.2% | 25.3% | 13.0% | at most 20% | loop bench, whole transistor loop against the model |
| Step response, 37% time ratio | 0.84 | 0.77 | 0.77 | 0.8 to 1.2 (project row) | loop bench, whole transistor loop against the model |
| Bandwidth after trim, N = 8 | 2.24 MHz | 2.30 MHz | 1.82 MHz | 1.6 to 2.4 MHz | model bench, fitted at the corner |
| Bandwidth after trim, N = 16 | 2.22 MHz | 2.61 MHz | 1.65 MHz | 1.6 to 2.4 MHz | model bench, fitted at the corner |
| Calibration null, pcode 4 to 31 | one crossing in all 10 cases | | | one crossing | model, nominal and scaled gains |
| Bandwidth at pcode 16 | 1.99 MHz | | | | model, nominal gains |

The settling run keeps every block from the reference input to vi and vp on transistors, with the logic co-simulated, and replaces the ring and divider by a phase integrator fitted at the corner. The whole transistor loop runs 16 reference cycles from the same start. A full transistor run to lock would take over 20 CPU minutes a corner (about 15 CPU minutes a microsecond at tt), so the loop bench uses this two-run form everywhere. Jitter, lock time, quadrature and duty have no bench yet.

The design review of the plan and its cases are in `doc/design_review.rst`, the model studies in `doc/model_studies.rst`, and the loop bench with its run times in `doc/loop_bench.rst`. What is not met or not built yet stands in `signoff/pending`.

## 2. Use

Two commands build and check the design.

```
make          # lint, synthesis, model, VCO tuning curves and the typical-corner loop with its plots
make check    # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`.ci/run` installs what the project uses and runs `make check`. The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Verilator, Yosys and the sky130A PDK under `$PDK_ROOT`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints after the verdict.

## 3. Contents

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit per block, and `belq_top.spice`, which joins them |
| bench/ | ngspice benches of the blocks and the closed loop |
| rtl/ | the synthesisable logic: registers, modulus dither, sign-sign LMS, co-simulation wrapper |
| model/ | the real-number SystemVerilog model around the same logic, and its studies |
| scripts/ | deck runner, VCO sweep, model and loop benches, waveform measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, model studies, notes on design failures, plots |
| tests/ | unit tests of the measurement code, the model and the co-simulation |
