export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

ROOT := $(CURDIR)
BUILD := $(ROOT)/build
CORNERS := typical slow_cold slow_hot fast_cold fast_hot
CHAR_DECKS := $(basename $(notdir $(wildcard benches/characterise/*.sp)))
COMMA := ,

.PHONY: all characterise crossings curves layout rules schematic test typical deps plots clean

all: test

deps:
	bash .ci/deps.sh

# MAIN COMMANDS
test: deps layout
	tclsh tests/ci.tcl

typical: deps
	signoff sim signoff/vco.toml output --corner typical --samples 0

# LAYOUT
# Each drawn block's GDS, and the project's own extraction where a block has one, from its script
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := vco_core vco_varactor vco_bank
layout: $(foreach b,$(DRAWN),$(BUILD)/layout/$(b).done)

$(BUILD)/layout/%.done: layout/%.tcl cells/%.spice layout/extract.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) layout/$*.tcl > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	touch $@

# One block at a time, named from the project's root (make build/layout/vco_bank.done)
build/layout/%.done: $(BUILD)/layout/%.done ;

# RULES
# The project's own measurement of LU.b and the wide-line spacing on the drawn blocks
rules: layout
	$(PYTHON_EXE) layout/rules.py $(BUILD)/gds/vco_core.gds $(BUILD)/layout/vco_varactor.gds $(BUILD)/layout/vco_bank.gds

# DEVICE AND BLOCK SWEEPS
# One ngspice a deck and corner, each in its own folder beside the kit's spiceinit.
characterise: $(foreach c,$(CORNERS),$(foreach d,$(CHAR_DECKS),$(BUILD)/characterise/$(c)/$(d).log))

.SECONDEXPANSION:
$(BUILD)/characterise/%.log: benches/characterise/$$(notdir $$*).sp benches/characterise/corner.tcl signoff/corners.toml
	@mkdir -p $(dir $@)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(dir $@).spiceinit
	tclsh benches/characterise/corner.tcl $(notdir $(patsubst %/,%,$(dir $@))) $(dir $@)corner.inc
	cd $(dir $@) && ngspice -b $(ROOT)/benches/characterise/$(notdir $*).sp > $(notdir $@) 2>&1 || { tail -20 $(notdir $@); exit 1; }

# CROSSINGS
# Each block's short benches at the crossings of the specification's ranges, outside CI. A run that
# fails keeps its log and is listed, so the record holds failures too.
CROSSINGS := ss_cold_low ff_hot_low ss_fast_passives ff_slow_passives ss_cold_high
CROSSING_BENCHES := varactor core_share startup steady output bands stress
crossings: $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(BUILD)/crossings/$(c)/$(b).log))
	@for log in $^; do printf '%s: ' "$$log"; grep -E '^(row|[a-z_]+ [a-z_]+:)' "$$log" | tr '\n' ' '; echo; done

$(BUILD)/crossings/%.log: benches/crossings.toml signoff/vco.toml
	@mkdir -p $(dir $@)
	signoff sim benches/crossings.toml $(notdir $*) --corner $(notdir $(patsubst %/,%,$(dir $@))) --samples 0 \
	    --out $(dir $@)$(notdir $*) > $@ 2>&1 || echo "FAILED: exit $$?" >> $@

# PLOTS
# The layout, the start-up spread and the swing against supply; the tuning curves are made by
# curves. gnuplot is installed here, not in CI. A plot's runs are redone when its bench, a cell, a
# configuration or the extraction changes. signoff sim starts one ngspice for each core it is
# given and takes every core by default, so each sim is held to PLOT_CORES and the sims run one
# after another unless make is given -j.
PLOT_CORES ?= 3
SWING_CORNERS := $(CORNERS)
SWING_SUPPLIES := 1.08 1.14 1.2 1.26 1.32
PLOT_INPUTS := $(wildcard cells/*.spice signoff/*.toml) benches/fixture.spice meas/wave.tcl \
    $(foreach b,$(DRAWN),$(BUILD)/layout/$(b).done)
plots: deps layout $(BUILD)/plots/startup.done $(foreach v,$(SWING_SUPPLIES),$(BUILD)/plots/swing_$(v).done)
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/vco_core.gds doc/plots/core_layout.png
	tclsh doc/plots/startup_table.tcl $(BUILD)/plots/startup/spec/startup > $(BUILD)/plots/startup.dat
	gnuplot -e "data_file='$(BUILD)/plots/startup.dat'" -e "output_file='doc/plots/startup.png'" doc/plots/startup.gp
	tclsh doc/plots/swing_table.tcl "$(SWING_CORNERS)" "$(SWING_SUPPLIES)" \
	    $(foreach v,$(SWING_SUPPLIES),$(BUILD)/plots/swing_$(v)/spec/steady) > $(BUILD)/plots/swing.dat
	gnuplot -e "data_file='$(BUILD)/plots/swing.dat'" -e "corner_names='$(SWING_CORNERS)'" \
	    -e "output_file='doc/plots/swing.png'" doc/plots/swing.gp

# Start-up at slow_cold, the nominal run and the 30 mismatch samples
$(BUILD)/plots/startup.done: benches/startup.sp meas/startup.tcl $(PLOT_INPUTS)
	@mkdir -p $(dir $@)
	signoff sim signoff/vco.toml startup --corner slow_cold --samples 30 -j $(PLOT_CORES) \
	    --out $(BUILD)/plots/startup > $(BUILD)/plots/startup.log 2>&1 || { tail -20 $(BUILD)/plots/startup.log; exit 1; }
	touch $@

# Steady swing at every corner, one supply a sim
# The supply is set on vdd and vddo together, because a sweep of vdd alone leaves the buffer rail
# at the corner's value.
$(BUILD)/plots/swing_%.done: benches/steady.sp meas/steady.tcl $(PLOT_INPUTS)
	@mkdir -p $(dir $@)
	signoff sim signoff/vco.toml steady --corner $(subst $(eval) ,$(COMMA),$(SWING_CORNERS)) --samples 0 \
	    --at vdd=$* --at vddo=$* -j $(PLOT_CORES) \
	    --out $(BUILD)/plots/swing_$* > $(BUILD)/plots/swing_$*.log 2>&1 || { tail -20 $(BUILD)/plots/swing_$*.log; exit 1; }
	touch $@

# SCHEMATIC
# Every bench at its rows' corners with every block from its schematic, for the datasheet's
# schematic column. The mismatch sets are left out (--samples 0). The drawn blocks' tank wiring
# is added as an estimated load, so that the schematic lands near the drawn frequencies.
SCHEMATIC_CORES ?= 3
SCHEMATIC_BENCHES := output startup bands steady pushing varactor core_share loop_gain phase_noise stress
schematic: deps
	@mkdir -p $(BUILD)
	signoff sim signoff/vco.toml $(SCHEMATIC_BENCHES) --schematic --samples 0 -j $(SCHEMATIC_CORES) \
	    -D tank_wiring=benches/tank_wiring_schematic.spice \
	    --out $(BUILD)/schematic > $(BUILD)/schematic.log 2>&1 || echo "FAILED: exit $$?" >> $(BUILD)/schematic.log
	@grep -E '^(row|FAILED)' $(BUILD)/schematic.log

# MODEL CURVES
# The model bench at every corner, then the model's tuning curves over its transistor points, and
# the model in Verilator against Icarus at each corner's points. A corner that fails keeps its
# log and stands in the record, and the plot is drawn from the rest.
CURVE_CORES ?= 5
curves: deps layout
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	@mkdir -p $(BUILD)/curves
	signoff sim signoff/vco.toml model --corner $(subst $(eval) ,$(COMMA),$(CORNERS)) --samples 0 \
	    -j $(CURVE_CORES) --out $(BUILD)/curves/runs > $(BUILD)/curves/model.log 2>&1 \
	    || echo "FAILED: exit $$?" >> $(BUILD)/curves/model.log
	tclsh tests/model/simulators.tcl $(BUILD)/curves/runs/spec/model $(BUILD)/curves/verilator "$(CORNERS)" \
	    > $(BUILD)/curves/simulators.txt 2>&1 || echo "FAILED: exit $$?" >> $(BUILD)/curves/simulators.txt
	tclsh doc/plots/curves.tcl $(BUILD)/curves/runs/spec/model $(BUILD)/curves "$(CORNERS)" \
	    || echo "FAILED: some corners have no model result" >> $(BUILD)/curves/record.txt
	gnuplot -e "data_folder='$(BUILD)/curves'" -e "corner_names='$(CORNERS)'" \
	    -e "output_file='doc/plots/curves.png'" doc/plots/curves.gp
	@cat $(BUILD)/curves/record.txt $(BUILD)/curves/simulators.txt
	@grep -E '^(row|model [a-z_]+:)' $(BUILD)/curves/model.log || true

clean:
	rm -rf $(BUILD)
