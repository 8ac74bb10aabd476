# ------------------------------------------------------------------------------------------------
# Makefile
# Build, bench and test targets of wilfrac-adpll
# ------------------------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/adpll.toml
LOOP_RUN = build/signoff/adpll.sim.loop/spec/loop/tt/loop

.PHONY: all top test pytest signoff loop loop-corners tdc-block clean

all: logic top

include mk/logic.mk

# ------------------------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------------------------

top: circuits/adpll_top.sp benches/behavioural/blocks.sp

circuits/adpll_top.sp: scripts/gen_top.py
	$(PYTHON) scripts/gen_top.py $@

benches/behavioural/blocks.sp: benches/behavioural/gen_blocks.py
	$(PYTHON) benches/behavioural/gen_blocks.py

# ------------------------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------------------------

test: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	    echo "pytest took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG); status=$$?; \
	    echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------------------------
# Main job: the typical loop at 4.15625 GHz
# ------------------------------------------------------------------------------------------------

loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png

# ------------------------------------------------------------------------------------------------
# Longer sweeps, outside CI
# ------------------------------------------------------------------------------------------------

# Whole transistor loop at the slow and fast corners, the two in parallel
loop-corners: all
	$(PYTHON) scripts/run_corner.py loop ss & first=$$!; \
	    $(PYTHON) scripts/run_corner.py loop ff; second=$$?; wait $$first && test $$second = 0

# TDC decisions over a swept reference phase, about 19 CPU minutes a corner
tdc-block:
	for corner in tt ss ff; do $(PYTHON) benches/tdc_block.py --corner $$corner || exit 1; done

clean:
	rm -rf build
