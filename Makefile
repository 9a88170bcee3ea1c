# ============================================================================
# Makefile                    BELQ build, benches and checks
# ============================================================================
PDK_ROOT ?= /opt/pdk
BUILD   ?= build
CORNER  ?= tt
PLOTS   ?= $(BUILD)/plots
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS   := ngspice verilator iverilog yosys magic netgen signoff

# The Python that scripts/setup.sh selects, first on the PATH for every
# recipe, signoff's bench commands included. PYTHON, when set, is tried first.
BIN     := $(abspath $(BUILD))/bin
export PATH := $(BIN):$(PATH)
PY      := $(BIN)/python3

.PHONY: all setup lint synth layout layout-plot extracted model model-studies model-bench logic-bench temperature-tables loop loop-full jitter vco phases crossings plots test check signoff bench-times datasheet clean

all: setup
	@echo "== make: lint, synthesis, ring core layout and model build"
	@$(MAKE) --no-print-directory lint synth layout model

setup:
	@scripts/setup.sh $(BIN) $(TOOLS)

lint synth layout layout-plot extracted model model-studies model-bench logic-bench temperature-tables loop loop-full jitter vco phases crossings test signoff bench-times datasheet: | setup

# logic
RTL := rtl/belq_delay_line.sv rtl/belq_window_count.sv rtl/belq_phase_window.sv \
       rtl/belq_watchdog.sv rtl/belq_band_search.sv rtl/belq_sequencer.sv \
       rtl/belq_registers.sv rtl/belq_dither.sv rtl/belq_lms.sv rtl/belq_track.sv \
       rtl/belq_logic.sv

lint:
	@echo "== lint (Verilator)"
	verilator --lint-only -Wall $(RTL) --top-module belq_logic
	verilator --lint-only -Wall $(RTL) rtl/belq_cosim.sv --top-module belq_cosim

# Mapped to the kit at tt; the delay lines come out as the kit's delay cells.
synth: LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
synth: DONT_USE = -dont_use *lpflow* -dont_use *probe*
synth:
	@echo "== synthesis to sky130_fd_sc_hd at tt (Yosys)"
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

# The logic through the stock OpenROAD flow, from RTL to the routed database
# and its reports at the slow and fast corners (a few CPU minutes).
.PHONY: flow
flow: | setup
flow:
	@echo "== OpenROAD flow of the logic, slow and fast corners"
	FLOW_WORK=$(abspath $(BUILD)/flow) NUM_CORES=$(or $(NUM_CORES),2) flow/run_flow.sh

# drawn ring core
layout:
	@echo "== ring core layout (klayout.db)"
	$(PY) layout/ring_core.py --out $(BUILD)/layout/ring_core.gds

layout-plot: layout
	$(PY) layout/ring_core.py --out $(BUILD)/layout/ring_core.gds --plot doc/ring_core_layout.png

# model
model:
	@echo "== model build (Verilator)"
	$(PY) model/run_model.py build --build $(BUILD)/model

# the ring core as extracted from its layout, for the benches run outside signoff
extracted: layout
	signoff extract signoff/belq.toml ring_core --to $(BUILD)/extracted --out $(BUILD)/signoff/extract

# Benches at one corner, on the extracted ring with the other blocks from
# their schematics. Their plots go to $(PLOTS), which is doc/ only through
# `make plots`.
vco: extracted
	@echo "== VCO tuning curves at $(CORNER), extracted ring (a few CPU minutes)"
	mkdir -p $(BUILD)/vco_$(CORNER) $(PLOTS)
	$(PY) scripts/vco_sweep.py --corner $(CORNER) --workdir $(abspath $(BUILD)/vco_$(CORNER)) \
	  --extracted $(BUILD)/extracted/ring_core.spice --plot $(PLOTS)/vco_tuning_$(CORNER).png

loop: extracted
	@echo "== loop bench at $(CORNER), extracted ring (about 10 CPU minutes)"
	mkdir -p $(BUILD)/loop_$(CORNER) $(PLOTS)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/loop_$(CORNER)) \
	  $(PY) scripts/belq_bench.py loop --extracted $(BUILD)/extracted/ring_core.spice \
	  --plot $(PLOTS)/loop_lock_$(CORNER).png

jitter: extracted
	@echo "== jitter estimate at $(CORNER), extracted ring"
	mkdir -p $(BUILD)/jitter_$(CORNER) $(PLOTS)
	SIGNOFF_CORNER=$(CORNER) $(PY) scripts/jitter.py --folder $(abspath $(BUILD)/jitter_$(CORNER)) \
	  --extracted $(BUILD)/extracted/ring_core.spice --plot $(PLOTS)/jitter_sources_$(CORNER).png

# The phases bench runs at the operating point of the extracted ring, so it
# simulates that ring, with the other blocks from their schematics and no
# mismatch.
phases: extracted
	mkdir -p $(BUILD)/phases_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/phases_$(CORNER)) \
	  $(PY) scripts/phases_bench.py --extracted $(BUILD)/extracted/ring_core.spice

model-bench:
	mkdir -p $(BUILD)/model_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/model_$(CORNER)) \
	  $(PY) scripts/model_bench.py

logic-bench:
	$(PY) scripts/logic_reset.py
	$(PY) model/run_logic_bench.py bench

# The extracted ring's bands at -40 and 105 C at each corner, outside CI
# (about 15 CPU minutes). Writes tests/cases/ring_temperature_*.csv.
temperature-tables: layout
	mkdir -p $(BUILD)/temperature
	signoff extract signoff/ring_core.toml ring_core
	$(PY) scripts/temperature_tables.py --extracted build/extracted/ring_core.spice \
	  --workdir $(abspath $(BUILD)/temperature/runs)

# The extracted ring against vt in every band at -40 and 105 C and at the
# corner's own temperature, outside CI (about 20 CPU minutes). Writes
# tests/cases/ring_track_*.csv.
.PHONY: track-tables
track-tables: | setup
track-tables: extracted
	mkdir -p $(BUILD)/track
	$(PY) scripts/track_tables.py --extracted $(BUILD)/extracted/ring_core.spice \
	  --workdir $(abspath $(BUILD)/track/runs)

# the whole transistor loop to lock at one corner, outside CI (about an hour of CPU time at tt)
loop-full: extracted
	mkdir -p $(BUILD)/loop_full_$(CORNER) $(PLOTS)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(BUILD)/loop_full_$(CORNER)) \
	  $(PY) scripts/belq_bench.py loop-full --extracted $(BUILD)/extracted/ring_core.spice \
	  --plot $(PLOTS)/loop_full_$(CORNER).png

# Each block's shortest bench once at every crossing of the ranges, outside
# CI, then the phases bench over 20 mismatch samples at the crossing on four
# cores (about 45 CPU minutes in all by the benches' own counts, the mismatch
# runs at 0.12 to 0.37 a sample, and about 35 minutes on the clock for the
# four crossings in turn, in the runs of doc/crossings.rst). Run the
# crossings in turn, without -j, because the model bench already runs two
# model jobs at once and the mismatch run four samples. A bench that fails
# leaves its status and log for doc/crossings.rst, and the others still run.
CROSSINGS := ss_cold ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := vco phases model track track_pump vi_window bias

crossings: $(addprefix crossing-,$(CROSSINGS))
	$(PY) scripts/crossings_table.py $(BUILD)/crossings --crossing $(CROSSINGS) \
	  --bench $(CROSSING_BENCHES) --out doc/crossings.rst

crossing-%: layout
	@mkdir -p $(BUILD)/crossings/$*
	@for bench in ring_table $(CROSSING_BENCHES); do \
	  echo "== $$bench at $*"; \
	  git describe --always --dirty > $(BUILD)/crossings/$*/$$bench.commit; \
	  BELQ_RING_TABLES=$(abspath $(BUILD)/crossings/tables) \
	    signoff sim bench/crossings.toml $$bench --corner $* --samples 0 -j 1 \
	    --out $(BUILD)/crossings/$*/$$bench > $(BUILD)/crossings/$*/$$bench.log 2>&1; \
	  echo $$? > $(BUILD)/crossings/$*/$$bench.status; \
	done
	@echo "== phases with 20 mismatch samples at $*"; \
	git describe --always --dirty > $(BUILD)/crossings/$*/phases_mismatch.commit; \
	BELQ_RING_TABLES=$(abspath $(BUILD)/crossings/tables) \
	  signoff sim bench/crossings.toml phases --corner $* --samples 20 -j 4 \
	  --out $(BUILD)/crossings/$*/phases_mismatch > $(BUILD)/crossings/$*/phases_mismatch.log 2>&1; \
	echo $$? > $(BUILD)/crossings/$*/phases_mismatch.status

model-studies:
	mkdir -p $(PLOTS)
	$(PY) model/run_model.py lock --build $(BUILD)/model --out $(BUILD)/model_runs --plot $(PLOTS)
	$(PY) model/run_model.py null --build $(BUILD)/model --out $(BUILD)/model_runs --plot $(PLOTS) --jobs 2
	$(PY) model/run_model.py bandwidth --build $(BUILD)/model --out $(BUILD)/model_runs --plot $(PLOTS) --jobs 2
	$(PY) model/run_model.py step --build $(BUILD)/model --out $(BUILD)/model_runs --plot $(PLOTS)
	$(PY) model/run_model.py spread --build $(BUILD)/model --out $(BUILD)/model_runs --jobs 2 \
	  --param ii=4.375e-6

# The committed plots at tt, rewritten in doc/ (about 35 CPU minutes, most
# of it the whole transistor loop and the loop bench).
plots: | setup
	$(MAKE) --no-print-directory vco loop jitter loop-full model-studies layout-plot CORNER=tt PLOTS=doc

# checks
test:
	@echo "== unit tests (about 4 minutes)"
	$(PY) -m pytest -q tests

# The configurations run at once, each into its own log, printed in turn.
signoff:
	@echo "== signoff run on $(CONFIGS)"
	@status=0; scripts/signoff_all.sh $(BUILD)/signoff-logs $(CONFIGS) || status=1; \
	echo "--- CPU minutes of each bench, from the command logs of the run"; \
	$(PY) scripts/bench_times.py $(BUILD)/signoff/belq || echo "(a bench printed no CPU time, see the error above)"; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

bench-times:
	$(PY) scripts/bench_times.py $(BUILD)/signoff/belq

# The tables of doc/datasheet.rst and README.md from a signoff run's folder,
# between their markers. RUN_NAME names the run in them, as in
# RUN_NAME="clean-clone CI run of commit X".
RUN ?= $(BUILD)/signoff
datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet: give RUN_NAME, the run that the tables name (RUN=$(RUN))" >&2; exit 1; }
	$(PY) scripts/datasheet_tables.py $(RUN) --run-name "$(RUN_NAME)" --datasheet doc/datasheet.rst --readme README.md

check: setup
	@echo "== make check: lint, synthesis, layout, model build, unit tests, then signoff run on every configuration"
	@$(MAKE) --no-print-directory lint synth layout model test signoff

clean:
	rm -rf $(BUILD)
