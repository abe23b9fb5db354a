# ------------------------------------------------------------
# Makefile   Builds and checks of the MADCAP sources
# ------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
KLAYOUT  ?= klayout
BUILD    := build
PDK_ROOT ?= /opt/pdk

RTL_SOURCES := rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv

.PHONY: all rtl layout plots test test-rtl crossings clean

all: rtl layout

# ------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------
rtl: $(BUILD)/rtl/column_ctrl.vvp

$(BUILD)/rtl/column_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s column_ctrl_cosim -o $@ $(RTL_SOURCES)

# ------------------------------------------------------------
# Layout, one Magic Tcl script a drawn cell
# ------------------------------------------------------------
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 </dev/null
	@test -s $@ || { echo "layout $* not written, see $(dir $@)$*.log" >&2; exit 1; }

# ------------------------------------------------------------
# Plots, committed pictures generated from the build
# ------------------------------------------------------------
PLOTS  := doc/comparator_layout.png doc/pixel_layout.png
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

plots: $(PLOTS)

# keep the GDS that a plot builds on the way
.PRECIOUS: $(BUILD)/layout/%.gds

doc/%_layout.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYERS)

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

# ------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ------------------------------------------------------------
crossings: rtl
	tclsh scripts/crossings.tcl

clean:
	rm -rf $(BUILD)
