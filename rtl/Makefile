# ============================================================================
# rtl/Makefile : Tiavo loop logic, builds and checks
# ============================================================================
#   make cosim        d_cosim library ../build/rtl/tiavo_cosim.so, then its smoke deck
#   make icarus       manual-mode smoke bench in Icarus
#   make reset-test   Icarus reset test, fails on any unknown output
#   make lint         verilator --lint-only -Wall, must be clean
#   make synth        Yosys synthesis of tiavo_ctrl, latch check and cell count

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/rtl
SRC     := $(sort $(wildcard $(ROOT)/rtl/*.sv))
CORE    := $(filter-out %/tiavo_cosim.sv,$(SRC))
TB      := $(ROOT)/tb/tiavo_ctrl_smoke_tb.sv
# vlnggen's work folder: a capital letter in its path keeps every build on the path that
# ngspice's plain `set` would lower-case (doc/notes/rtl-cosim-path-case.md)
VL      := $(BUILD)/Vl
RESETTB := $(ROOT)/tb/tiavo_reset_tb.sv
DECK    := $(ROOT)/benches/blocks/cosim_smoke.sp

NGSPICE_SRC ?= $(abspath $(dir $(shell readlink -f $(shell command -v ngspice)))/../share/ngspice/scripts/src)
VFLAGS  := -Wall --x-assign 0 --x-initial 0 --x-initial-edge

.PHONY: all cosim cosim-smoke icarus reset-test lint synth clean
all: lint icarus reset-test cosim

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------
# The installed shim shifts an int (1 << bit) to address port bits, which is undefined for
# ports wider than 31 bits (din[32] lands in din[0]), and it frees its VerilatedContext on
# return from Cosim_setup while the model still points at it. The build compiles a patched
# copy, put first on ngspice's sourcepath by a .spiceinit in the build folder. vlnggen
# silently falls back to the installed shim when it rejects the copy, so the build checks
# which shim Verilator compiled, and then runs the smoke deck (doc/notes/rtl-cosim-stall.md).
# vlnggen names its output after the first *.v argument; with *.sv sources it writes ".so".
cosim: $(BUILD)/tiavo_cosim.so

$(BUILD)/tiavo_cosim.so: $(SRC) $(DECK) Makefile $(NGSPICE_SRC)/verilator_shim.cpp
	rm -rf $(VL) $(BUILD)/smoke $@ && mkdir -p $(VL)/shim $(BUILD)/smoke
	sed -e 's/(1 << (msb - index))/(1ULL << (msb - index))/g' -e 's/(1 << i)/(1ULL << i)/g' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $(NGSPICE_SRC)/verilator_shim.cpp > $(VL)/shim/verilator_shim.cpp
	test $$(grep -c '1ULL <<' $(VL)/shim/verilator_shim.cpp) -ge 4
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $(VL)/shim/verilator_shim.cpp
	cp $(NGSPICE_SRC)/verilator_main.cpp $(VL)/shim/
	ln -s $(NGSPICE_SRC)/ngspice $(VL)/shim/ngspice
	echo 'setcs sourcepath = ( $(VL)/shim $$sourcepath )' > $(VL)/.spiceinit
	cd $(VL) && ngspice -- vlnggen --top-module tiavo_cosim $(VFLAGS) $(SRC) \
	  < /dev/null > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $(VL)/.so || { tail -20 $(VL)/vlnggen.log; echo "cosim: no library built"; exit 1; }
	@grep -q '^verilator_shim.o: $(VL)/shim/verilator_shim.cpp' $(VL)/_obj_dir/Vlng.mk \
	  || { grep '^verilator_shim.o:' $(VL)/_obj_dir/Vlng.mk; echo "cosim: built with the wrong shim"; exit 1; }
	mv $(VL)/.so $@
	cd $(BUILD)/smoke && ngspice -b $(DECK) < /dev/null > cosim_smoke.log 2>&1 || true
	@grep -E '^[a-z_0-9]+ = |^FAIL' $(BUILD)/smoke/cosim_smoke.log || true
	@grep -q '^smoke_failures = 0$$' $(BUILD)/smoke/cosim_smoke.log \
	  || { rm -f $@; echo "cosim: the smoke deck failed, library removed (see $(BUILD)/smoke/cosim_smoke.log)"; exit 1; }
	@echo "cosim: $@"

# the smoke deck again on the library as built
cosim-smoke: $(BUILD)/tiavo_cosim.so
	cd $(BUILD)/smoke && ngspice -b $(DECK) < /dev/null > cosim_smoke.log 2>&1 || true
	@grep -E '^[a-z_0-9]+ = |^FAIL' $(BUILD)/smoke/cosim_smoke.log || true
	@grep -q '^smoke_failures = 0$$' $(BUILD)/smoke/cosim_smoke.log

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
icarus: $(BUILD)/smoke.vvp
	cd $(BUILD) && vvp -n smoke.vvp | tee smoke.log
	@tail -1 $(BUILD)/smoke.log | grep -q ' 0 failed$$'

$(BUILD)/smoke.vvp: $(SRC) $(TB)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s tiavo_ctrl_smoke_tb $(SRC) $(TB)

reset-test: $(BUILD)/reset.vvp
	cd $(BUILD) && vvp -n reset.vvp | tee reset.log
	@grep -q '^unknown_state = 0$$' $(BUILD)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/reset.log

$(BUILD)/reset.vvp: $(CORE) $(RESETTB)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s tiavo_reset_tb $(CORE) $(RESETTB)

# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------
lint:
	verilator --lint-only -Wall --top-module tiavo_ctrl $(CORE)
	verilator --lint-only -Wall --top-module tiavo_cosim $(SRC)

synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p 'read_slang $(CORE) --top tiavo_ctrl; synth -top tiavo_ctrl; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_*; stat' > /dev/null
	@grep -A40 'Printing statistics' $(BUILD)/synth.log | grep -iE 'cells|latch' | head -5

clean:
	rm -rf $(BUILD)
