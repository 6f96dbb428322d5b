XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CELLS := ztc_opamp ztc_loop ztc_mirror startup trim_ladder powerdown
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec

include mk/ztc.mk

# block testbenches, each against its cell netlisted as a plain subcircuit
BLOCKS := powerdown trim_ladder

.PHONY: blocks
blocks: $(BLOCKS:%=build/blocks/%.log)

build/blocks/%.log: benches/blocks/%_tb.sp cells/%.sch
	@mkdir -p build/blocks $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/blocks -N $*.spice cells/$*.sch
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$< > $*.log 2>&1
	@! grep -E '^(Error|.*Timestep too small)' $@

# latch-up tie distance and wide-metal spacing of the core layout
.PHONY: layout-rules
layout-rules:
	python3 -m measure.layout_rules build/gds/cobble_core.gds --cell cobble_core
