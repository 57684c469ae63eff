# ------------------------------------------------------------------------------
# model.mk  Verilog-A model, its parameters and records
# ------------------------------------------------------------------------------
MODEL_OSDI := build/models/estro.osdi

.PHONY: model

all: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): models/estro.va models/estro_params.vh
	@mkdir -p $(dir $@)
	openvaf models/estro.va -o $@
