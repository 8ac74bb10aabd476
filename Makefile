# ------------------------------------------------------------------------------------------------
# Makefile
# Build, bench and test targets of wilfrac-adpll
# ------------------------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/adpll.toml
LOOP_RUN = build/signoff/adpll.sim.loop/spec/loop/tt/loop

.PHONY: all top test pytest signoff loop dco-sweep clean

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
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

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

clean:
	rm -rf build
