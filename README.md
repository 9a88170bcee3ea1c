# BELQ quadrature clock PLL

BELQ is a quadrature clock PLL for the controller side of a DRAM interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 2M (M = 4 to 8) and delivers four phases at 400 to 800 MHz: CK at 0 and 180 degrees and DQS at 90 and 270 degrees, taken straight from a four-stage pseudo-differential ring. It is a dual-path charge-pump loop whose bandwidth is trimmed to 2 MHz at start-up by a sign-sign LMS. The LMS correlates the sign of a bang-bang sampler with a pseudo-random modulus dither and steers the current DAC of the proportional pump.

```
 ref_in ─► ref_buffer ─┬──────────────► PFD ──up/dn──┬─► cp_int ──► vi (C_I) ──────┐
 (50 ohm)              │                 ▲           └─► cp_prop ─► vp (R_p‖C_p) ──┤
                       └─► bbpd ──bb──┐  │ fb                      ▲ pcode[4:0]    ▼
                                      ▼  │                         │          ring_core ─► outbuf x4 ─► ck_t ck_c dqs_t dqs_c
   reg port ◄──► belq_logic ◄─────────┘  │ ◄──fb──┐                │          band[3:0]      │
                                        ─┴─ mod[3:0] ─► counter ◄─ prescaler (/2) ◄──────────┘
                 band, pcode, preset, enables ─► analog (through buf_2 cells)
 bias (beta multiplier, start-up) ─► ibias, vmid ─► pumps
```

## 1. Results

BELQ starts from reset on its own. The sequencer waits for the bias, searches the band by cycle counting, closes the loop at pcode 16, trims the bandwidth with the dither on, freezes the code, checks lock and raises the lock flag about 31.9 us after reset release. A watchdog clocked by the feedback clears lock and holds vi when the reference stops, and the register port reads back every setting and the status.

The datasheet, "BELQ quadrature clock PLL datasheet", gives every row of the specification at tt, ss and ff with the run and the netlist that made it, and the ports, registers, operation, power by block, the logic's flow, the corner crossings, the verification summary, what is not met and the release runs. The table gives the worst figure of the main rows over the three corners and the datasheet section that holds them. Every figure comes from the clean-clone CI run of commit b3f1773 (`.ci/run` with an empty HOME, 41 minutes 15 seconds on 8 cores), in which `signoff run signoff/belq.toml` and `signoff run signoff/ring_core.toml` both ended SIGNOFF PASS. The ring core is simulated as extracted from its layout and the other blocks from their schematics.

| Row | Figure over tt, ss and ff | Limit | Datasheet |
|---|---|---|---|
| Output range | slowest band 337.4 MHz at worst, fastest 944.7 MHz at worst | 400 to 800 MHz | 5 |
| Band overlap | 20.7% at worst | at least 10% | 5 |
| Quadrature, mean and 3 sigma of 20 samples, extracted ring | -8.2 to 7.3 ps at ss, the worst corner | within 10 ps | 5 |
| Duty cycle, every output and sample | 50.1 to 52.1% | 47 to 53% | 5 |
| Static phase error | -6.4 to 8.7 ps | within 50 ps | 5 |
| Lock residual | 1.65 ps at worst | at most 20 ps | 5 |
| Bandwidth after trim, N = 8 and 16 | 1.63 to 2.29 MHz | 1.6 to 2.4 MHz | 5 |
| Random jitter estimate, N = 8 and 16 | 4.34 ps at worst | at most 15 ps | 5 |
| Reset to lock, M = 4 to 8 | 31.85 us | at most 40 us | 4.1, 5 |
| Power at 800 MHz, tt | 5.27 mW analog, 2.94 to 4.24 mW logic in lock | at most 14 mW | 5, 7 |
| Reference spur, dither off (stretch) | -67.1 dBc at worst | at most -35 dBc | 5 |
| Model and transistor step responses | 7.30% at worst | at most 20% | 5 |
| Logic flow: setup and hold slack, router violations | 0.076 ns least slack, 0 violations | at least 0, 0 | 8 |

The quadrature row, missed on the first ring, is met at every corner since the ring core was scaled by two and redrawn with equal neighbours on every node track, and a balanced buffer was placed on each pair of complementary nodes (datasheet, section 5). The stretch rows of the bandwidth are missed at some corners, and two logic bench cases of the temperature drift at ff are kept as listed misses (datasheet, section 11). The clean-clone CI run of commit cbed5f3, which differs only in the flow's settings and gave the same worst figure of every row, took 15 minutes 26 seconds on 8 cores and 51.5 CPU minutes for the benches, inside every run-time budget of the plan (datasheet, section 10.3). The release bars were last run on the first ring.

The datasheet is the summary. The design review and its cases stand in the document "BELQ design review of the plan", the model studies in "BELQ loop model and bandwidth trim", the loop bench and its figures in "BELQ closed-loop runs", the CPU time of every bench in "BELQ bench run times", the corner crossings in "BELQ at the crossings of the ranges", and each design failure with its cause and fix in a note of its own under doc/notes. What is not met or not built yet stands in the pending list, signoff/pending, which CI prints.

## 2. Use

These commands build and check the design; `make` and `make check` are the two that matter for a release.

```
make          # lint, synthesis to the kit's cells, ring core layout, model, VCO tuning curves and the typical-corner loop
make layout                  # the ring core's GDS from its drawing script, into build/layout
make layout-plot             # the same, and the layout plot in doc/
make vco CORNER=ss           # the tuning curves of the extracted ring at one corner, and their plot in doc/
make phases CORNER=ss        # the phases bench at one corner, on the extracted ring without mismatch
make model-bench CORNER=ss   # the model bench at one corner
make logic-bench             # the logic bench and the reset test
make flow                    # the logic through the stock OpenROAD flow, slow and fast corners (NUM_CORES=2)
make crossings               # each block's shortest bench at the four crossings of the ranges, outside CI
make temperature-tables      # the extracted ring's bands at -40 and 105 C at each corner, outside CI
make loop-full CORNER=tt     # the whole transistor loop to lock, outside CI (about an hour of CPU time)
make bench-times             # CPU minutes of each bench from the last signoff run's logs
make check    # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`make` and `make check` first run scripts/setup.sh, which selects a Python that has NumPy, Matplotlib, pytest and KLayout's module (the system's Python 3 where it has them), installs the system's packages python3-numpy, python3-pytest and python3-matplotlib where no Python has them, and puts that Python first on the PATH of every recipe, the sign-off's benches included. It stops with the name of any tool that is missing, signoff included, because `make` also extracts the ring core through it. The long steps print what they run, and the signoff runs print the newest line of each configuration's log once a minute. `.ci/run` installs the same packages and runs `make check`. The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Verilator, Icarus Verilog, Yosys, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints after the verdict.

## 3. Contents

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit per block, and `belq_top.spice`, which joins them |
| layout/ | the ring core's drawing script (klayout.db), which writes its GDS |
| bench/ | ngspice benches of the blocks and the closed loop, and the configuration of the corner crossings (crossings.toml) |
| rtl/ | the synthesisable logic: sequencer, band search, lock detection, watchdog, registers, modulus dither, sign-sign LMS, co-simulation wrapper |
| model/ | the real-number SystemVerilog model around the same logic, its studies and the self-checking logic bench |
| scripts/ | deck runner, VCO sweep, model bench, loop bench, jitter estimate, reset test, waveform measurements |
| flow/ | the logic's OpenROAD flow: its settings, constraints, hooks and the script that runs it |
| signoff/ | sign-off configurations (the whole IP, and the drawn ring core alone), the locked limits and the pending list |
| doc/ | the datasheet, design review, model studies, loop runs, bench run times, corner crossings, notes on design failures, plots (tuning curves, lock transients, phase noise, layout) |
| tests/ | unit tests of the measurement code, the model and the co-simulation, their cases, and the planted faults (tests/faults) that the sign-off applies to a copy |
