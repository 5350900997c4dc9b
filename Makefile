PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SEQUENCER := build/sequencer/sequencer.spice
DRAWN := $(basename $(notdir $(filter-out layout/extract.tcl,$(wildcard layout/*.tcl))))
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
EXTRACTED := $(patsubst %,build/pex/%.spice,$(DRAWN))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT PDK

.PHONY: all netlists sequencer layout pex layout_picture system test pytest signoff clean matrix variants plots aline

all: netlists sequencer layout pex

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

layout: $(LAYOUTS)

# Magic goes on after a Tcl error, so a layout only counts if the script got to its end
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*, see build/layout/$*.log"; exit 1; }

# simulation netlists of the drawn cells, capacitance only, fingers merged
pex: $(EXTRACTED)

build/pex/%.raw.spice: build/layout/%.gds layout/extract.tcl
	@mkdir -p build/pex
	@rm -f $@
	cd build/pex && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no extraction for $*, see build/pex/$*.log"; exit 1; }

build/pex/%.spice: build/pex/%.raw.spice build/xschem/%.spice scripts/pex_netlist.py
	$(PYTHON) scripts/pex_netlist.py $* $< build/xschem/$*.spice $@

layout_picture: doc/preamp_core.png

doc/preamp_core.png: scripts/render_layout.py $(LAYOUTS)
	$(PYTHON_EXE) scripts/render_layout.py $@ $(LAYOUTS)

# main job: the whole receive path at the typical corner
system: all
	signoff sim signoff/areta.toml system --corner tt --samples 0

# A-line echo records from the model at tt. The model bench leaves its parameters in its run folder.
MODEL_TT := build/signoff/areta.sim.model/spec/model/tt/model.json

aline: all
	signoff sim signoff/areta.toml model --corner tt --samples 0
	@mkdir -p doc/records
	@printf '# A-line records\n\nWritten by `make aline` through scripts/record.py, do not edit. Echo SNR of point reflectors from 1 to 15 cm at each gain code, from the model at tt, as the samples of a 40 MS/s ADC with the noise of the whole bandwidth folded in and its quantisation noise added; the records themselves are in build/aline/.\n\n' > doc/records/aline.md
	$(PYTHON) scripts/record.py doc/records/aline.md -- $(PYTHON) scripts/aline.py $(MODEL_TT) build/aline doc/aline.png

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, even after one has failed
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all pytest signoff

# RECORDED SWEEPS
# Too long for CI. Every run, its command and its output go to a file under doc/records/, failed
# runs too, and the target fails if any run failed.
SWEEPS := signoff sim sweeps/sweeps.toml
RECORD := $(PYTHON) scripts/record.py
SWEEP_CORES ?= 2

matrix: all
	@mkdir -p doc/records
	@printf '# Gain and bandwidth matrix\n\nWritten by `make matrix` through scripts/record.py, do not edit. Small-signal gain at 5 MHz and the upper -3 dB bandwidth at each code (0 for 32 dB, 1 for 26 dB, 2 for 22.5 dB, 3 for 20 dB), source in series with 2.5 nF, through the switch, into 2 pF, extracted core.\n\n' > doc/records/matrix.md
	@status=0; for corner in tt slow_cold fast_hot; do \
	    $(RECORD) doc/records/matrix.md -- $(SWEEPS) matrix --corner $$corner --samples 0 -j $(SWEEP_CORES) \
	        --at code=0,1,2,3 --at temp=0,85 || status=1; \
	done; exit $$status

variants: all
	@mkdir -p doc/records
	@printf '# Whole-circuit variants\n\nWritten by `make variants` through scripts/record.py, do not edit. TX_EN in SETTLE at tt; PD raised 5 ns before and 5 ns after TX_EN falls at slow_cold; a 5 ns PD pulse 10 ns after TX_EN falls at slow_cold; TX_EN falling 0.1 ns before, at and 0.1 ns after a rising clock edge at slow_cold; a 60 mV echo source for 1 us at 32 dB at tt (overload).\n\n' > doc/records/variants.md
	@status=0; \
	$(RECORD) doc/records/variants.md -- $(SWEEPS) system_variant --corner tt --samples 0 --at tx_start=8.625e-7 || status=1; \
	$(RECORD) doc/records/variants.md -- $(SWEEPS) system_variant --corner slow_cold --samples 0 -j $(SWEEP_CORES) \
	    --at pd_rise=2.3575e-6,2.3675e-6 || status=1; \
	$(RECORD) doc/records/variants.md -- $(SWEEPS) system_variant --corner slow_cold --samples 0 \
	    --at pd_rise=2.3715e-6 --at pd_width=5e-9 || status=1; \
	$(RECORD) doc/records/variants.md -- $(SWEEPS) system_variant --corner slow_cold --samples 0 -j $(SWEEP_CORES) \
	    --at tx_start=1.6259e-6,1.626e-6,1.6261e-6 || status=1; \
	$(RECORD) doc/records/variants.md -- $(SWEEPS) overload --corner tt --samples 0 || status=1; \
	exit $$status

# DATASHEET PLOTS
# from runs at tt; the whole-circuit run takes about ten minutes
plots: all
	$(SWEEPS) matrix --corner tt --samples 0 -j $(SWEEP_CORES) --at code=0,1,2,3 --out build/plots/matrix
	signoff sim signoff/areta.toml noise --corner tt --samples 0 --out build/plots/noise
	signoff sim signoff/areta.toml system --corner tt --samples 0 --out build/plots/system
	$(PYTHON) scripts/datasheet_plots.py build/plots doc

clean:
	rm -rf build
