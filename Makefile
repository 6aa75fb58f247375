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

signoff: $(STAMP) extract model
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# PYTHON PACKAGES
$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	@touch $@

clean:
	rm -rf build

include $(wildcard mk/*.mk)
