# Synthesis top with the co-simulation wrapper in rtl/

`yosys -p "read_slang rtl/*.sv; synth -top belq_logic"` stops with "Module `belq_logic' not found". read_slang elaborates only the modules that nothing instantiates, which is `belq_cosim`, and flattens `belq_logic` into it. Naming the top for read_slang works and synthesises 314 cells with no check problem:

```
TMPDIR=/tmp yosys -p "read_slang --top belq_logic rtl/*.sv; synth -top belq_logic"
```

The same wrapper needs no top option in Verilator's lint or in vlnggen, where `belq_cosim` is the intended top. Shown by a synthesis run of the first logic release.

The delay line instantiates sky130_fd_sc_hd__dlygate4sd3_1 under SYNTHESIS, and read_slang stops with "unknown module" unless the kit's cells are declared first. `read_liberty -lib` on the tt Liberty before read_slang declares them as black boxes, and the two delay lines come out as four kit cells in the netlist. Seen in the synthesis of the sequenced logic.
