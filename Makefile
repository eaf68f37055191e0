CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
BENCH ?= bias_start
CORNER ?= tt

.PHONY: all netlists layout test signoff sim crossings clean

all: netlists signoff

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# the drawn ota: Magic places and wires it from layout/ota.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/ota.gds: layout/ota.tcl
	@mkdir -p build
	$(MAGIC) layout/ota.tcl > build/ota.magic.log 2>&1 || { cat build/ota.magic.log; exit 1; }
	@test -s $@

# the committed picture of the layout, outside CI
layout: build/ota.gds
	$(PYTHON_EXE) tools/layout_png.py build/ota.gds doc/ota_layout.png

test: netlists build/ota.gds
	tclsh tests/all.tcl
	signoff run signoff/ota.toml
	signoff run signoff/modulator.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: netlists build/ota.gds
	signoff run signoff/ota.toml
	signoff run signoff/modulator.toml

sim: netlists build/ota.gds
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# slow and fast crossings outside CI; a missed row must not stop the table,
# and the old values go first, so a run that fails leaves no table
crossings: netlists build/ota.gds
	rm -rf build/crossings
	-signoff sim crossings/crossings.toml tgate_dc ota_ac comp bias_start integ_step -j 8 --samples 0 --out build/crossings
	tclsh tools/crossings.tcl crossings/crossings.toml build/crossings/spec/values.csv > doc/crossings.rst.new
	mv doc/crossings.rst.new doc/crossings.rst

clean:
	rm -rf build
