PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

# xschem exits 1 with no netlist where HOME has no .xschem folder, and CI may give an empty HOME
ifeq ($(strip $(HOME)),)
HOME := $(CURDIR)/build/home
endif
export HOME

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists rtl layouts capture plots long-record datasheet-runs curves crossings crossing-runs test pytest signoff clean

all: netlists rtl layouts

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

layouts: $(LAYOUTS)

# each script draws one cell and writes build/layout/CELL.gds, run from the project root
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { tail -n 30 build/layout/$*.log; exit 1; }

rtl: build/rtl/ring_counter.vvp

# compiled for d_cosim (ivlng) in the counter decks
build/rtl/ring_counter.vvp: rtl/ring_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# main job: one capture at the typical corner, then the reconstructed waveform
capture: all
	signoff sim signoff/segtrace.toml capture --corner tt --out build/signoff/capture
	$(PYTHON) -m segbench.show build/signoff/capture

# datasheet plots, generated from the capture run above
plots:
	$(PYTHON) -m segbench.plots build/signoff/capture

# a long droop record from the model, with the block parameters of a capture run
RUN ?= build/signoff/capture
long-record:
	$(PYTHON) -m segbench.long_record $(RUN)

# the aperture deck with its three levels and 1 ps steps at tt, and the hv device stress
# during a capture at ff_hot, outside CI
datasheet-runs: all
	signoff sim benches/datasheet.toml aperture --corner tt --out build/signoff/aperture
	signoff sim benches/datasheet.toml stress --corner ff_hot --out build/signoff/stress

# the datasheet's curves, outside CI: bench runs two at a time into build/signoff/curves, then
# the PNGs in doc/; the aperture curve reads the run of datasheet-runs, the offset curve the
# values of a signoff run that holds the offset rows, and the layouts need KLayout's Python
OFFSET_RUN ?= build/signoff/segtrace
PYTHON_EXE ?= python3
curves: all
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m segbench.curves --aperture build/signoff/aperture --offset $(OFFSET_RUN)

# each block's shortest bench once at the range crossings that the locked corners leave out,
# two runs at a time, outside CI; a run that misses a row or fails to run makes the target fail
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_hot_wcs ss_cold_bcs ff_cold_high
CROSSING_BENCHES := track pedestal trigger stability noise delay linearity startup flatness
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)-$(corner).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) -k -j2 crossing-runs; status=$$?; grep -h "^row\|rror" $(CROSSING_LOGS) 2>/dev/null; exit $$status

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --out build/crossings/$* >$@.part 2>&1; \
	status=$$?; mv $@.part $@; cat $@; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build
