# BEHAVIOURAL MODEL
OPENVAF ?= openvaf
OSDI := build/model/khumbu_pa.osdi

.PHONY: model
model: $(OSDI)

$(OSDI): model/khumbu_pa.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@
