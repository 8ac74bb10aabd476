# ------------------------------------------------------------------------------------------------
# logic.mk
# Loop logic co-simulation library and RTL lint
# ------------------------------------------------------------------------------------------------

LOGIC_DIR     := build/logic
LOGIC_TOP     := adpll_cosim_bytes
LOGIC_SOURCES := $(filter-out rtl/$(LOGIC_TOP).sv,$(wildcard rtl/*.sv))
SHIM_DIR      := $(LOGIC_DIR)/shim
SHIM_PATCH    := cosim/shim/verilator_shim.patch
NGSPICE_BIN   := $(realpath $(shell command -v ngspice))
NGSPICE_SHARE := $(abspath $(dir $(NGSPICE_BIN))../share/ngspice/scripts)

.PHONY: logic rtl-lint

logic: $(LOGIC_DIR)/adpll_cosim.so

# ================================================================================================
# Patched Verilator shim
# ================================================================================================

# ngspice's own shim is copied from its installation and patched here, and vlnggen takes it from
# the first sourcepath entry that holds one. The spiceinit written last marks a complete copy.
$(SHIM_DIR)/spiceinit: $(SHIM_PATCH) mk/logic.mk
	@test -n "$(NGSPICE_BIN)" || { echo "ngspice not found on PATH"; exit 1; }
	@test -f $(NGSPICE_SHARE)/src/verilator_shim.cpp || \
	    { echo "no Verilator shim source in $(NGSPICE_SHARE)/src"; exit 1; }
	rm -rf $(SHIM_DIR)
	mkdir -p $(SHIM_DIR)
	cp -R $(NGSPICE_SHARE)/src/. $(SHIM_DIR)/
	patch -d $(SHIM_DIR) -p1 --forward --fuzz=0 --no-backup-if-mismatch < $(SHIM_PATCH) || \
	    { rm -rf $(SHIM_DIR); echo "$(SHIM_PATCH) does not apply to $(NGSPICE_SHARE)/src"; exit 1; }
	printf 'set num_threads=1\nset sourcepath = ( %s %s )\n' $(abspath $(SHIM_DIR)) $(NGSPICE_SHARE) > $@

# ================================================================================================
# Co-simulation library
# ================================================================================================

# vlnggen names its output after the first .v argument. The top is linked in as adpll_cosim.v
# and read as SystemVerilog. The -- keeps ngspice from taking Verilator options as its own.
$(LOGIC_DIR)/adpll_cosim.so: $(LOGIC_SOURCES) rtl/$(LOGIC_TOP).sv mk/logic.mk $(SHIM_DIR)/spiceinit
	rm -rf $(LOGIC_DIR)/adpll_cosim_obj_dir $@
	mkdir -p $(LOGIC_DIR)
	cp $(SHIM_DIR)/spiceinit $(LOGIC_DIR)/.spiceinit
	ln -sf $(abspath rtl/$(LOGIC_TOP).sv) $(LOGIC_DIR)/adpll_cosim.v
	cd $(LOGIC_DIR) && ngspice -- vlnggen +systemverilogext+v --no-timing \
	    --top-module $(LOGIC_TOP) $(abspath $(LOGIC_SOURCES)) adpll_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(LOGIC_DIR)/vlnggen.log; echo "vlnggen failed, see $(LOGIC_DIR)/vlnggen.log"; exit 1; }
	@grep -q -- '-I$(abspath $(SHIM_DIR)) ' $(LOGIC_DIR)/vlnggen.log || \
	    { rm -f $@; echo "vlnggen did not take the shim in $(SHIM_DIR)"; exit 1; }

# ================================================================================================
# Lint
# ================================================================================================

rtl-lint:
	verilator --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_SOURCES) rtl/$(LOGIC_TOP).sv
	verilator --lint-only -Wall --top-module divider_control -GDIVIDER_LATENCY=0 $(LOGIC_SOURCES)
	yosys -q -p 'read_slang $(LOGIC_SOURCES) rtl/$(LOGIC_TOP).sv --top $(LOGIC_TOP); hierarchy -check -top $(LOGIC_TOP)'
