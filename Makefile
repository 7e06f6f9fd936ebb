# ============================================================================
# Makefile : Isasigma simulation, tests and sign-off
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt

.PHONY: all sim cal test layout layout-png datasheet signoff check crossings clean model-records model-crossings sine-records

all: check

# ----------------------------------------------------------------------------
# Whole channel at one corner
# ----------------------------------------------------------------------------
sim:
	signoff sim signoff/isasigma.toml chain --corner $(CORNER) --out build/sim-chain -j 1
	@cat build/sim-chain/spec/chain/*/post.log 2>/dev/null || true

# ----------------------------------------------------------------------------
# Calibration logic against the model, outside signoff
# ----------------------------------------------------------------------------
cal:
	mkdir -p build/cal
	SIGNOFF_DIR=build/cal $(PYTHON) benches/cal_bench.py

# ----------------------------------------------------------------------------
# Drawn TIA core
# ----------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/tia_amp.py

layout-png: layout
	$(PYTHON_EXE) layout/tia_amp_png.py

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# MODEL_RECORDS is the target that writes the model's CSV records under
# build/model. While it is empty, those records must already be there.
# DATASHEET_PLOTS picks some plots by name, all of them when empty.
MODEL_RECORDS   ?= model-records
DATASHEET_PLOTS ?=

datasheet: layout-png $(MODEL_RECORDS)
	$(PYTHON) doc/datasheet_plots.py $(DATASHEET_PLOTS)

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

# ----------------------------------------------------------------------------
# Model records, outside CI
# ----------------------------------------------------------------------------
# The sndr run at each corner leaves the block tables that its level sweep
# and the spectrum read. signoff sim exits non-zero while the sndr row is
# missed, so a run counts as made when its tables can be read.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_TABLES   = build/model/sndr_$$corner/spec/sndr/$$corner

model-records: layout
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
		echo "sndr $$corner"; \
		signoff sim signoff/isasigma.toml sndr --corner $$corner --out build/model/sndr_$$corner -j 1 \
			> build/model/sndr_$$corner.log 2>&1; \
		grep -h '^row sndr,' build/model/sndr_$$corner.log; \
		$(PYTHON) benches/sndr.py --tables $(MODEL_TABLES) --levels build/model/sndr_level_$$corner.csv || exit 1; \
	done
	$(PYTHON) benches/sndr.py --tables build/model/sndr_tt/spec/sndr/tt --spectrum build/model/spectrum_tt.csv

# SNDR at the corner crossings, gathered into build/model/sndr_crossings.csv.
# A run counts as made when it printed sndr_db, as above.
MODEL_CROSSINGS_RUN = signoff sim benches/crossings.toml sndr --corner $$0 \
                      --out build/crossings/$$0/sndr -j 1 > build/crossings/$$0/sndr.log 2>&1; \
                      grep -h "^row sndr," build/crossings/$$0/sndr.log

model-crossings: layout
	@for corner in $(CROSSINGS_CORNERS); do mkdir -p build/crossings/$$corner; done
	@mkdir -p build/model
	@for corner in $(CROSSINGS_CORNERS); do echo "$$corner"; done \
	| xargs -P $(CROSSINGS_JOBS) -L 1 sh -c '$(MODEL_CROSSINGS_RUN)'
	@echo "corner,sndr_db,sndr_without_ota_noise_db" > build/model/sndr_crossings.csv
	@status=0; for corner in $(CROSSINGS_CORNERS); do \
		log=build/crossings/$$corner/sndr/spec/sndr/$$corner/command.log; \
		sndr=$$(sed -n 's/^sndr_db = //p' $$log 2>/dev/null); \
		quiet=$$(sed -n 's/^sndr_without_ota_noise_db = //p' $$log 2>/dev/null); \
		if [ -z "$$sndr" ]; then echo "$$corner sndr gave no figure, see build/crossings/$$corner/sndr.log"; status=1; fi; \
		echo "$$corner,$$sndr,$$quiet" >> build/model/sndr_crossings.csv; \
	done; \
	cat build/model/sndr_crossings.csv; exit $$status

# ----------------------------------------------------------------------------
# Whole-channel sine records, outside CI
# ----------------------------------------------------------------------------
# Each corner takes hours on one core. Both are run, and the target fails
# at the end when either misses its row or gives no figure.
SINE_CORNERS := tt ff_hot

sine-records: layout
	@mkdir -p build/records
	@status=0; \
	for corner in $(SINE_CORNERS); do echo "$$corner"; done \
	| xargs -P 2 -I CORNER sh -c 'signoff sim benches/records.toml sine --corner CORNER \
		--out build/records/sine_CORNER -j 1 > build/records/sine_CORNER.log 2>&1' || status=1; \
	for corner in $(SINE_CORNERS); do \
		grep -h -e '^row ' build/records/sine_$$corner.log || echo "$$corner gave no row, see build/records/sine_$$corner.log"; \
		cat build/records/sine_$$corner/spec/sine/$$corner/post.log 2>/dev/null; \
	done; \
	exit $$status

clean:
	rm -rf build
