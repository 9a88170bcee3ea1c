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

BELQ starts from reset on its own. The sequencer waits for the bias, searches the band by cycle counting, closes the loop at pcode 16, trims the bandwidth with the dither on, freezes the code, checks lock and raises the lock flag about 29.3 us after reset release. A watchdog clocked by the feedback clears lock and holds vi when the reference stops, and the register port reads back every setting and the status.

The table gives the figures at each corner. Every figure names the run and the netlist that made it: schematic means the hand-written SPICE blocks with junction areas and estimated wire loads. No block is drawn or extracted yet. Limits are the specification's; project rows are marked. Unless the row says otherwise, every figure comes from the clean-clone CI run of commit 150ad3d (`.ci/run` with an empty HOME, verdict SIGNOFF OPEN, 58 minutes 22 seconds). A second such run on commit 693e510, whose circuits and benches are the same, printed the same figures and verdict in 56 minutes 19 seconds.

| Figure | tt | ss | ff | Limit | Run, netlist |
|---|---|---|---|---|---|
| Slowest band at vi = 0.5 V | 252.7 MHz | 177.9 MHz | 368.8 MHz | at most 400 MHz | vco bench, schematic |
| Fastest band at vi = 1.2 V | 1528.6 MHz | 1181.0 MHz | 1998.2 MHz | at least 800 MHz | vco bench, schematic |
| Worst band overlap | 28.9% | 16.6% | 39.5% | at least 10% | vco bench, schematic |
| Band after two start states, 100 ns on | 0.003% | 0.010% | 0.011% | at most 0.1% at ss and ff (project row) | vco bench, schematic |
| Kv_i/f at the 800 MHz operating point | 0.49 /V | 0.47 /V | 0.50 /V | | model bench fit, schematic |
| Bandwidth after trim, N = 8, worse code of the final cycle | 1.92 MHz | 2.23 MHz | 1.69 MHz | 1.6 to 2.4 MHz | model bench, fitted at the corner |
| Bandwidth after trim, N = 16, worse code of the final cycle | 2.07 MHz | 2.32 MHz | 1.75 MHz | 1.6 to 2.4 MHz | model bench, fitted at the corner |
| Calibration null crossings, N = 8 and 16 | 1, 1 | 1, 1 | 1, 1 | exactly 1 (project row) | model bench, fitted at the corner |
| Reset to lock, M = 4 to 8 | 29.29 us | 29.29 us | 29.29 us | at most 40 us | model bench cold starts on the corner's band table |
| Random jitter estimate, N = 8 | 5.2 ps | 5.9 ps | 5.5 ps | at most 15 ps | model bench, estimate from simulated sensitivities and device noise |
| Random jitter estimate, N = 16 | 5.5 ps | 5.8 ps | 5.0 ps | at most 15 ps | model bench, estimate from simulated sensitivities and device noise |
| Free-running ring at 1 MHz from 800 MHz | -96.9 dBc/Hz | -96.4 dBc/Hz | -97.9 dBc/Hz | budget -96 dBc/Hz | model bench, estimate |
| Logic bench failures, reset unknowns | 0 of 78, 0 | | | 0, 0 | logic bench, model around the RTL, and Icarus reset test |
| Lock residual, last 16 cycles | 0.21 ps | 4.51 ps | 3.29 ps | at most 20 ps | loop bench, settling run |
| Static phase error | 4.05 ps | -0.30 ps | 6.04 ps | within 50 ps | loop bench, settling run |
| Count error, phase order errors, runt pulses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | loop bench, whole transistor loop |
| Power at 800 MHz, outputs on their loads | 2.86 mW | 2.31 mW | 3.66 mW | at most 14 mW at tt | loop bench, whole transistor loop |
| Ring frequency error at the start of the whole run | -26 ppm | -7 ppm | -62 ppm | within 200 ppm (project row) | loop bench, whole transistor loop, many ring periods |
| Step response, RMS difference over 10 cycles | 4.82% | 8.76% | 3.64% | at most 20% | loop bench, whole transistor loop against the model started with the same frequency error |
| Step response, 37% time ratio | 0.91 | 0.88 | 0.92 | 0.8 to 1.2 (project row) | loop bench, as above |
| LMS windows that miss a step toward the null, 4 codes either side | 0 of 4 (19 to 18 to 17, 11 to 12 to 13, null 15) | | | 0 (project row, tt) | loop bench at tt, settling form with dither and LMS on |

The whole transistor loop was also run to lock once at tt outside CI (`make loop-full`, 3 us from the 1 ns step): lock residual 3.05 ps, static phase -18.5 ps and still moving toward zero by about 1.2 ps every 16 cycles, count, order and runt errors 0, power 2.85 mW. Its static phase sits some 20 ps below the settling run's, within the limit; the document "BELQ closed-loop runs", section 6, gives both runs side by side. The stretch rows of the bandwidth (1.8 to 2.2 MHz) are missed at ss at N = 16 and at ff at N = 8. The model bench fits the ring, pumps, PFD and reference buffer at the corner, runs the model's trim at N = 8 and 16 with the gains at the operating point, the cold starts on the corner's measured band table, and the jitter estimate. The CPU time of every bench at every corner in the same run, against the plan's budgets, which none of the vco, model and loop benches meets, is in the document "BELQ bench run times".

The design review and its cases stand in the document "BELQ design review of the plan", the model studies in "BELQ loop model and bandwidth trim", the loop bench and its figures in "BELQ closed-loop runs", the CPU time of every bench in "BELQ bench run times", and each design failure with its cause and fix in a note of its own under doc/notes. What is not met or not built yet stands in the pending list, signoff/pending, which CI prints.

## 2. Use

These commands build and check the design; `make` and `make check` are the two that matter for a release.

```
make          # lint, synthesis to the kit's cells, ring core layout, model, VCO tuning curves and the typical-corner loop
make layout                  # the ring core's GDS from its drawing script, into build/layout
make layout-plot             # the same, and the layout plot in doc/
make phases CORNER=ss        # the phases bench at one corner, without mismatch
make model-bench CORNER=ss   # the model bench at one corner
make logic-bench             # the logic bench and the reset test
make loop-full CORNER=tt     # the whole transistor loop to lock, outside CI (some 2.5 CPU hours)
make bench-times             # CPU minutes of each bench from the last signoff run's logs
make check    # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`.ci/run` installs what the project uses and runs `make check`. The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout's Python module and the sky130A PDK under `$PDK_ROOT`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints after the verdict.

## 3. Contents

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit per block, and `belq_top.spice`, which joins them |
| layout/ | the ring core's drawing script (klayout.db), which writes its GDS |
| bench/ | ngspice benches of the blocks and the closed loop |
| rtl/ | the synthesisable logic: sequencer, band search, lock detection, watchdog, registers, modulus dither, sign-sign LMS, co-simulation wrapper |
| model/ | the real-number SystemVerilog model around the same logic, its studies and the self-checking logic bench |
| scripts/ | deck runner, VCO sweep, model bench, loop bench, jitter estimate, reset test, waveform measurements |
| signoff/ | sign-off configurations (the whole IP, and the drawn ring core alone), the locked limits and the pending list |
| doc/ | design review, model studies, notes on design failures, plots |
| tests/ | unit tests of the measurement code, the model and the co-simulation |
