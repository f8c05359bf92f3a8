export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

ROOT := $(CURDIR)
BUILD := $(ROOT)/build
CORNERS := typical slow_cold slow_hot fast_cold fast_hot
CHAR_DECKS := $(basename $(notdir $(wildcard benches/characterise/*.sp)))

.PHONY: all characterise test typical deps clean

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

clean:
	rm -rf $(BUILD)
