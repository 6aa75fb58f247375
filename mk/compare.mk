# SCHEMATIC AGAINST EXTRACTED CORE
.PHONY: compare
compare: $(STAMP) extract
	$(PYTHON) scripts/extraction_compare.py
