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

# Lint, unit tests of the measurement code and the model, then every configuration, then the open list
test: lint unit signoff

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

# Datasheet tables and plots from a sign-off run's folder
.PHONY: datasheet ofdm
DATASHEET_RUN ?= $(BUILD)/signoff/lynsa

datasheet:
	@mkdir -p $(BUILD)/datasheet
	python3 tools/datasheet_table.py --run $(DATASHEET_RUN) > $(BUILD)/datasheet/table.new
	@mv $(BUILD)/datasheet/table.new $(BUILD)/datasheet/table.md && echo "tables of every row in $(BUILD)/datasheet/table.md"
	python3 tools/datasheet_plots.py --run $(DATASHEET_RUN) --out doc/datasheet

# OFDM-like envelope through the decoder and the model, scored against the pa bench at tt
# The playback runs in Verilator, because Icarus takes minutes over the model's eight thousand settlings.
OFDM := $(BUILD)/ofdm
OFDM_PARAMETERS ?= $(DATASHEET_RUN)/spec/model/tt/parameters.txt

ofdm:
	@test -f $(OFDM_PARAMETERS) || { echo "ofdm: no model parameters $(OFDM_PARAMETERS)" >&2; exit 1; }
	python3 tools/ofdm.py envelope $(OFDM)
	$(MODEL_VERILATOR) --top-module lynsa_ofdm_tb -Mdir $(OFDM)/verilator -o lynsa_ofdm \
	  $(DECODER_RTL) model/lynsa_model.sv tb/lynsa_ofdm_tb.sv > $(OFDM)/build.log 2>&1 || { tail -n 20 $(OFDM)/build.log; exit 1; }
	$(OFDM)/verilator/lynsa_ofdm +codes=$(OFDM)/codes.hex +samples=$$(wc -l < $(OFDM)/codes.hex) \
	  +played=$(OFDM)/played.txt +model_parameters=$(OFDM_PARAMETERS) > $(OFDM)/run.log 2>&1 \
	  || { tail $(OFDM)/run.log; exit 1; }
	python3 tools/ofdm.py score $(OFDM) --pa $(DATASHEET_RUN)/spec/pa/tt/command.log

# Model sweep bench in Icarus and Verilator
# Verilator builds without C++ optimisation, because a sweep takes milliseconds and the build is what costs.
MODEL_SOURCES := $(DECODER_RTL) model/lynsa_model.sv tb/lynsa_model_sweep_tb.sv
MODEL_BUILD := $(BUILD)/model
MODEL_VERILATOR := verilator --binary -j 2 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

.PHONY: model
model: $(DECODER_TB)/model_sweep.vvp $(MODEL_BUILD)/lynsa_model_sweep

$(DECODER_TB)/model_sweep.vvp: $(MODEL_SOURCES)
	@mkdir -p $(DECODER_TB)
	$(DECODER_IVERILOG) -s lynsa_model_sweep_tb -o $@ $^

$(MODEL_BUILD)/lynsa_model_sweep: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_VERILATOR) --top-module lynsa_model_sweep_tb -Mdir $(MODEL_BUILD) -o lynsa_model_sweep $^ \
	  > $(MODEL_BUILD)/build.log 2>&1 || { tail -n 20 $(MODEL_BUILD)/build.log; exit 1; }

# Decoder's stock OpenROAD flow into build/flow, outside sign-off
.PHONY: flow lint
flow:
	bash flow/run.sh

# Decoder and model lint, each on its own
lint:
	verilator --lint-only -Wall $(DECODER_RTL)
	verilator --lint-only -Wall model/lynsa_model.sv
