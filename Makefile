# Havrik: build, tests, benches and sign-off

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIG := signoff/havrik.toml
CORNER ?= tt

.PHONY: all venv test loop signoff clean

all: cosim

venv: $(PYTHON)
$(PYTHON):
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet numpy pytest matplotlib

include rtl/rtl.mk
include model/model.mk

# unit tests, logic tests and the short transistor tests
test: venv cosim
	$(PYTHON) -m pytest -q tests

# the main job: the closed loop at one corner, with its lock transient plot
loop: venv cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/havrik.sim.loop/spec/loop/$(CORNER)/lock_transient.csv \
		doc/lock_transient.png "signoff sim loop --corner $(CORNER), transistors"

signoff: venv cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
