LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_RTL         := rtl/yucca_divider.sv rtl/yucca_logic.sv
LOGIC_COSIM_DIR   := build/cosim
LOGIC_BENCH_DIR   := build/logic
LOGIC_SHIM_SOURCE ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
LOGIC_JOBS        ?= 2
NGSPICE           ?= ngspice
VERILATOR         ?= verilator
IVERILOG          ?= iverilog
VVP               ?= vvp

.PHONY: cosim logic-bench logic-lint reset-bench bits-dump

cosim: $(LOGIC_COSIM_DIR)/yucca_cosim.so $(LOGIC_COSIM_DIR)/cal_cosim.so $(LOGIC_COSIM_DIR)/wake_cosim.so \
  $(LOGIC_COSIM_DIR)/hold_cosim.so $(LOGIC_COSIM_DIR)/pair_cosim.so

# COSIM LIBRARIES
# vlnggen takes its C++ shim from ./src before its own. The copy made here has 64-bit bit masks:
# the installed shim shifts a 32-bit 1, which garbles output bits from 31 up (cal_cosim has 41).
# vlnggen also names the library after its first .v argument, so each top goes in as a .v copy,
# renamed to the library's name; a third argument passes the top's parameters.
$(LOGIC_COSIM_DIR)/src/verilator_shim.cpp: $(LOGIC_SHIM_SOURCE)/verilator_shim.cpp
	rm -rf $(LOGIC_COSIM_DIR)/src
	mkdir -p $(LOGIC_COSIM_DIR)/src
	cp -r $(LOGIC_SHIM_SOURCE)/ngspice $(LOGIC_SHIM_SOURCE)/verilator_main.cpp $(LOGIC_COSIM_DIR)/src/
	sed 's/(1 << /((uint64_t)1 << /g' $< > $@

define logic_cosim_library
$(LOGIC_COSIM_DIR)/$(1).so: $(2) $(LOGIC_RTL) $(LOGIC_COSIM_DIR)/src/verilator_shim.cpp
	rm -rf $(LOGIC_COSIM_DIR)/$(1)_obj_dir $(LOGIC_COSIM_DIR)/$(1).so
	sed '1s/^module [a-z_]*/module $(1)/' $(2) > $(LOGIC_COSIM_DIR)/$(1).v
	cd $(LOGIC_COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module $(1) $(3) $(1).v \
	  $(addprefix ../../,$(LOGIC_RTL)) > $(1).log 2>&1 || (tail -20 $(1).log; false)
	test -f $$@ || (tail -20 $(LOGIC_COSIM_DIR)/$(1).log; false)
endef

$(eval $(call logic_cosim_library,yucca_cosim,rtl/yucca_cosim.sv))
$(eval $(call logic_cosim_library,cal_cosim,benches/cal_stim.sv))
$(eval $(call logic_cosim_library,wake_cosim,benches/wake_stim.sv))
$(eval $(call logic_cosim_library,hold_cosim,benches/hold_stim.sv))
$(eval $(call logic_cosim_library,pair_cosim,benches/pair_stim.sv))

# LOGIC BENCH
$(LOGIC_BENCH_DIR)/logic_tb: benches/logic_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BENCH_DIR)
	$(VERILATOR) --binary --timing -j $(LOGIC_JOBS) -Wno-fatal --top-module logic_tb \
	  --Mdir $(LOGIC_BENCH_DIR)/obj -o ../logic_tb benches/logic_tb.sv $(LOGIC_RTL) \
	  > $(LOGIC_BENCH_DIR)/verilator.log 2>&1 || (tail -30 $(LOGIC_BENCH_DIR)/verilator.log; false)

logic-bench: $(LOGIC_BENCH_DIR)/logic_tb
	$(LOGIC_BENCH_DIR)/logic_tb +verilator+quiet

# RESET TEST
# Icarus, not Verilator: x and z are kept, so an output that reset leaves unknown shows as such
$(LOGIC_BENCH_DIR)/reset_tb: benches/reset_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BENCH_DIR)
	$(IVERILOG) -g2012 -o $@ benches/reset_tb.sv $(LOGIC_RTL) > $(LOGIC_BENCH_DIR)/iverilog.log 2>&1 \
	  || (tail -30 $(LOGIC_BENCH_DIR)/iverilog.log; false)

reset-bench: $(LOGIC_BENCH_DIR)/reset_tb
	$(VVP) -n $(LOGIC_BENCH_DIR)/reset_tb

# BIT DUMP
# each code's frame at a few loaded radices, and the logic's own search against an ideal DAC, for the
# model's tests; written to a temporary name first, so a stopped run leaves no partial dump
$(LOGIC_BENCH_DIR)/bits_tb: tests/bits_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BENCH_DIR)
	$(IVERILOG) -g2012 -o $@ tests/bits_tb.sv $(LOGIC_RTL) > $(LOGIC_BENCH_DIR)/bits_iverilog.log 2>&1 \
	  || (tail -30 $(LOGIC_BENCH_DIR)/bits_iverilog.log; false)

$(LOGIC_BENCH_DIR)/bits.txt: $(LOGIC_BENCH_DIR)/bits_tb
	rm -f $@ $@.part
	$(VVP) -n $< +out=$@.part
	mv $@.part $@

bits-dump: $(LOGIC_BENCH_DIR)/bits.txt

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module yucca_cosim rtl/yucca_cosim.sv $(LOGIC_RTL)

# an include must not take over the including Makefile's default goal
.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
