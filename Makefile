PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF = signoff run signoff/ldo_fbpec.toml
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all gds drc lvs pex rings ties bench noise mc size test clean

all:
	$(MAGIC) scripts/build.tcl </dev/null

gds:
	LUB_VIEWS=gds $(MAGIC) scripts/build.tcl </dev/null

drc lvs pex: all
	$(SIGNOFF) --only $@

# Every bench at one corner, and the op bench over mismatch at tt, on the
# block's schematic until it is laid out
CORNER ?= tt
N ?= 30
BENCHES = op loop psrr psrr_tran noise startup step

bench: all
	for bench in $(BENCHES); do \
		signoff sim signoff/ldo_fbpec.toml $$bench --schematic --corner $(CORNER) || exit 1; \
	done

# Output noise at one corner, by part
noise: all
	signoff sim signoff/ldo_fbpec.toml noise --schematic --corner $(CORNER) --out build/noise/$(CORNER)
	tclsh scripts/noise_parts.tcl build/noise/$(CORNER)/spec/noise/$(CORNER)_en_1_iload_1m/noise_spectra.raw

mc: all
	signoff sim signoff/ldo_fbpec.toml op --schematic --corner tt --samples $(N)

# FBPEC sizing: choose R_s and the capacitors from the cell's operating
# point, rebuild them, hold the predicted node B pole against .ac, then the
# predicted improvement at 100 kHz against the block's loop
size: all
	tclsh scripts/size_fbpec.tcl choose
	$(MAGIC) scripts/build.tcl </dev/null
	tclsh scripts/size_fbpec.tcl check
	tclsh scripts/size_fbpec.tcl block

# Tap ring continuity of every cell listed in the sign-off configuration
rings:
	$(PYTHON) checks/ring_check.py --config signoff/ldo_fbpec.toml --gds-dir build/gds

# Metal hookup of the block's ptap rings and capacitor shields to VSS
TIES_GDS = build/gds/ldo_bias.gds

ties:
	$(PYTHON) checks/ties_check.py $(TIES_GDS)

# The sign-off run goes ahead even when a test fails, so one pass shows
# every result and the pending list. Each step prints its time. The closing
# count adds up the unit tests, the ring and ties check tests, one test per
# cell of make rings and one per file of make ties, and a step that stops
# before its count line adds one failure.
test:
	@status=0; passed=0; failed=0; \
	count() { \
		line=$$(grep -E "^$$2[0-9]+ passed, [0-9]+ failed$$" "$$1" | tail -n 1); \
		if [ -z "$$line" ]; then \
			echo "error: $$1 has no count line"; failed=$$((failed + 1)); status=1; return; \
		fi; \
		set -- $${line#$$2}; \
		passed=$$((passed + $$1)); failed=$$((failed + $$3)); \
		[ "$$3" -eq 0 ] || status=1; \
	}; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory all || exit 1; \
	echo "time: build $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(MAGIC) tests/run.tcl </dev/null 2>&1 | tee build/unit.log; \
	count build/unit.log ""; \
	echo "time: unit tests $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(PYTHON) tests/test_ring_check.py 2>&1 | tee build/ring_tests.log; \
	count build/ring_tests.log ""; \
	echo "time: ring check tests $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory rings 2>&1 | tee build/rings.log; \
	count build/rings.log "rings: "; \
	echo "time: rings $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(PYTHON) tests/test_ties_check.py 2>&1 | tee build/ties_tests.log; \
	count build/ties_tests.log ""; \
	echo "time: ties check tests $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory ties 2>&1 | tee build/ties.log; \
	count build/ties.log "ties: "; \
	echo "time: ties $$(($$(date +%s) - start)) s"; \
	echo "$$passed passed, $$failed failed"; \
	start=$$(date +%s); \
	$(SIGNOFF) || status=1; \
	echo "time: signoff run $$(($$(date +%s) - start)) s"; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
