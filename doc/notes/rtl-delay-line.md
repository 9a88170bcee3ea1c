# Delay line of the phase window in three simulators

The first self-check of the sequenced logic in Icarus never raised lock. The phase window never held, because the behavioural delay line passed every edge through at once. Its stage delay was a realtime parameter in the module header (`parameter realtime STAGE_DELAY = 0.5ns`), and Icarus 13 reads a time literal there as zero, while the same literal in a local parameter of the module body reads as 0.5 ns. The stage delay is now a local parameter, and the self-check then locked 29.29 us after reset release.

Verilator refuses any delay, a continuous assignment's included, unless --timing or --no-timing is given (NEEDTIMINGOPT). The d_cosim library from `ngspice vlnggen` is built without either, so the delay is taken only where VERILATOR_TIMING is defined, and such a library passes the edge straight through, which keeps the phase window shut. A comment line that begins with the word Verilator is read by Verilator as a pragma (BADVLTPRAGMA), so the comments avoid that word at the start. Seen while building the logic with Icarus 13.0, Verilator 5.046 and ngspice 45.
