PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF = signoff run signoff/ldo_fbpec.toml

.PHONY: all gds drc lvs pex test clean

all:
	$(MAGIC) scripts/build.tcl </dev/null

gds:
	LUB_VIEWS=gds $(MAGIC) scripts/build.tcl </dev/null

drc lvs pex: all
	$(SIGNOFF) --only $@

# The sign-off run goes ahead even when a unit test fails, so one pass
# shows both results and the pending list. Each step prints its time. A
# test script that stops before its count line counts as failed.
test:
	@status=0; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory all || exit 1; \
	echo "time: build $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(MAGIC) tests/run.tcl </dev/null 2>&1 | tee build/unit.log; \
	grep -q '^[0-9]* passed, 0 failed$$' build/unit.log || status=1; \
	echo "time: unit tests $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); \
	$(SIGNOFF) || status=1; \
	echo "time: signoff run $$(($$(date +%s) - start)) s"; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
