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
	tclsh tests/all.tcl "tclsh tests/swing_test.tcl" "tclsh tests/model_extract_test.tcl" \
	    "$(VVP) -n $(BUILD)/tests/ctrl_tb.vvp"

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

# ------------------------------------------------------------
# Place and route of the trim logic, timed at two corners
# ------------------------------------------------------------
.PHONY: flow

flow:
	tclsh flow/run.tcl

# ------------------------------------------------------------
# Array run, a synthetic fingerprint through the column model
# ------------------------------------------------------------
# make array reads the model bench's parameters of each corner from
# its signoff run or signoff sim folder. make array CORNER=typical
# PARAMS=FILE runs one corner on the given file.
.PHONY: array

PYTHON        ?= python3
ARRAY         := $(BUILD)/array
ARRAY_CORNERS := typical slow_cold fast_hot
ARRAY_SIGMA   ?= 7
MODEL_RUNS    := $(BUILD)/signoff/madcap/spec/model $(BUILD)/signoff/madcap.sim.model/spec/model

model_params = $(firstword $(wildcard $(MODEL_RUNS:%=%/$(1)/model.params)))

ifdef CORNER
ARRAY_RUNS := $(CORNER)=$(PARAMS)
else
ARRAY_RUNS := $(foreach corner,$(ARRAY_CORNERS),$(corner)=$(call model_params,$(corner)))
endif

array: $(ARRAY)/pattern.txt benches/array_tb.sv rtl/column_ctrl.sv model/column_model.sv
	@for run in $(ARRAY_RUNS); do \
	    corner=$${run%%=*}; params=$${run#*=}; \
	    if [ -z "$$params" ] || [ ! -f "$$params" ]; then \
	        echo "array: no model parameters for $$corner ('$$params')." \
	             "Run the model bench, or give CORNER and PARAMS." >&2; \
	        exit 1; \
	    fi; \
	done
	@for run in $(ARRAY_RUNS); do \
	    corner=$${run%%=*}; params=$${run#*=}; \
	    tclsh benches/logic.tcl array_tb +params=$$params +pattern=$(ARRAY)/pattern.txt \
	        +image=$(ARRAY)/$${corner}_image.txt +sigma_mv=$(ARRAY_SIGMA) \
	        > $(ARRAY)/$$corner.log 2>&1 || { cat $(ARRAY)/$$corner.log; exit 1; }; \
	    grep -E '^(code|pixel_errors) = ' $(ARRAY)/$$corner.log > $(ARRAY)/$$corner.txt; \
	    echo "array $$corner: $$(grep pixel_errors $(ARRAY)/$$corner.txt), $$(grep code $(ARRAY)/$$corner.txt), $$params"; \
	done
	$(PYTHON) scripts/array_png.py doc/array_image.png $(ARRAY)/pattern.txt \
	    $(foreach run,$(ARRAY_RUNS),$(ARRAY)/$(firstword $(subst =, ,$(run)))_image.txt)

$(ARRAY)/pattern.txt: scripts/fingerprint.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< $@

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------
# Datasheet tables and plots from a whole sign-off run
# ------------------------------------------------------------
# make datasheet SIGNOFF_RUNS=DIR RUN_LABEL="..." reads DIR/madcap,
# DIR/pixel and DIR/comparator, as left by signoff run.
.PHONY: datasheet

SIGNOFF_RUNS ?= $(BUILD)/signoff
RUN_LABEL    ?= the sign-off run in $(SIGNOFF_RUNS)

datasheet:
	tclsh scripts/plots.tcl $(SIGNOFF_RUNS)/madcap doc
	$(PYTHON) scripts/figures_table.py "$(RUN_LABEL)" doc/figures_table.rst \
	    signoff/madcap.toml=$(SIGNOFF_RUNS)/madcap signoff/pixel.toml=$(SIGNOFF_RUNS)/pixel \
	    signoff/comparator.toml=$(SIGNOFF_RUNS)/comparator
	$(PYTHON) scripts/figures_table.py --model "$(RUN_LABEL)" doc/model_table.rst \
	    $(SIGNOFF_RUNS)/madcap
