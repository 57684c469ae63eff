# ------------------------------------------------------------------------------
# refdiv.mk  Reference and divider benches
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
REF_DIR  := build/ref
REF_INIT := $(REF_DIR)/.spiceinit

# corner:vcore:vdda:temperature of the fall
REF_CORNERS := tt:1.8:3.3:27 ss:1.62:3.0:-40 ff:1.98:3.6:85

.PHONY: ref-v0 ref-diode ref-bench ref-trim ref-span

$(REF_INIT):
	mkdir -p $(REF_DIR)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

# zero-TC sweep of the native and diode pair (table in build/ref/v0_table.csv)
ref-v0: $(REF_INIT)
	PDK_ROOT=$(PDK_ROOT) python3 -m estro.vzero $(REF_DIR) --jobs 2

# finger size of the reference diode against VREF's corners, drift and mismatch
ref-diode:
	PDK_ROOT=$(PDK_ROOT) python3 -m estro.refdiode build/refdiode --jobs 2

# segment widths of the reference, printed with their VREF by corner
ref-trim:
	PDK_ROOT=$(PDK_ROOT) python3 -m estro.reftrim build/reftrim

# reference with its bias block at tt, ss and ff, the 23 mV/us fall at the
# sign-off corners, then the mismatch spread at tt
ref-bench: $(REF_INIT)
	for entry in $(REF_CORNERS); do \
	  set -- $$(echo $$entry | tr ':' ' '); \
	  sed -e 's|/opt/pdk|$(PDK_ROOT)|' -e "s|sky130.lib.spice tt$$|sky130.lib.spice $$1|" \
	      -e "s|^let vcore = 1.8$$|let vcore = $$2|" -e "s|^let vidle = 3.3$$|let vidle = $$3|" \
	    benches/ref_char.sp > $(REF_DIR)/ref_char_$$1.sp; \
	  sed -e 's|/opt/pdk|$(PDK_ROOT)|' -e "s|sky130.lib.spice tt$$|sky130.lib.spice $$1|" \
	      -e "s|^.temp 27$$|.temp $$4|" -e "s|dc 1.8$$|dc $$2|" \
	    benches/ref_fall.sp > $(REF_DIR)/ref_fall_$$1.sp; \
	done
	sed -e 's|/opt/pdk|$(PDK_ROOT)|' benches/ref_mismatch.sp > $(REF_DIR)/ref_mismatch.sp
	cd $(REF_DIR) && rm -f ref_bench.txt && for deck in ref_char_tt ref_char_ss ref_char_ff ref_fall_tt ref_fall_ss ref_fall_ff ref_mismatch; do \
	  ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
	  if grep -Eq '^(Error|ERROR)|[Ee]rror:|no such v' $$deck.log; then \
	    grep -E '^(Error|ERROR)|[Ee]rror:|no such v' $$deck.log | head -3; exit 1; fi; \
	  { echo "== $$deck"; grep -E '^[a-z0-9_-]+ [a-z0-9_]* ?= |^[a-z0-9_]+ = ' $$deck.log | awk '!seen[$$0]++'; } >> ref_bench.txt; \
	done
	cat $(REF_DIR)/ref_bench.txt

# trim span of the drawn reference at codes 0, 8 and 15, at 27 C at every
# process (extracted, records/reference.toml)
ref-span: layout
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/ref_span.commit
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim records/reference.toml ref_span --corner $$corner --at temp=27 \
	    --out $(SHEET_OUT)/ref_span_$$corner > $(SHEET_OUT)/ref_span_$$corner.log 2>&1 || { tail -5 $(SHEET_OUT)/ref_span_$$corner.log; exit 1; }; \
	  grep -E "^ref_span " $(SHEET_OUT)/ref_span_$$corner.log || exit 1; \
	done > $(SHEET_OUT)/ref_span.txt
	@cat $(SHEET_OUT)/ref_span.txt
