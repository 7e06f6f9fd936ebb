# ============================================================================
# Makefile : Isasigma simulation, tests and sign-off
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt

.PHONY: all sim test layout layout-png signoff check crossings clean

all: check

# ----------------------------------------------------------------------------
# Whole channel at one corner
# ----------------------------------------------------------------------------
sim:
	signoff sim signoff/isasigma.toml chain --corner $(CORNER) --out build/sim-chain -j 1
	@cat build/sim-chain/spec/chain/*/post.log 2>/dev/null || true

# ----------------------------------------------------------------------------
# Drawn TIA core
# ----------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/tia_amp.py

layout-png: layout
	$(PYTHON_EXE) layout/tia_amp_png.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------
CROSSINGS_CORNERS := ss_cold_typical_rc ff_hot_low_supply ss_cold_low_rc \
                     ff_hot_high_rc ff_cold ss_hot
CROSSINGS_BENCHES := dacspan tia_loop noise trim integ_loop startup
CROSSINGS_JOBS    ?= 4
CROSSINGS_RUN      = signoff sim benches/crossings.toml $$1 --corner $$0 \
                     --out build/crossings/$$0/$$1 -j 1 \
                     > build/crossings/$$0/$$1.log 2>&1 \
                     || { echo "$$0 $$1 failed, see build/crossings/$$0/$$1.log"; exit 1; }

# Every run is made even when one fails, and the target fails at the end.
# dsm_dc is queued last because it takes 5 to 6 minutes a corner.
crossings: layout
	@for corner in $(CROSSINGS_CORNERS); do mkdir -p build/crossings/$$corner; done
	@status=0; \
	{ for corner in $(CROSSINGS_CORNERS); do \
		for bench in $(CROSSINGS_BENCHES); do echo "$$corner $$bench"; done; \
	done; \
	for corner in $(CROSSINGS_CORNERS); do echo "$$corner dsm_dc"; done; } \
	| xargs -P $(CROSSINGS_JOBS) -L 1 sh -c '$(CROSSINGS_RUN)' || status=1; \
	grep -h -e '^row ' -e ': ' build/crossings/*/*.log; \
	exit $$status

clean:
	rm -rf build
