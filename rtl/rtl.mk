# Logic: co-simulation library and logic tests

LOGIC_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
# the package first, for Icarus
LOGIC_RTL   := $(addprefix $(LOGIC_ROOT)/rtl/,havrik_pkg.sv havrik_next.sv havrik_logic.sv)
LOGIC_COSIM_SRC := $(LOGIC_ROOT)/rtl/havrik_cosim.sv
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_TB    := $(LOGIC_ROOT)/tb

.PHONY: cosim logic-test

cosim: $(LOGIC_BUILD)/havrik_cosim.so

# vlnggen names its library after a .v source and calls it ".so" when given .sv files,
# so we clear the folder first and rename the result. ngspice exits with 0 when the
# build fails, so the library itself is the check.
$(LOGIC_BUILD)/havrik_cosim.so: $(LOGIC_COSIM_SRC) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && rm -rf .so _obj_dir inputs.h havrik_cosim.so
	cd $(LOGIC_BUILD) && ngspice vlnggen -- --top-module havrik_cosim $(LOGIC_COSIM_SRC) $(LOGIC_RTL) > vlnggen.log 2>&1 || true
	@test -f $(LOGIC_BUILD)/.so || { tail -n 30 $(LOGIC_BUILD)/vlnggen.log; echo "vlnggen failed, see $(LOGIC_BUILD)/vlnggen.log"; exit 1; }
	mv $(LOGIC_BUILD)/.so $@

logic-test:
	mkdir -p $(LOGIC_BUILD)
	verilator --lint-only -Wall --top-module havrik_logic $(LOGIC_RTL)
	iverilog -g2012 -o $(LOGIC_BUILD)/havrik_logic_tb.vvp $(LOGIC_RTL) $(LOGIC_TB)/havrik_logic_tb.sv
	vvp -n $(LOGIC_BUILD)/havrik_logic_tb.vvp
	iverilog -g2012 -o $(LOGIC_BUILD)/havrik_logic_reset_tb.vvp $(LOGIC_RTL) $(LOGIC_TB)/havrik_logic_reset_tb.sv
	vvp -n $(LOGIC_BUILD)/havrik_logic_reset_tb.vvp
	iverilog -g2012 -o $(LOGIC_BUILD)/havrik_next_tb.vvp $(LOGIC_RTL) $(LOGIC_TB)/havrik_logic_reference.sv $(LOGIC_TB)/havrik_next_tb.sv
	vvp -n $(LOGIC_BUILD)/havrik_next_tb.vvp
