# TWO-TONE INTERMODULATION
# Five corners of about 5 CPU minutes each, run outside CI.
IMD3_JOBS ?= 5

.PHONY: imd3
imd3: $(STAMP) extract
	$(PYTHON) scripts/imd3.py --jobs $(IMD3_JOBS)
