# Tiavo: build the logic for ngspice, run the loop, run the tests and the sign-off.
#   make loop          builds the logic's d_cosim library and runs the transistor loop at
#                      CORNER (default typical), printing its figures
#   make test          measurement tests, the logic's smoke bench in Icarus, then
#                      `signoff run` on each configuration in signoff/, and signoff/pending
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
CORNER ?= tt_025C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim icarus loop test measure-tests signoff pending clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

icarus:
	$(MAKE) -C rtl icarus

loop: cosim
	python3 benches/loop.py --corner $(CORNER)

measure-tests:
	python3 -m pytest -q tests

# every configuration runs whole; the pending list is printed whatever the verdicts, and the
# target fails when any verdict is FAIL or ERROR (signoff's exit code)
signoff: cosim
	@mkdir -p build; rc=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  r=0; signoff run $$c > >(tee build/signoff_$$(basename $$c .toml).log) 2>&1 || r=$$?; \
	  [ $$r -eq 0 ] || rc=$$r; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$rc

pending:
	@echo "== signoff/pending (every row not met and every part not built yet)"
	@cat signoff/pending

test: measure-tests icarus signoff

clean:
	rm -rf build
