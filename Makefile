XSCHEMRC := cells/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: all netlists logic clean
all: netlists logic

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

logic: build/logic/rsd_logic.vvp

build/logic/rsd_logic.vvp: rtl/rsd_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build

.PHONY: sim test unit crossings
sim: netlists logic
	signoff sim signoff/yanpipe.toml adc --corner tt

unit:
	tclsh tests/measure.test

test: netlists logic
	tclsh tests/run.tcl

# each block's short bench at the crossing corners; outside CI, results go to doc/crossings.rst
CROSSINGS := ss_cold_rcnom,ff_hot_lowv,ss_rclow,ff_rchigh
crossings: netlists logic
	signoff sim crossings/crossings.toml tgate clkgen comparator dac ota_gain loop settling startup \
		--corner $(CROSSINGS) -j 4 --out build/crossings >build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status
