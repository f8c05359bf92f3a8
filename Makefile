export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

ROOT := $(CURDIR)
BUILD := $(ROOT)/build
CORNERS := typical slow_cold slow_hot fast_cold fast_hot
CHAR_DECKS := $(basename $(notdir $(wildcard benches/characterise/*.sp)))

.PHONY: all characterise crossings layout test typical deps plots clean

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

$(BUILD)/layout/%.done: layout/%.tcl cells/%.spice
	@mkdir -p $(dir $@)
	$(MAGIC) layout/$*.tcl > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	touch $@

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
CROSSINGS := ss_cold_low ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES := varactor core_share startup steady output bands
crossings: $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(BUILD)/crossings/$(c)/$(b).log))
	@for log in $^; do printf '%s: ' "$$log"; grep -E '^(row|[a-z_]+ [a-z_]+:)' "$$log" | tr '\n' ' '; echo; done

$(BUILD)/crossings/%.log: benches/crossings.toml signoff/vco.toml
	@mkdir -p $(dir $@)
	signoff sim benches/crossings.toml $(notdir $*) --corner $(notdir $(patsubst %/,%,$(dir $@))) --samples 0 \
	    --out $(dir $@)$(notdir $*) > $@ 2>&1 || echo "FAILED: exit $$?" >> $@

# PLOTS
# gnuplot is installed here, not in CI. Each plot reruns the benches that feed it, in parallel,
# on the drawn blocks.
PLOT_CORNERS := typical slow_cold fast_cold
plots: deps layout
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/vco_core.gds doc/plots/core_layout.png
	signoff sim signoff/vco.toml startup --corner typical --samples 0 --out $(BUILD)/plots/typical > $(BUILD)/plots_typical.log 2>&1 & \
	signoff sim signoff/vco.toml startup --corner slow_cold --samples 0 --out $(BUILD)/plots/slow_cold > $(BUILD)/plots_slow_cold.log 2>&1 & \
	for corner in $(PLOT_CORNERS); do \
	    signoff sim signoff/vco.toml bands --corner $$corner --samples 0 --out $(BUILD)/plots/bands_$$corner \
	        > $(BUILD)/plots/bands_$$corner.log 2>&1 & \
	done; wait
	gnuplot -e "output_file='doc/plots/startup.png'" \
	    -e "typical_file='$(BUILD)/plots/typical/spec/startup/typical/startup.txt'" \
	    -e "slow_file='$(BUILD)/plots/slow_cold/spec/startup/slow_cold/startup.txt'" doc/plots/startup.gp
	for corner in $(PLOT_CORNERS); do \
	    tclsh doc/plots/band_table.tcl $$corner < $(BUILD)/plots/bands_$$corner.log > $(BUILD)/plots/bands_$$corner.dat || exit 1; \
	done
	gnuplot -e "output_file='doc/plots/bands.png'" \
	    -e "corner_files='$(foreach c,$(PLOT_CORNERS),$(BUILD)/plots/bands_$(c).dat)'" \
	    -e "corner_names='$(PLOT_CORNERS)'" doc/plots/bands.gp

clean:
	rm -rf $(BUILD)
