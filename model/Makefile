# ===========================================================================
# Makefile: the real-number model, in Verilator and in Icarus
# ===========================================================================

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/model
RTL_DIR ?= $(ROOT)/rtl
RTL     := $(filter-out %/tiavo_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
MODEL   := $(ROOT)/model/tiavo_ring_model.sv $(ROOT)/model/tiavo_model.sv
VFLAGS  := --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD \
           -Wno-STMTDLY

.PHONY: all icarus logic logic-icarus clean
all: $(BUILD)/tiavo_model_run

$(BUILD)/tiavo_model_run: $(RTL) $(MODEL) $(ROOT)/model/tiavo_model_run.sv Makefile
	mkdir -p $(BUILD)/vl_run
	verilator $(VFLAGS) --Mdir $(BUILD)/vl_run --top-module tiavo_model_run -o tiavo_model_run \
	  $(RTL) $(MODEL) $(ROOT)/model/tiavo_model_run.sv > $(BUILD)/vl_run.log 2>&1 \
	  || { tail -30 $(BUILD)/vl_run.log; exit 1; }
	cp $(BUILD)/vl_run/tiavo_model_run $@

icarus: $(BUILD)/tiavo_model_run.vvp

$(BUILD)/tiavo_model_run.vvp: $(RTL) $(MODEL) $(ROOT)/model/tiavo_model_run.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s tiavo_model_run $(RTL) $(MODEL) $(ROOT)/model/tiavo_model_run.sv

$(BUILD)/tiavo_logic_tb: $(RTL) $(MODEL) $(ROOT)/tb/tiavo_logic_tb.sv Makefile
	mkdir -p $(BUILD)/vl_logic
	verilator $(VFLAGS) --Mdir $(BUILD)/vl_logic --top-module tiavo_logic_tb -o tiavo_logic_tb \
	  $(RTL) $(MODEL) $(ROOT)/tb/tiavo_logic_tb.sv > $(BUILD)/vl_logic.log 2>&1 \
	  || { tail -30 $(BUILD)/vl_logic.log; exit 1; }
	cp $(BUILD)/vl_logic/tiavo_logic_tb $@

logic: $(BUILD)/tiavo_logic_tb
	@cd $(BUILD) && ./tiavo_logic_tb +cases=$(ROOT)/tests/cases

# the same bench in Icarus, about a hundred times slower
logic-icarus: $(RTL) $(MODEL) $(ROOT)/tb/tiavo_logic_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/tiavo_logic_tb.vvp -s tiavo_logic_tb $(RTL) $(MODEL) \
	  $(ROOT)/tb/tiavo_logic_tb.sv
	@cd $(BUILD) && vvp -n tiavo_logic_tb.vvp +cases=$(ROOT)/tests/cases

clean:
	rm -rf $(BUILD)/vl_run $(BUILD)/vl_logic $(BUILD)/tiavo_model_run $(BUILD)/tiavo_logic_tb \
	  $(BUILD)/tiavo_model_run.vvp $(BUILD)/tiavo_logic_tb.vvp
