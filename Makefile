# the kit and the tools, checked before anything starts so that a missing one is named
KIT_GOALS := $(filter-out clean test python-packages plots datasheet-table,$(or $(MAKECMDGOALS),all))
ifneq ($(KIT_GOALS),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds the kit ihp-sg13g2, for example make PDK_ROOT=/opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc),)
$(error the kit ihp-sg13g2 is not under PDK_ROOT=$(PDK_ROOT): no $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc)
endif
NEEDED_TOOLS := xschem ngspice magic openvaf python3 $(if $(filter signoff crossings trim-range,$(KIT_GOALS)),signoff)
MISSING_TOOLS := $(foreach tool,$(NEEDED_TOOLS),$(if $(shell command -v $(tool)),,$(tool)))
ifneq ($(strip $(MISSING_TOOLS)),)
$(error missing tools on PATH: $(MISSING_TOOLS))
endif
endif

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CELLS := ztc_opamp ztc_loop ztc_mirror startup trim_ladder powerdown
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists model python-packages test signoff clean

all: netlists gds model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# behavioural model, compiled for ngspice's pre_osdi
model: build/model/cobble_bias.osdi

build/model/cobble_bias.osdi: model/cobble_bias.va
	@mkdir -p build/model
	openvaf $< -o $@

# pinned python packages, into the python3 on PATH that the benches and tests call
python-packages:
	@python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt \
	  || { echo "pip could not install requirements.txt into $$(python3 -c 'import sys; print(sys.prefix)')"; exit 1; }

layout-rules plots datasheet-table ztc crossings trim-range: python-packages

test: python-packages
	python3 -m pytest -q tests

signoff: python-packages netlists gds model
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec

include mk/ztc.mk
include mk/crossings.mk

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

# core layout from its Magic script, its LVS netlist and a picture of it
CORE_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := ztc_opamp ztc_loop ztc_mirror
PYTHON_EXE ?= python3

.PHONY: gds layout-png
gds: build/gds/cobble_core.gds
netlists: build/cells/cobble_core.spice

build/gds/cobble_core.gds: layout/cobble_core.tcl layout/core_gds.py
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(CORE_MAGICRC) layout/cobble_core.tcl > build/gds/cobble_core.log 2>&1 || { tail build/gds/cobble_core.log; exit 1; }
	@grep -E '^cobble_core: ' build/gds/cobble_core.log || { tail build/gds/cobble_core.log; exit 1; }
	$(PYTHON_EXE) layout/core_gds.py extblock $@

# leaf netlists with their subcircuit lines restored, then the hand-written level above
build/cells/cobble_core.spice: $(CORE_LEAVES:%=build/cells/%.spice) spice/cobble_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

layout-png: doc/layout_cobble_core.png

doc/layout_cobble_core.png: build/gds/cobble_core.gds layout/core_gds.py
	$(PYTHON_EXE) layout/core_gds.py picture $< $@
include mk/datasheet.mk
