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

The table gives the figures of this first closed loop. Every figure names the run and the netlist that made it: schematic means the hand-written SPICE blocks with junction areas and estimated wire loads, and no block is drawn or extracted yet. Limits are the specification's.

@TABLE@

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
