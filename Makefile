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

signoff: cosim
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff_$$(basename $$c .toml).log; \
	done

pending:
	@echo "== signoff/pending (every row not met and every part not built yet)"
	@cat signoff/pending

test: measure-tests icarus signoff pending

clean:
	rm -rf build
