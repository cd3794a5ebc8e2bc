# Real-number model of the loop around the logic

MODEL_BUILD := build/model
# the logic first, because the model reads constants from its package
MODEL_SOURCES := $(LOGIC_RTL) model/havrik_model.sv model/havrik_plant.sv
MODEL_SIM := $(MODEL_BUILD)/havrik_model.vvp
MODEL_PARAMS ?= tests/cases/params_tt.txt
MODEL_JOBS ?= 3

.PHONY: model model-runs bandwidth-margin

model: $(MODEL_SIM)

$(MODEL_SIM): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s havrik_model -o $@ $(MODEL_SOURCES)

# Sign-off figures of the model (cold start, relock, both bandwidths, assertions)
model-runs: $(MODEL_SIM) venv
	$(PYTHON) model/runs.py $(MODEL_PARAMS) $(MODEL_BUILD)/runs $(MODEL_JOBS)

# Both gears' bandwidth at every N and corner at the lowest detector noise of the corners,
# where a bang-bang loop is widest, from the cold start's code and near both ends of the fine
# array, with each corner's worst and its margin to the limit; MARGIN_NOISE=own runs each
# corner at its own noise
MARGIN_PARAMS := $(foreach corner,tt ss ff,tests/cases/params_$(corner).txt)
MARGIN_NOISE ?= lowest

bandwidth-margin: $(MODEL_SIM) venv
	MODEL_JOBS=$(MODEL_JOBS) $(PYTHON) model/bandwidth_margin.py $(if $(filter own,$(MARGIN_NOISE)),--own-noise) \
		$(MODEL_BUILD)/bandwidth_margin_$(MARGIN_NOISE) $(MARGIN_PARAMS)
