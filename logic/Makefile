# Varinga logic build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/logic
IVERILOG := iverilog -g2012 -Wall

LOGIC := $(CURDIR)/varinga_logic.sv

.PHONY: all test clean

all: $(BUILD)/varinga_logic.vvp

$(BUILD):
	mkdir -p $@

# Compile the d_cosim image
$(BUILD)/varinga_logic.vvp: $(LOGIC) $(CURDIR)/varinga_logic_cosim.sv | $(BUILD)
	$(IVERILOG) -s varinga_logic_cosim -o $@ $^

$(BUILD)/tb_varinga_logic.vvp: $(LOGIC) $(CURDIR)/tb_varinga_logic.sv | $(BUILD)
	$(IVERILOG) -s tb_varinga_logic -o $@ $^

# Run the testbench and fail unless its closing line reports no failure outside the listed misses
test: $(BUILD)/tb_varinga_logic.vvp
	cd $(BUILD) && vvp -n tb_varinga_logic.vvp | tee tb_varinga_logic.log
	tail -n 1 $(BUILD)/tb_varinga_logic.log | grep -Eq '^[0-9]+ passed, 0 failed, [0-9]+ listed misses$$'

clean:
	rm -f $(BUILD)/varinga_logic.vvp $(BUILD)/tb_varinga_logic.vvp $(BUILD)/tb_varinga_logic.log
