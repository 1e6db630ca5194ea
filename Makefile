# Rakline column buffer
# The circuits are hand-written netlists. signoff simulates the leaves from their drawn layouts,
# which make layout draws into build/.

SIGNOFF ?= signoff
CONFIG := signoff/rakline.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias input_stage cmp_pull cmp_push stage_loop stage_drive rcomp clamp

# crossing runs, one bench and load at a time
CROSSINGS := crossings/rakline_crossings.toml
CROSSING_CORNERS := sf_cold sf_hot fs_cold fs_hot ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high ff_hot_3v0
CROSSING_CASES := small:30p small:1n step:600p powerup:600p idle:600p static:600p transitions:30p
# the whole drawn buffer's landing falls into 30 pF, with the mismatch samples of CI
CORE_CROSSINGS := crossings/rakline_core_crossings.toml
CORE_CROSSING_CORNERS := ss_cold_rc_low ss_cold_rc_typical tt_cold_3v0

# datasheet
PYTHON ?= build/venv/bin/python3
VENV := build/venv/installed
WHOLE_RUN := build/signoff/rakline/spec
RUN_MODEL := $(WHOLE_RUN)/model/tt/model.inc

.PHONY: all sim test pending crossings clean layout layout-check triangle plots script-test

all: test

sim: layout $(DRAWN:%=build/schematic/%.spice)
	$(SIGNOFF) sim $(CONFIG) line --corner tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# pytest exits 5 when it collects nothing, which fails here like any other non-zero exit
test: pending script-test layout $(DRAWN:%=build/schematic/%.spice) build/schematic/rakline_core.spice \
		build/model/rakline.osdi
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/rakline_core.toml
	$(SIGNOFF) run signoff/rakline_leaves.toml

layout: build/layout/rakline.gds build/layout/rakline.png

build/layout/rakline.gds: layout/rakline.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rakline.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^LAYOUT WRITTEN' build/layout/magic.log || { grep -i -A2 error build/layout/magic.log; rm -f $@; exit 1; }

build/layout/rakline.png: build/layout/rakline.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# The drawn cells are checked against copies of their schematics without the estimated
# wire loads, which LVS refuses as ideal elements.
layout-check: layout $(DRAWN:%=build/schematic/%.spice) build/schematic/rakline_core.spice
	$(SIGNOFF) run signoff/rakline_leaves.toml --only drc,lvs,pex
	$(SIGNOFF) run signoff/rakline_core.toml --only drc,lvs,pex

# The whole buffer's schematic for its own configuration, the top with every leaf. The
# top's wire loads between the leaves are stripped too, since the drawn wiring stands for them.
build/schematic/rakline_core.spice: build/schematic/rakline.spice $(DRAWN:%=build/schematic/%.spice)
	cat $^ > $@

build/schematic/%.spice: schematic/%.spice
	mkdir -p build/schematic
	grep -v -i '^c' $< > $@

# A missed row exits 1 and the runs go on. Runs of one bench share a folder, so they never
# run in parallel, and an exit of 2 or more (a run that could not be made) fails the target.
crossings:
	@mkdir -p build/crossings
	@rm -f build/crossings/*.log build/crossings/figures.txt
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for case in $(CROSSING_CASES); do \
	    bench=$${case%%:*}; load=$${case#*:}; \
	    log=build/crossings/$$bench-$$load-$$corner.log; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --at cload=$$load > $$log 2>&1; \
	    code=$$?; \
	    if [ $$code -gt 1 ]; then \
	      status=1; echo "$$bench $$corner cload=$$load: no run (exit $$code), see $$log" >> build/crossings/figures.txt; \
	    fi; \
	    grep -h -e "^$$bench $$corner" -e '^row ' $$log >> build/crossings/figures.txt; \
	  done; \
	done; \
	for corner in $(CORE_CROSSING_CORNERS); do \
	  log=build/crossings/landing-30p-$$corner.log; \
	  $(SIGNOFF) sim $(CORE_CROSSINGS) landing --corner $$corner --samples 20 > $$log 2>&1; \
	  code=$$?; \
	  if [ $$code -gt 1 ]; then \
	    status=1; echo "landing $$corner: no run (exit $$code), see $$log" >> build/crossings/figures.txt; \
	  fi; \
	  grep -h -e "^landing $$corner" -e '^row ' $$log >> build/crossings/figures.txt; \
	done; \
	cat build/crossings/figures.txt; \
	exit $$status

# The plots are drawn from the folder of the last whole run, which make test writes, and
# RUN names that run in every figure.
plots: $(VENV)
	@test -d $(WHOLE_RUN) || { echo "plots: $(WHOLE_RUN) is missing; run signoff run $(CONFIG) first"; exit 1; }
	@test -n "$(RUN)" || { echo 'plots: name the run, e.g. make plots RUN="signoff run $(CONFIG), 2026-12-24, commit abc1234"'; exit 1; }
	$(PYTHON) scripts/plots.py --spec $(WHOLE_RUN) --run "$(RUN)"
	$(PYTHON) scripts/datasheet_figures.py --run "$(RUN)"

# The triangle takes the model that the last whole run fitted at tt.
triangle: build/model/rakline.osdi $(VENV)
	@test -s $(RUN_MODEL) || { echo "triangle: $(RUN_MODEL) is missing; run signoff run $(CONFIG) first"; exit 1; }
	mkdir -p build/triangle
	rm -f build/triangle/triangle.txt
	OMP_NUM_THREADS=1 ngspice -b model/triangle.sp > build/triangle/triangle.log 2>&1 || { tail -20 build/triangle/triangle.log; exit 1; }
	@! grep -i -e '^error' -e 'fatal' build/triangle/triangle.log || { echo "triangle: ngspice reported an error, see build/triangle/triangle.log"; exit 1; }
	$(PYTHON) scripts/triangle.py --model $(RUN_MODEL) --run "make triangle, $$(date +%F)"

build/model/rakline.osdi: model/rakline.va
	mkdir -p build/model
	openvaf $< -o $@

script-test: $(VENV)
	$(PYTHON) -m pytest -q tests

$(VENV):
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir numpy pytest matplotlib
	touch $@

clean:
	rm -rf build spec
