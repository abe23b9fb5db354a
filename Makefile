# ------------------------------------------------------------
# Makefile   Builds and checks of the MADCAP sources
# ------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

RTL_SOURCES := rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv

.PHONY: all rtl test test-rtl clean

all: rtl

# ------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------
rtl: $(BUILD)/rtl/column_ctrl.vvp

$(BUILD)/rtl/column_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s column_ctrl_cosim -o $@ $(RTL_SOURCES)

# ------------------------------------------------------------
# Tests
# ------------------------------------------------------------
test: $(BUILD)/tests/ctrl_tb.vvp
	tclsh tests/all.tcl "tclsh tests/swing_test.tcl" "$(VVP) -n $(BUILD)/tests/ctrl_tb.vvp"

# ------------------------------------------------------------
# Controller testbench
# ------------------------------------------------------------
test-rtl: $(BUILD)/tests/ctrl_tb.vvp
	$(VVP) -n $<

$(BUILD)/tests/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/column_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ctrl_tb -o $@ $^

clean:
	rm -rf $(BUILD)
