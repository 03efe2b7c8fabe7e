PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists rtl capture test signoff clean

all: netlists rtl

rtl: build/rtl/ring_counter.vvp

# compiled for d_cosim (ivlng) in the counter decks
build/rtl/ring_counter.vvp: rtl/ring_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

clean:
	rm -rf build
