SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := lynsa_clktree lynsa_predrv lynsa_core lynsa_tune lynsa_pkdet lynsa_cmp
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all netlists decoder test clean
.DELETE_ON_ERROR:

all: netlists decoder

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so check that the subcircuit closes.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem/.xschem
	HOME=$(abspath $(BUILD)/xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/cells $< > $(BUILD)/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

clean:
	rm -rf $(BUILD)
