PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SEQUENCER := build/sequencer/sequencer.spice

export PDK_ROOT PDK

.PHONY: all netlists sequencer system test pytest signoff clean

all: netlists sequencer

netlists: $(NETLISTS)

# xschem wants a writable $HOME/.xschem, so it gets one inside build/
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv scripts/synth_sequencer.ys scripts/verilog_to_spice.py
	@mkdir -p build/sequencer
	HD_LIB=$(HD_LIB) yosys -q -l build/sequencer/yosys.log -s scripts/synth_sequencer.ys
	$(PYTHON) scripts/verilog_to_spice.py build/sequencer/sequencer.json $(HD_SPICE) $(HD_LIB) $@

# main job: the whole receive path at the typical corner
system: all
	signoff sim signoff/areta.toml system --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/areta.toml

test: all pytest signoff

clean:
	rm -rf build
