XSCHEMRC := cells/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: all netlists logic model layout doc clean
all: netlists logic model layout

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

logic: build/logic/rsd_logic.vvp build/logic/rsd_logic_cells.spice

build/logic/rsd_logic.vvp: rtl/rsd_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# abc hangs without a terminal type or with a long TMPDIR
build/logic/rsd_logic_cells.v: rtl/synth.tcl rtl/rsd_logic.sv
	@mkdir -p build/logic
	TMPDIR=/tmp TERM=xterm yosys -c rtl/synth.tcl >build/logic/synth.log 2>&1 || { tail -20 build/logic/synth.log; exit 1; }

build/logic/rsd_logic_cells.spice: rtl/cells_spice.tcl build/logic/rsd_logic_cells.v
	tclsh rtl/cells_spice.tcl build/logic/rsd_logic_cells.v $@

# magic exits 0 after a script error, so the log and both cells are checked
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ota.mag build/pex/ota.spice

build/layout/ota.mag: layout/ota.tcl build/xschem/ota.spice build/xschem/cmfb.spice
	@mkdir -p build/layout
	$(MAGIC) layout/ota.tcl </dev/null >build/layout.log 2>&1
	@if grep -q 'Error\|error:' build/layout.log || [ ! -s build/layout/cmfb.mag ] || [ ! -s $@ ]; then \
	    grep -v '^Diagnostic' build/layout.log; rm -f $@; exit 1; fi

# the netlists that the benches simulate, one device per schematic device
build/pex/ota.spice: layout/extract.tcl build/layout/ota.mag
	@mkdir -p build/pex
	$(MAGIC) layout/extract.tcl </dev/null >build/pex.log 2>&1
	@if grep -q 'Error\|error:' build/pex.log || [ ! -s build/pex/cmfb.spice ] || [ ! -s $@ ]; then \
	    grep -v '^Diagnostic' build/pex.log; rm -f $@; exit 1; fi

# the real-number model around the logic's own rtl
MODEL := model/parameters.sv model/sha.sv model/subadc.sv model/mdac.sv model/flash.sv model/yanpipe.sv model/driver.sv
model: build/model/model.vvp

build/model/model.vvp: $(MODEL) rtl/rsd_logic.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL) rtl/rsd_logic.sv

# the committed picture of the drawn ota
doc: doc/ota_layout.png

doc/ota_layout.png: build/layout/ota.mag layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/ota.gds $@

clean:
	rm -rf build

.PHONY: sim test unit crossings
sim: netlists logic model layout
	signoff sim signoff/yanpipe.toml adc --corner tt

unit:
	for test in tests/*.test; do tclsh $$test || exit 1; done

test: netlists logic model layout
	tclsh tests/run.tcl

# each block's short bench at the crossing corners; outside CI, results go to doc/crossings.rst
CROSSINGS := ss_cold_rcnom,ff_hot_lowv,ss_rclow,ff_rchigh
crossings: netlists logic layout
	signoff sim crossings/crossings.toml tgate clkgen comparator dac ota_gain loop settling startup \
		--corner $(CROSSINGS) -j 4 --out build/crossings >build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status
