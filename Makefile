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

.PHONY: sim test unit
sim: netlists logic
	signoff sim signoff/yanpipe.toml adc --corner tt

unit:
	tclsh tests/measure.test

test: netlists logic
	tclsh tests/run.tcl
