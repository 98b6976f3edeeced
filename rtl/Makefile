# Tiavo loop logic: build and checks.
#   make cosim        d_cosim library ../build/rtl/tiavo_cosim.so (ngspice vlnggen + Verilator)
#   make cosim-smoke  the library inside ngspice: benches/blocks/cosim_smoke.sp, in ../build/rtl
#   make icarus       compile all rtl/*.sv with the smoke bench (iverilog -g2012) and run it
#   make lint         verilator --lint-only -Wall, must be clean
# Tools are the ones PATH gives. No -march=native anywhere.

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/rtl
SRC     := $(sort $(wildcard $(ROOT)/rtl/*.sv))
TB      := $(ROOT)/tb/tiavo_ctrl_smoke_tb.sv
DECK    := $(ROOT)/benches/blocks/cosim_smoke.sp

# ngspice's C++ shim for Verilator models, from the installed ngspice.
NGSPICE_SRC ?= $(abspath $(dir $(shell readlink -f $(shell command -v ngspice)))/../share/ngspice/scripts/src)

.PHONY: all cosim cosim-smoke icarus lint clean
all: lint icarus cosim

# The installed shim shifts an int (1 << bit) to address port bits: for ports wider than
# 31 bits (din is 33, dout 39) that is undefined and, on x86, writes din[32] into din[0].
# The build uses a copy with 64-bit shifts, found first on ngspice's sourcepath through a
# .spiceinit in the build folder (doc/notes/rtl-cosim-wide-ports.md).
# vlnggen names its output after the first *.v argument; with *.sv sources it writes ".so".
cosim: $(BUILD)/tiavo_cosim.so

$(BUILD)/tiavo_cosim.so: $(SRC) Makefile
	rm -rf $(BUILD)/vl && mkdir -p $(BUILD)/vl/shim
	sed -e 's/(1 << (msb - index))/(1ULL << (msb - index))/g' -e 's/(1 << i)/(1ULL << i)/g' \
	    $(NGSPICE_SRC)/verilator_shim.cpp > $(BUILD)/vl/shim/verilator_shim.cpp
	test $$(grep -c '1ULL <<' $(BUILD)/vl/shim/verilator_shim.cpp) -ge 4
	cp $(NGSPICE_SRC)/verilator_main.cpp $(BUILD)/vl/shim/
	ln -s $(NGSPICE_SRC)/ngspice $(BUILD)/vl/shim/ngspice
	echo 'set sourcepath = ( $(BUILD)/vl/shim $$sourcepath )' > $(BUILD)/vl/.spiceinit
	cd $(BUILD)/vl && ngspice -- vlnggen --top-module tiavo_cosim -Wall $(SRC) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $(BUILD)/vl/.so || { tail -20 $(BUILD)/vl/vlnggen.log; echo "cosim: no library built"; exit 1; }
	mv $(BUILD)/vl/.so $@
	@echo "cosim: $@"

cosim-smoke: $(BUILD)/tiavo_cosim.so
	cd $(BUILD) && ngspice -b $(DECK) > cosim_smoke.log 2>&1
	@grep -E '^[a-z_0-9]+ = |no figures' $(BUILD)/cosim_smoke.log

icarus: $(BUILD)/smoke.vvp
	cd $(BUILD) && vvp -n smoke.vvp | tee smoke.log
	@tail -1 $(BUILD)/smoke.log | grep -q ' 0 failed$$'

$(BUILD)/smoke.vvp: $(SRC) $(TB)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s tiavo_ctrl_smoke_tb $(SRC) $(TB)

lint:
	verilator --lint-only -Wall --top-module tiavo_ctrl $(filter-out %/tiavo_cosim.sv,$(SRC))
	verilator --lint-only -Wall --top-module tiavo_cosim $(SRC)

clean:
	rm -rf $(BUILD)
