# ------------------------------------------------------------------------------
# biascomp.mk  Testbench targets for estro_bias and estro_comp
# ------------------------------------------------------------------------------

BIASCOMP_OUT  := build/biascomp
BIASCOMP_INIT := set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n
BIASCOMP_BAD  := ^(Error|ERROR)|[Ee]rror:|simulation\(s\) aborted|Timestep too small|no such vector

# Runs as bench:corner:temperature
BIAS_RUNS := bias_char:tt:27 bias_char:ss:-40 bias_char:ff:85 \
             bias_cold:tt:27 bias_cold:ss:27 bias_cold:ff:27
COMP_RUNS := comp_char:tt:27 comp_char:ss:-40 comp_char:ff:85 \
             comp_mismatch:tt_mm:27

biascomp_dir = $(BIASCOMP_OUT)/$(word 1,$(subst :, ,$(1)))_$(word 2,$(subst :, ,$(1)))_$(word 3,$(subst :, ,$(1)))
biascomp_log = $(call biascomp_dir,$(1))/deck.log

# ------------------------------------------------------------------------------
# One run folder per bench and corner
# ------------------------------------------------------------------------------
# The deck is copied with its corner, temperature and an absolute cell path, so
# it can run from its own folder beside its .spiceinit.
define biascomp_rule
$(call biascomp_log,$(1)): benches/$(word 1,$(subst :, ,$(1))).sp cells/estro_bias.spice cells/estro_comp.spice
	@mkdir -p $$(@D)
	@printf '$(BIASCOMP_INIT)' > $$(@D)/.spiceinit
	@sed -e 's#\.\./cells/#$(CURDIR)/cells/#' \
	     -e 's/\(sky130\.lib\.spice\) [a-z_]*$$$$/\1 $(word 2,$(subst :, ,$(1)))/' \
	     -e 's/^\.temp 27$$$$/.temp $(word 3,$(subst :, ,$(1)))/' $$< > $$(@D)/deck.sp
	cd $$(@D) && ngspice -b deck.sp > deck.log 2>&1 || { tail -20 deck.log; exit 1; }
	@if grep -Eq '$(BIASCOMP_BAD)' $$@; then grep -E '$(BIASCOMP_BAD)' $$@ | head -5; mv $$@ $$(@D)/deck.failed.log; exit 1; fi
	@echo "== $$(@D)"; grep -E '^[a-z0-9_]+ = ' $$@
endef

$(foreach run,$(BIAS_RUNS) $(COMP_RUNS),$(eval $(call biascomp_rule,$(run))))

# the bias benches load VDRAIN with the reference cell
$(foreach run,$(BIAS_RUNS),$(eval $(call biascomp_log,$(run)): cells/estro_ref.spice))

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
.PHONY: bias-bench comp-bench
bias-bench: $(foreach run,$(BIAS_RUNS),$(call biascomp_log,$(run)))
comp-bench: $(foreach run,$(COMP_RUNS),$(call biascomp_log,$(run)))
