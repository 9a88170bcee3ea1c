# ============================================================================
# Makefile                    BELQ build, benches and checks
# ============================================================================
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
BUILD   ?= build
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lint synth layout layout-plot model model-studies model-bench logic-bench loop loop-full vco phases plots test check signoff bench-times clean

all: lint synth layout model plots

# logic
RTL := rtl/belq_delay_line.sv rtl/belq_window_count.sv rtl/belq_phase_window.sv \
       rtl/belq_watchdog.sv rtl/belq_band_search.sv rtl/belq_sequencer.sv \
       rtl/belq_registers.sv rtl/belq_dither.sv rtl/belq_lms.sv rtl/belq_logic.sv

lint:
	verilator --lint-only -Wall $(RTL) --top-module belq_logic
	verilator --lint-only -Wall $(RTL) rtl/belq_cosim.sv --top-module belq_cosim

# Mapped to the kit at tt; the delay lines come out as the kit's delay cells.
synth: LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
synth: DONT_USE = -dont_use *lpflow* -dont_use *probe*
synth:
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_slang -D SYNTHESIS --top belq_logic $(RTL); \
	  synth -top belq_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
	  abc -liberty $(LIBERTY) $(DONT_USE); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  check -assert -mapped; \
	  tee -q -o $(BUILD)/synth/stat.txt stat -liberty $(LIBERTY); \
	  write_verilog -noattr $(BUILD)/synth/belq_logic.v"
	cat $(BUILD)/synth/stat.txt

# drawn ring core
layout:
	$(PYTHON) layout/ring_core.py --out $(BUILD)/layout/ring_core.gds

layout-plot: layout
	$(PYTHON) layout/ring_core.py --out $(BUILD)/layout/ring_core.gds --plot doc/ring_core_layout.png

# model
model:
	$(PYTHON) model/run_model.py build --build $(BUILD)/model

# benches at one corner; the plots in doc/ are written here
vco:
	mkdir -p $(BUILD)/vco_$(CORNER)
	$(PYTHON) scripts/vco_sweep.py --corner $(CORNER) --workdir $(BUILD)/vco_$(CORNER) \
	  --plot doc/vco_tuning_$(CORNER).png

loop:
	mkdir -p $(BUILD)/loop_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/loop_$(CORNER)) \
	  $(PYTHON) scripts/belq_bench.py loop --plot doc/loop_lock_$(CORNER).png

phases:
	mkdir -p $(BUILD)/phases_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/phases_$(CORNER)) \
	  $(PYTHON) scripts/phases_bench.py

model-bench:
	mkdir -p $(BUILD)/model_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/model_$(CORNER)) \
	  $(PYTHON) scripts/model_bench.py

logic-bench:
	$(PYTHON) scripts/logic_reset.py
	$(PYTHON) model/run_logic_bench.py bench

# the whole transistor loop to lock at one corner, outside CI (about an hour of CPU time at tt)
loop-full:
	mkdir -p $(BUILD)/loop_full_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/loop_full_$(CORNER)) \
	  $(PYTHON) scripts/belq_bench.py loop-full --plot doc/loop_full_$(CORNER).png

model-studies:
	$(PYTHON) model/run_model.py lock --build $(BUILD)/model --out $(BUILD)/model_runs --plot doc
	$(PYTHON) model/run_model.py null --build $(BUILD)/model --out $(BUILD)/model_runs --plot doc --jobs 2
	$(PYTHON) model/run_model.py bandwidth --build $(BUILD)/model --out $(BUILD)/model_runs --plot doc --jobs 2
	$(PYTHON) model/run_model.py step --build $(BUILD)/model --out $(BUILD)/model_runs --plot doc
	$(PYTHON) model/run_model.py spread --build $(BUILD)/model --out $(BUILD)/model_runs --jobs 2 \
	  --param ii=2.5e-6

plots: vco loop

# checks
test:
	$(PYTHON) -m pytest -q tests

# The configurations run at once, each into its own log, printed in turn.
signoff:
	@mkdir -p $(BUILD)/signoff-logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(BUILD)/signoff-logs/$$name.log 2>&1; \
	    echo $$? > $(BUILD)/signoff-logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; cat $(BUILD)/signoff-logs/$$name.log; \
	  [ "$$(cat $(BUILD)/signoff-logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "--- CPU minutes of each bench, from the command logs of the run"; \
	$(PYTHON) scripts/bench_times.py $(BUILD)/signoff/belq || echo "(a bench printed no CPU time, see the error above)"; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

bench-times:
	$(PYTHON) scripts/bench_times.py $(BUILD)/signoff/belq

check: lint synth layout model test signoff

clean:
	rm -rf $(BUILD)
