# COMPRESS AND IDLE UNDER MISMATCH
# 20 samples at each of the five corners, about two CPU hours, run outside CI.
# The tt idle samples also give the replica ratio's split.
MISMATCH_JOBS ?= $(shell nproc)

.PHONY: mismatch
mismatch: $(STAMP) extract
	$(PYTHON) scripts/mismatch.py --jobs $(MISMATCH_JOBS)
