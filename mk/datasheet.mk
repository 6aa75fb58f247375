# DATASHEET CURVES
# The constellation needs the model bench's run. Until it exists,
# DATASHEET_OPTIONS=--no-constellation leaves that plot out. OP1dB across the
# band comes from the last make crossings run, and DATASHEET_BAND= leaves it out.
DATASHEET_RUN ?= build/signoff/khumbu/spec
DATASHEET_BAND ?= build/crossings
DATASHEET_OPTIONS ?=

.PHONY: datasheet-plots
datasheet-plots: $(STAMP)
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) --out doc/datasheet \
		$(if $(DATASHEET_BAND),--band $(DATASHEET_BAND)) $(DATASHEET_OPTIONS)

# DATASHEET RESULTS TABLE AND CURVES
# Both read the last `signoff run` of each configuration, which make test leaves.
.PHONY: datasheet
datasheet: datasheet-plots
	$(PYTHON) scripts/datasheet_table.py
