# REPLICA RATIO UNDER MISMATCH
.PHONY: mismatch
mismatch: $(STAMP) extract
	$(PYTHON) scripts/ratio_mismatch.py
