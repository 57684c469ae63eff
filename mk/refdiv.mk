# ------------------------------------------------------------------------------
# refdiv.mk  Reference and divider benches
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
REF_DIR  := build/ref
REF_INIT := $(REF_DIR)/.spiceinit

.PHONY: ref-v0 ref-bench

$(REF_INIT):
	mkdir -p $(REF_DIR)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

# zero-TC sweep of the native and diode pair (table in build/ref/v0_table.csv)
ref-v0: $(REF_INIT)
	PDK_ROOT=$(PDK_ROOT) python3 -m estro.vzero $(REF_DIR) --jobs 2

# reference at tt, ss and ff, then the divider fall at ss and -40 C
ref-bench: $(REF_INIT)
	for corner in tt ss ff; do \
	  sed -e 's|/opt/pdk|$(PDK_ROOT)|' -e "s|sky130.lib.spice tt|sky130.lib.spice $$corner|" \
	    benches/ref_char.sp > $(REF_DIR)/ref_char_$$corner.sp; \
	done
	sed -e 's|/opt/pdk|$(PDK_ROOT)|' benches/div_fall.sp > $(REF_DIR)/div_fall.sp
	cd $(REF_DIR) && for deck in ref_char_tt ref_char_ss ref_char_ff div_fall; do \
	  ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
	  echo "== $$deck"; grep -E '^[a-z0-9_]+ = ' $$deck.log; \
	done | tee ref_bench.txt
