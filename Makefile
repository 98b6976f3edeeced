# ============================================================================
# Makefile : set-up, the model at typical, tests and sign-off
# ============================================================================
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
CORNER ?= tt_025C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PIP := python3 -m pip install -q --disable-pip-version-check
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

.PHONY: all setup run model cosim icarus reset-test logic loop supply-step bias-step \
        bias-kick-long test \
        measure-tests signoff pending crossings layout det-check flow clean

all: cosim model

# pinned Python packages, in both commands
setup:
	$(PIP) -r requirements.txt

# main job: the model from reset through calibration, lock and spread at typical, on the
# typical parameter set of tests/cases (a recorded model-bench run of the block decks)
run: setup model
	python3 benches/model.py --params tests/cases/model_tt.txt --corner tt_025C_1v80

model:
	$(MAKE) -s -C model

cosim:
	$(MAKE) -C rtl cosim

icarus:
	$(MAKE) -C rtl icarus

reset-test:
	$(MAKE) -C rtl reset-test

logic: model
	bash benches/logic.sh

# the loop bench at CORNER: the model run and the transistor run (about an hour of CPU)
loop: setup cosim model layout
	python3 benches/loop.py --corner $(CORNER)

# the transistor loop at typical in integer mode through a 50 mV step of both supplies,
# down and up, two runs side by side (about 32 minutes, runs SS); results in build/supply_step_*.out
supply-step: setup cosim layout
	@mkdir -p build; \
	python3 benches/loop.py --corner tt_025C_1v80 --tag supply_dn --supply-step -0.05 \
	  > build/supply_step_dn.out 2>&1 & p1=$$!; \
	python3 benches/loop.py --corner tt_025C_1v80 --tag supply_up --supply-step 0.05 \
	  > build/supply_step_up.out 2>&1 & p2=$$!; \
	r=0; wait $$p1 || r=1; wait $$p2 || r=1; \
	cat build/supply_step_dn.out build/supply_step_up.out; exit $$r

# the filtered bias after one-code steps across 512 and across a 64-code carry, fast low, at
# the three corners, two runs at a time (about 6 minutes of CPU each, outside CI); the figures
# go to build/blocks/bias_step_CORNER/run.log
bias-step: layout
	@printf '%s\n' tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89 | \
	  xargs -P 2 -I{} bash benches/blocks/run.sh benches/blocks/bias_step.sp {}

# the model's two-state bias kick against one 40 us ring-and-bias run of the carry step at
# typical (about three hours of CPU, outside CI), beside the kick and bias decks run in the
# same folder for the model's share; the figures go to build/kick_long.out
bias-kick-long: layout
	@mkdir -p build; python3 benches/kick_long.py --corner tt_025C_1v80 | tee build/kick_long.out

# the detector's alignment at typical, det_align.sp alone against the specification's limit
# (about a minute); the own test that judges the refbuf_lead_unit fault
det-check:
	python3 benches/det_check.py --corner tt_025C_1v80

# tiavo_ctrl through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners,
# with its power at typical on the logic bench's lock and spread cases (two cores)
flow:
	bash flow/run.sh

measure-tests:
	python3 -m pytest -q tests

# every configuration runs whole, side by side (the analog one is short and would otherwise
# wait for the long one); each log is printed once both have ended, then the pending list
# whatever the verdicts, and the target fails when any verdict is FAIL or ERROR (signoff's
# exit code)
signoff: cosim model layout
	@mkdir -p build; pids=(); \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); rm -f build/signoff_$$n.rc; \
	  { r=0; signoff run $$c > build/signoff_$$n.log 2>&1 || r=$$?; echo $$r > build/signoff_$$n.rc; } & \
	  pids+=($$!); \
	done; \
	wait "$${pids[@]}"; rc=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff_$$n.log; \
	  r=$$(cat build/signoff_$$n.rc 2>/dev/null || echo 2); [ "$$r" -eq 0 ] || rc=$$r; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$rc

pending:
	@echo "== signoff/pending (every row not met and every part not built yet)"
	@cat signoff/pending

# each block's shortest deck at the four corner crossings, two runs at a time, outside CI
# (about 30 minutes); figures and failures go to build/crossings/summary.txt
crossings: layout
	bash benches/crossings.sh

# ring layout in batch Magic: GDS, Magic views, the full DRC count, the bounding box and
# the extracted netlist in build/layout, Netgen LVS against the schematic, then the flat
# merged extraction with capacitance (tiavo_ring_merged.spice) and its LVS with the
# capacitors left out, as Netgen would count them as devices. The '#' that ends Magic's
# names of unlabelled nets is dropped, as ngspice's wrnodev leaves such nodes out of the
# loop bench's starting state. The
# schematic's inline $$ comments are stripped first, as Netgen reads them as device
# properties, and so are the cw_ wire estimates, which the extraction replaces.
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tiavo_ring.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@grep -E "^(DRC errors|Bounding box)" build/layout/magic.log
	sed -e 's/ *\$$ .*//' -e '/^cw_/d' spice/tiavo_ring.sp > build/layout/tiavo_ring_ref.sp
	cd build/layout && netgen -batch lvs "tiavo_ring.spice tiavo_ring" \
	  "tiavo_ring_ref.sp tiavo_ring" $(NETGEN_SETUP) lvs.out > netgen.log 2>&1
	@grep -A1 "^Final result" build/layout/lvs.out
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tiavo_ring_merged.tcl \
	  < /dev/null > merged.log 2>&1
	sed -i -e 's/#\([ )]\|$$\)/\1/g' build/layout/tiavo_ring_merged.spice
	sed -e '/^C/d' build/layout/tiavo_ring_merged.spice > build/layout/tiavo_ring_merged_nocap.sp
	cd build/layout && netgen -batch lvs "tiavo_ring_merged_nocap.sp tiavo_ring" \
	  "tiavo_ring_ref.sp tiavo_ring" $(NETGEN_SETUP) lvs_merged.out > netgen_merged.log 2>&1
	@grep -A1 "^Final result" build/layout/lvs_merged.out

test: setup measure-tests icarus reset-test logic signoff

clean:
	rm -rf build
