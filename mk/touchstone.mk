# TOUCHSTONE FILES OF THE SPARAM BENCH
TOUCHSTONE_JOBS ?= 3
TOUCHSTONE := build/touchstone

.PHONY: touchstone
touchstone: $(STAMP) extract
	$(SIGNOFF) sim signoff/khumbu.toml sparam -j $(TOUCHSTONE_JOBS) --out $(TOUCHSTONE)/run
	$(PYTHON) -m khumbu.touchstone $(TOUCHSTONE)/run/spec/sparam $(TOUCHSTONE)
