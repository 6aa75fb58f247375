# MERGED EXTRACTION OF THE CORE
# The whole-amplifier benches simulate the core with its parallel fingers merged,
# about eight times faster than the finger-by-finger netlist, which the core's
# own configuration keeps.
MERGED := build/merged/khumbu_pa_core.spice

.PHONY: extract
extract: $(MERGED)

$(MERGED): build/gds/khumbu_pa_core.gds spice/khumbu_pa_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/khumbu_pa_core.toml khumbu_pa_core
	@mkdir -p $(dir $@)
	$(PYTHON) layout/merge_fingers.py build/extracted/khumbu_pa_core.spice $@
