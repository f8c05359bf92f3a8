export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

ROOT := $(CURDIR)
BUILD := $(ROOT)/build
CORNERS := typical slow_cold slow_hot fast_cold fast_hot
CHAR_DECKS := $(basename $(notdir $(wildcard benches/characterise/*.sp)))

.PHONY: all characterise test typical deps plots clean

all: test

deps:
	bash .ci/deps.sh

# MAIN COMMANDS
test: deps
	tclsh tests/ci.tcl

typical: deps
	signoff sim signoff/vco.toml output --corner typical --samples 0

# DEVICE AND BLOCK SWEEPS
# One ngspice a deck and corner, each in its own folder beside the kit's spiceinit.
characterise: $(foreach c,$(CORNERS),$(foreach d,$(CHAR_DECKS),$(BUILD)/characterise/$(c)/$(d).log))

.SECONDEXPANSION:
$(BUILD)/characterise/%.log: benches/characterise/$$(notdir $$*).sp benches/characterise/corner.tcl signoff/corners.toml
	@mkdir -p $(dir $@)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(dir $@).spiceinit
	tclsh benches/characterise/corner.tcl $(notdir $(patsubst %/,%,$(dir $@))) $(dir $@)corner.inc
	cd $(dir $@) && ngspice -b $(ROOT)/benches/characterise/$(notdir $*).sp > $(notdir $@) 2>&1 || { tail -20 $(notdir $@); exit 1; }

# PLOTS
# gnuplot is installed here, not in CI. Each plot reruns the bench that feeds it.
PLOT_CORNERS := typical slow_cold fast_cold
plots: deps
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	signoff sim signoff/vco.toml startup --corner typical --samples 0 --out $(BUILD)/plots/typical
	signoff sim signoff/vco.toml startup --corner slow_cold --samples 0 --out $(BUILD)/plots/slow_cold
	gnuplot -e "output_file='doc/plots/startup.png'" \
	    -e "typical_file='$(BUILD)/plots/typical/spec/startup/typical/startup.txt'" \
	    -e "slow_file='$(BUILD)/plots/slow_cold/spec/startup/slow_cold/startup.txt'" doc/plots/startup.gp
	for corner in $(PLOT_CORNERS); do \
	    signoff sim signoff/vco.toml bands --corner $$corner --samples 0 --out $(BUILD)/plots/bands_$$corner \
	        | tclsh doc/plots/band_table.tcl $$corner > $(BUILD)/plots/bands_$$corner.dat || exit 1; \
	done
	gnuplot -e "output_file='doc/plots/bands.png'" \
	    -e "corner_files='$(foreach c,$(PLOT_CORNERS),$(BUILD)/plots/bands_$(c).dat)'" \
	    -e "corner_names='$(PLOT_CORNERS)'" doc/plots/bands.gp

clean:
	rm -rf $(BUILD)
