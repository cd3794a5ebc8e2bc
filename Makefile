# Havrik: build, tests, benches and sign-off

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIG := signoff/havrik.toml
CORNER ?= tt

.PHONY: all venv test loop wire-x2 div-sweep restart-long crossings signoff clean

all: cosim

venv: $(PYTHON)
$(PYTHON):
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet numpy pytest matplotlib

include rtl/rtl.mk
include model/model.mk

# unit tests, logic tests and the short transistor tests
test: venv cosim model
	$(PYTHON) -m pytest -q tests

# the main job: the closed loop at one corner, with its lock transient plot
# LOOP_FORM=full runs the full form; the short form (the specification's two runs) is the default.
# Rows left unmet must not stop the plot, so the bench's record decides: it is written only
# when every simulation of the run succeeded.
LOOP_PLOT = doc/lock_transient$(if $(filter tt,$(CORNER)),,_$(CORNER)).png

loop: venv cosim model
	rm -rf build/loop/$(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/havrik.sim.loop.$(CORNER) \
		|| test -f build/loop/$(CORNER)/lock_transient.csv
	$(PYTHON) benches/plot_lock.py build/loop/$(CORNER)/lock_transient.csv $(LOOP_PLOT) \
		"make loop CORNER=$(CORNER)$(if $(LOOP_FORM), LOOP_FORM=$(LOOP_FORM))"

# the layout step on this kit: the DCO and detector benches at every corner and the
# closed loop at tt, rerun with every wire load doubled, then one table of their figures
WIRE_X2 := build/wire_x2
WIRE_X2_RUNS := dco_tt dco_ss dco_ff bbpd_tt bbpd_ss bbpd_ff loop_tt
WIRE_X2_VALUES = $(WIRE_X2_RUNS:%=$(WIRE_X2)/%/spec/values.csv)

wire-x2: $(WIRE_X2_VALUES)
	$(PYTHON) benches/wire_table.py $(WIRE_X2) $(WIRE_X2_RUNS)

# signoff sim exits 1 on any unmet row, which must not stop the other runs, so the
# table judges each run instead: it fails on a missing figure or a bench that failed.
# The loop takes three jobs of its own, so under make -j3 it waits for the other runs.
# A finished run is kept until build/wire_x2 is removed.
$(WIRE_X2)/%/spec/values.csv: | venv cosim model
	signoff sim $(CONFIG) $(word 1,$(subst _, ,$*)) --corner $(word 2,$(subst _, ,$*)) \
		--at wlf=2 --out $(WIRE_X2)/$* || true

$(WIRE_X2)/loop_tt/spec/values.csv: | $(filter-out $(WIRE_X2)/loop_tt/%,$(WIRE_X2_VALUES))

# the divider's highest input frequency at one corner, with wire loads x1 and x2: the sweep
# above 7.2 GHz that the sign-off rows do not read, with its figures and log kept per run
DIV_SWEEP := build/div_sweep

div-sweep: venv
	for wlf in 1 2; do \
		out=$(DIV_SWEEP)/$(CORNER)_wlf$$wlf; rm -rf $$out; mkdir -p $$out; \
		nice -n 5 $(PYTHON) benches/div.py --sweep --corner $(CORNER) --wlf $$wlf --dir $$out \
			> $$out/figures.txt 2> $$out/bench.log || { cat $$out/bench.log; exit 1; }; \
		cat $$out/figures.txt; \
	done

# the restart bench with its 100 us standby at 105 C (ss), which no sign-off row reads
RESTART_LONG := build/restart_long/ss

restart-long: venv
	rm -rf $(RESTART_LONG); mkdir -p $(RESTART_LONG)
	nice -n 5 $(PYTHON) benches/restart.py --corner ss --long --dir $(RESTART_LONG) \
		> $(RESTART_LONG)/figures.txt 2> $(RESTART_LONG)/bench.log || { cat $(RESTART_LONG)/bench.log; exit 1; }
	cat $(RESTART_LONG)/figures.txt

# each block's shortest bench at the crossings of the specification's ranges, by hand and
# never in CI
# Every crossing gets its own sim, so signoff's met or missed stands for that crossing alone.
# wlf = 1 keeps the divider's doubled-wire job out, so its x2 row repeats the x1 figure and is
# left out of the table. The detector bench keeps its configured full sweep, which is the one
# detector_sign is judged on and takes about 5 minutes. The duty bench is not run because it
# always runs its 20 mismatch seeds, so the output path is covered only as the DCO bench's load.
CROSSINGS := ss_cold ff_hot ss_fast_passives ff_slow_passives
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 2

CROSSING_SIM = nice -n 5 signoff sim benches/crossings.toml dco div bbpd --corner CORNER --at wlf=1.0 -j 1 \
	--out $(CROSSINGS_OUT)/CORNER > $(CROSSINGS_OUT)/CORNER.log 2>&1

crossings: venv
	mkdir -p $(CROSSINGS_OUT)
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSINGS_JOBS) -I CORNER sh -c '$(CROSSING_SIM)'; \
	$(PYTHON) benches/crossings.py --leave-out divider_wire_x2 $(addprefix $(CROSSINGS_OUT)/,$(CROSSINGS))

signoff: venv cosim model
	signoff run -j 26 $(CONFIG)

clean:
	rm -rf build
