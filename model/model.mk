# Real-number model of the loop around the logic

MODEL_BUILD := build/model
MODEL_SOURCES := model/havrik_model.sv rtl/havrik_logic.sv
MODEL_SIM := $(MODEL_BUILD)/havrik_model.vvp
MODEL_VERILATED := $(MODEL_BUILD)/verilator/havrik_model
MODEL_CYCLES ?= 75
MODEL_ARGS ?=

.PHONY: model model-typical model-sweep model-verilator

model: $(MODEL_SIM)

$(MODEL_SIM): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s havrik_model -o $@ $(MODEL_SOURCES)

# $(call model_run,N,CYCLES,NAME) keeps the run's log and figures under MODEL_BUILD
define model_run
vvp -n $(MODEL_SIM) +n_div=$(1) +cycles=$(2) +log=$(MODEL_BUILD)/$(3).log $(MODEL_ARGS) \
		> $(MODEL_BUILD)/$(3).txt; status=$$?; cat $(MODEL_BUILD)/$(3).txt; exit $$status
endef

# N = 25 for 300 ns, as the transistor loop runs, and for 1 us
model-typical: $(MODEL_SIM)
	$(call model_run,25,$(MODEL_CYCLES),typical_n25)
	$(call model_run,25,250,typical_n25_1us)

# Every N for 1 us. All N run before the target fails, so the log shows each one.
model-sweep: $(MODEL_SIM)
	failed=""; \
	for n in 20 21 22 23 24 25 26; do \
		$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) model-one MODEL_N=$$n || failed="$$failed $$n"; \
	done; \
	test -z "$$failed" || { echo "model runs that failed: N =$$failed"; exit 1; }

.PHONY: model-one
model-one: $(MODEL_SIM)
	$(call model_run,$(MODEL_N),250,sweep_n$(MODEL_N))

# Same model built by Verilator, for a cross-check of Icarus
$(MODEL_VERILATED): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)/verilator
	verilator --binary --timing -Wno-ZERODLY --timescale 1ps/1fs --top-module havrik_model \
		-Mdir $(MODEL_BUILD)/verilator -o havrik_model $(MODEL_SOURCES)

model-verilator: $(MODEL_VERILATED)
	$(MODEL_VERILATED) +n_div=25 +cycles=$(MODEL_CYCLES) +log=$(MODEL_BUILD)/verilator_n25.log $(MODEL_ARGS)
