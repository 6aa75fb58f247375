PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/deps.stamp

.PHONY: all test unit signoff clean

# WHOLE AMPLIFIER AT TT
all: $(STAMP) extract
	$(SIGNOFF) sim signoff/khumbu.toml chain --corner tt
	$(SIGNOFF) sim signoff/khumbu.toml compress --corner tt

test: unit signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests --junitxml=build/pytest.xml

# The configurations run side by side, each on every core, and their logs are
# printed whole one after the other once all have ended.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: $(STAMP) extract model
	@mkdir -p build/signoff-logs && rm -f build/signoff-logs/*.status build/signoff-logs/*.log
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/signoff-logs/$$name.log 2>&1; \
		  echo $$? > build/signoff-logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/signoff-logs/$$name.log; \
		code=$$(cat build/signoff-logs/$$name.status 2>/dev/null || echo missing); \
		[ "$$code" = 0 ] || { echo "signoff run $$config exited $$code"; status=1; }; \
	done; exit $$status

# PYTHON PACKAGES
$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	@touch $@

clean:
	rm -rf build

include $(wildcard mk/*.mk)
