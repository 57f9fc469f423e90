SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := lynsa_clktree lynsa_predrv lynsa_core lynsa_tune lynsa_pkdet lynsa_cmp
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all netlists decoder layout picture test unit signoff crossed clean
.DELETE_ON_ERROR:

all: netlists decoder layout

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so check that the subcircuit closes.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem/.xschem
	HOME=$(abspath $(BUILD)/xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/cells $< > $(BUILD)/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

# Drawn core, and its picture in doc/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout/lynsa_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/lynsa_core.tcl
	@mkdir -p $(dir $@) && rm -f $@
	LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/lynsa_core.log 2>&1
	@test -s $@ || { tail $(BUILD)/layout/lynsa_core.log; exit 1; }

picture: doc/lynsa_core.png

doc/lynsa_core.png: $(LAYOUT) layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# Unit tests of the measurement code, then every configuration, then the open list
test: unit signoff

unit:
	python3 -m unittest discover -s tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Block benches at the crossed corners, outside CI (about 40 minutes)
crossed: all
	python3 tools/crossed_corners.py

clean:
	rm -rf $(BUILD)

# Decoder images for d_cosim
DECODER_RTL := rtl/lynsa_decoder.sv
DECODER_TB := $(BUILD)/tb
DECODER_IVERILOG := iverilog -g2012 -Wall

decoder: $(DECODER_TB)/lynsa_decoder.vvp $(DECODER_TB)/staircase.vvp $(DECODER_TB)/chip.vvp

$(DECODER_TB)/lynsa_decoder.vvp: $(DECODER_RTL)
	@mkdir -p $(DECODER_TB)
	$(DECODER_IVERILOG) -s lynsa_decoder -o $@ $^

$(DECODER_TB)/staircase.vvp: $(DECODER_RTL) tb/lynsa_player.sv
	@mkdir -p $(DECODER_TB)
	$(DECODER_IVERILOG) -DPLAY_STAIRCASE -s lynsa_player -o $@ $^

$(DECODER_TB)/chip.vvp: $(DECODER_RTL) tb/lynsa_player.sv
	@mkdir -p $(DECODER_TB)
	$(DECODER_IVERILOG) -DPLAY_CHIP -s lynsa_player -o $@ $^
