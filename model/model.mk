# Real-number model of the loop around the logic

MODEL_BUILD := build/model
MODEL_SOURCES := model/havrik_model.sv model/havrik_plant.sv $(LOGIC_RTL)
MODEL_SIM := $(MODEL_BUILD)/havrik_model.vvp
MODEL_PARAMS ?= tests/cases/params_tt.txt
MODEL_JOBS ?= 3

.PHONY: model model-runs

model: $(MODEL_SIM)

$(MODEL_SIM): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s havrik_model -o $@ $(MODEL_SOURCES)

# Sign-off figures of the model (cold start, relock, both bandwidths, assertions)
model-runs: $(MODEL_SIM) venv
	$(PYTHON) model/runs.py $(MODEL_PARAMS) $(MODEL_BUILD)/runs $(MODEL_JOBS)
