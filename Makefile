CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
BENCH ?= bias_start
CORNER ?= tt

.PHONY: all netlists test signoff sim crossings clean

all: netlists signoff

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist $<
	@test -s $@

test: netlists
	tclsh tests/all.tcl
	signoff run signoff/modulator.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: netlists
	signoff run signoff/modulator.toml

sim: netlists
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# slow and fast crossings outside CI; a missed row must not stop the table,
# and the old values go first, so a run that fails leaves no table
crossings: netlists
	rm -rf build/crossings
	-signoff sim crossings/crossings.toml tgate_dc ota_ac comp bias_start integ_step -j 8 --samples 0 --out build/crossings
	tclsh tools/crossings.tcl crossings/crossings.toml build/crossings/spec/values.csv > doc/crossings.rst.new
	mv doc/crossings.rst.new doc/crossings.rst

clean:
	rm -rf build
