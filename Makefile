# Rakline column buffer
# The circuits are hand-written netlists and need no build step; signoff simulates them as they are.

SIGNOFF ?= signoff
CONFIG := signoff/rakline.toml

.PHONY: all sim test pending clean

all: test

sim:
	$(SIGNOFF) sim $(CONFIG) line --corner tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
