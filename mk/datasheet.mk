# DATASHEET CURVES
# The constellation needs the model bench's run. Until it exists,
# DATASHEET_OPTIONS=--no-constellation leaves that plot out.
DATASHEET_RUN ?= build/signoff/khumbu/spec
DATASHEET_OPTIONS ?=

.PHONY: datasheet-plots
datasheet-plots: $(STAMP)
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) --out doc/datasheet $(DATASHEET_OPTIONS)

# DATASHEET RESULTS TABLE AND CURVES
# Both read the last `signoff run` of each configuration, which make test leaves.
.PHONY: datasheet
datasheet: datasheet-plots
	$(PYTHON) scripts/datasheet_table.py
