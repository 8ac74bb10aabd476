# ------------------------------------------------------------------------------------------------
# logic.mk
# Loop logic co-simulation library and RTL lint
# ------------------------------------------------------------------------------------------------

LOGIC_DIR     := build/logic
LOGIC_TOP     := adpll_cosim_bytes
LOGIC_SOURCES := $(filter-out rtl/$(LOGIC_TOP).sv,$(wildcard rtl/*.sv))

.PHONY: logic rtl-lint

logic: $(LOGIC_DIR)/adpll_cosim.so

# ================================================================================================
# Co-simulation library
# ================================================================================================

# vlnggen names its output after the first .v argument, so the top is linked in as adpll_cosim.v
# and read as SystemVerilog. The -- keeps ngspice from taking Verilator options as its own.
$(LOGIC_DIR)/adpll_cosim.so: $(LOGIC_SOURCES) rtl/$(LOGIC_TOP).sv mk/logic.mk
	rm -rf $(LOGIC_DIR)/adpll_cosim_obj_dir $@
	mkdir -p $(LOGIC_DIR)
	ln -sf $(abspath rtl/$(LOGIC_TOP).sv) $(LOGIC_DIR)/adpll_cosim.v
	cd $(LOGIC_DIR) && ngspice -- vlnggen +systemverilogext+v --no-timing \
	    --top-module $(LOGIC_TOP) $(abspath $(LOGIC_SOURCES)) adpll_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(LOGIC_DIR)/vlnggen.log; echo "vlnggen failed, see $(LOGIC_DIR)/vlnggen.log"; exit 1; }

# ================================================================================================
# Lint
# ================================================================================================

rtl-lint:
	verilator --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_SOURCES) rtl/$(LOGIC_TOP).sv
	verilator --lint-only -Wall --top-module divider_control -GDIVIDER_LATENCY=0 $(LOGIC_SOURCES)
	yosys -q -p 'read_slang $(LOGIC_SOURCES) rtl/$(LOGIC_TOP).sv --top $(LOGIC_TOP); hierarchy -check -top $(LOGIC_TOP)'
