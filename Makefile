# Rakline column buffer
# The circuits are hand-written netlists and need no build step; signoff simulates them as they are.

SIGNOFF ?= signoff
CONFIG := signoff/rakline.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias stage_loop stage_drive rcomp

.PHONY: all sim test pending clean layout layout-check

all: test

sim:
	$(SIGNOFF) sim $(CONFIG) line --corner tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pending
	$(SIGNOFF) run $(CONFIG)

layout: build/layout/rakline.gds build/layout/rakline.png

build/layout/rakline.gds: layout/rakline.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rakline.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^LAYOUT WRITTEN' build/layout/magic.log || { grep -i -A2 error build/layout/magic.log; rm -f $@; exit 1; }

build/layout/rakline.png: build/layout/rakline.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# The drawn cells are checked against copies of their schematics without the estimated
# wire loads, which LVS refuses as ideal elements.
layout-check: layout $(DRAWN:%=build/schematic/%.spice)
	$(SIGNOFF) run signoff/rakline_leaves.toml --only drc,lvs,pex

build/schematic/%.spice: schematic/%.spice
	mkdir -p build/schematic
	grep -v -i '^c' $< > $@

clean:
	rm -rf build spec
