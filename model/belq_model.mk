# ============================================================================
# belq_model.mk               Verilator builds of the loop model and d_cosim
# ============================================================================
# Include from a run folder with MODEL_BUILD set, for example from the
# repository's root
#   make -f model/belq_model.mk MODEL_BUILD=build/model
BELQ_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_BUILD ?= $(BELQ_ROOT)/build/model
MODEL       := belq_model_reference belq_model_pfd belq_model_cp_int belq_model_cp_prop \
               belq_model_ring belq_model_prescaler belq_model_counter belq_model_bbpd \
               belq_model_bias belq_model_track_pump belq_model_vi_window belq_model_top
# Every RTL file but the d_cosim wrapper, which the model does not use. The
# logic has no package, so the order of the files does not matter.
RTL_FILES   := $(filter-out %/belq_cosim.sv,$(sort $(wildcard $(BELQ_ROOT)/rtl/*.sv)))
MODEL_FILES := $(MODEL:%=$(BELQ_ROOT)/model/%.sv)

# The model runs in seconds with femtosecond precision, and the RTL carries
# no timescale of its own. Its blocks are event-driven processes, so blocking
# assignments, shared drivers and run-time delays that may be zero are meant.
# The C++ is kept in one file, because compiling 38 split files parses the
# timing headers 38 times and took twice the CPU time of the whole build.
VERILATOR_FLAGS := --binary --timing --assert --timescale 1s/1fs -Wall \
                   -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-MULTIDRIVEN -Wno-BLKSEQ \
                   -Wno-SYNCASYNCNET -Wno-ZERODLY \
                   --top-module belq_model_top -O2 --output-split 0 --output-split-cfuncs 0

.PHONY: model cosim
model: $(MODEL_BUILD)/Vbelq_model_top
cosim: $(MODEL_BUILD)/cosim/belq_cosim.so

$(MODEL_BUILD)/Vbelq_model_top: $(RTL_FILES) $(MODEL_FILES) $(lastword $(MAKEFILE_LIST))
	mkdir -p $(MODEL_BUILD)/obj
	verilator $(VERILATOR_FLAGS) --Mdir $(MODEL_BUILD)/obj $(RTL_FILES) $(MODEL_FILES)
	cp $(MODEL_BUILD)/obj/Vbelq_model_top $@

# vlnggen names its library after the first .v file it is given, and an
# .sv source leaves the name empty, so the library is renamed.
$(MODEL_BUILD)/cosim/belq_cosim.so: $(RTL_FILES) $(BELQ_ROOT)/rtl/belq_cosim.sv
	rm -rf $(MODEL_BUILD)/cosim && mkdir -p $(MODEL_BUILD)/cosim
	cd $(MODEL_BUILD)/cosim && ngspice vlnggen -- --timing $(COSIM_FLAGS) $^ < /dev/null > vlnggen.log 2>&1
	mv $(MODEL_BUILD)/cosim/.so $@
