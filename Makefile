CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
BENCH ?= bias_start
CORNER ?= tt

.PHONY: all netlists layout caps test signoff sim crossings sine records cpu plots clean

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

# wiring capacitance of the two halves, read from the extracted netlist that
# ota_ac ran on in the last `signoff run signoff/ota.toml`
OTA_EXTRACTED := build/signoff/ota/spec/ota_ac/tt/cells.spice

caps:
	tclsh tools/net_caps.tcl $(OTA_EXTRACTED)

# one and a half jobs a core (twelve on 8 cores) start the long whole-modulator runs
# earlier, so that they do not all wait for the short benches and leave cores idle at
# the end; nproc counts the cores that the run may use, so a run pinned to two cores
# gets three jobs and no bench shares its core with five others against its time-out
JOBS := $(shell echo $$(( $$(nproc) * 3 / 2 )))

test: netlists build/ota.gds
	tclsh tests/all.tcl
	signoff run signoff/ota.toml
	tclsh tools/net_caps.tcl $(OTA_EXTRACTED)
	signoff run -j $(JOBS) signoff/modulator.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: netlists build/ota.gds
	signoff run signoff/ota.toml
	signoff run -j $(JOBS) signoff/modulator.toml

sim: netlists build/ota.gds
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# slow and fast crossings outside CI; a missed row must not stop the table,
# and the old values go first, so a run that fails leaves no table
crossings: netlists build/ota.gds
	rm -rf build/crossings
	-signoff sim crossings/crossings.toml tgate_dc ota_ac comp bias_start integ_step -j 8 --samples 0 --out build/crossings
	tclsh tools/crossings.tcl crossings/crossings.toml build/crossings/spec/values.csv > doc/crossings.rst.new
	mv doc/crossings.rst.new doc/crossings.rst

# the whole modulator on transistors with a sine, about 1.5 to 2 hours of one core
# it runs only while its spectrum is missing, and mod_sine_post.tcl writes that last,
# so remove build/sine to run it again
SINE_SPECTRUM := build/sine/spec/mod_sine/tt/spectrum.txt

sine: $(SINE_SPECTRUM)

$(SINE_SPECTRUM): | netlists build/ota.gds
	rm -rf build/sine
	signoff sim records/records.toml mod_sine --samples 0 --out build/sine
	@test -s $@

# long records of the model and the data for the plots, outside CI
# the old document is moved aside first, so a run that fails leaves no stale table,
# and the new one keeps its CPU section from there
records: netlists build/ota.gds $(SINE_SPECTRUM)
	rm -rf build/records
	test ! -f doc/records.rst || mv doc/records.rst build/records.rst.old
	-signoff sim records/records.toml records ota_bode integ_step integ2_step -j 2 --samples 0 --out build/records
	tclsh tools/records_doc.tcl build/records build/sine build/records.rst.old > doc/records.rst.new || { rm -f doc/records.rst.new; exit 1; }
	mv doc/records.rst.new doc/records.rst

# CPU time of the last whole sign-off run, outside CI
# it reads the folders that make test leaves and rewrites its own section of doc/records.rst
cpu:
	tclsh tools/cpu_table.tcl --into doc/records.rst build/signoff/modulator build/signoff/ota

# numpy and matplotlib are installed by pip into a venv under build
plots: records
	rm -f doc/plots/*.png
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/python -c 'import numpy, matplotlib' 2>/dev/null || build/venv/bin/pip install numpy matplotlib
	@mkdir -p doc/plots
	build/venv/bin/python tools/plots.py build/records build/sine doc/plots

clean:
	rm -rf build
