# ------------------------------------------------------------------------------
# records.mk  Corner crossings and ramp-rate records
# ------------------------------------------------------------------------------
RECORDS     := records/crossings.toml
RECORDS_OUT := build/records
CROSS_HIGH  := sf fs ss_cold_passive_low ff_hot_passive_high
CROSS_LOW   := ss_cold_low ff_hot_low
CROSS_SHORT := iq coldset loop pdexit hyst

.PHONY: crossings slow-ramp

# Each block's shortest bench at each crossing, then the low-supply run
crossings: $(BUILT)
	@mkdir -p $(RECORDS_OUT)
	@for corner in $(CROSS_HIGH); do \
	  $(SIGNOFF) sim $(RECORDS) $(CROSS_SHORT) --corner $$corner --out $(RECORDS_OUT)/$$corner \
	    > $(RECORDS_OUT)/$$corner.log 2>&1; \
	  echo "== $$corner"; grep -E "^[a-z]+ [a-z_]+" $(RECORDS_OUT)/$$corner.log | grep -v "^Not a"; \
	done | tee $(RECORDS_OUT)/crossings.txt
	@for corner in $(CROSS_LOW); do \
	  $(SIGNOFF) sim $(RECORDS) lowsupply --corner $$corner --out $(RECORDS_OUT)/$$corner \
	    > $(RECORDS_OUT)/$$corner.log 2>&1; \
	  echo "== $$corner"; grep -E "^[a-z]+ [a-z_]+" $(RECORDS_OUT)/$$corner.log | grep -v "^Not a"; \
	done | tee -a $(RECORDS_OUT)/crossings.txt

# The 1 V/s trip against 0.5 V/s at ss, -40 C
slow-ramp: $(BUILT)
	@mkdir -p $(RECORDS_OUT)
	$(SIGNOFF) sim $(RECORDS) ramprate --corner ss_cold --at rate=0.5,1 --out $(RECORDS_OUT)/slow_ramp \
	  > $(RECORDS_OUT)/slow_ramp.log 2>&1; tail -5 $(RECORDS_OUT)/slow_ramp.log
