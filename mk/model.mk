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

# the model rig's tests run the compiled model
test: model

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
MODEL_RECORDS := records/model.toml
MODEL_OUT     := build/records/model
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model-params model-records tester-records

# the shared header from the tt fit
model-params: $(BUILT) | $(PYENV)
	@mkdir -p $(MODEL_OUT)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_OUT)/params > $(MODEL_OUT)/params.log 2>&1
	$(PYTHON) -m estro.modelparams $(MODEL_OUT)/params/spec/model/tt/fit.json \
	  $$(git rev-parse --short HEAD) > models/estro_params.vh
	$(MAKE) model

# trip against level, code, temperature and ramp rate, by corner
model-records: $(BUILT)
	@mkdir -p $(MODEL_OUT)
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(MODEL_RECORDS) modelrecords --corner $$corner --out $(MODEL_OUT)/run_$$corner \
	    > $(MODEL_OUT)/records_$$corner.log 2>&1; \
	  echo "== $$corner"; grep -E "^(modelrecords|row) " $(MODEL_OUT)/records_$$corner.log; \
	done

# the 27 C trim search on the model and on the transistors, by corner
tester-records: $(BUILT)
	@mkdir -p $(MODEL_OUT)
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(MODEL_RECORDS) testerrecords --corner $$corner --out $(MODEL_OUT)/tester_$$corner \
	    > $(MODEL_OUT)/tester_$$corner.log 2>&1; \
	  echo "== $$corner"; grep -E "^(testerrecords|row) " $(MODEL_OUT)/tester_$$corner.log; \
	done
	@cat $(MODEL_OUT)/*_tester.csv
