# CROSSINGS AND SUPPLY SEQUENCES
CROSSINGS_JOBS ?= 6

.PHONY: crossings
crossings: $(STAMP)
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)
