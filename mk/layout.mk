# DRAWN POWER CORE
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-picture
layout: build/gds/khumbu_pa_core.gds

build/gds/khumbu_pa_core.gds: layout/khumbu_pa_core.py
	$(PYTHON_EXE) layout/khumbu_pa_core.py $@

# The picture in doc/ is committed, so it is remade only on request.
layout-picture:
	$(PYTHON_EXE) layout/khumbu_pa_core.py build/gds/khumbu_pa_core.gds doc/khumbu_pa_core.png
