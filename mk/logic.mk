# ------------------------------------------------------------------------------
# logic.mk  Release RTL, shifter and decoder benches
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_DIR   := build/rtl
LOGIC_DIR := build/logic
# decks include cells as ../../../cells and find the RTL as ../../rtl, so they
# run exactly three levels below the root
LOGIC_RUN := $(LOGIC_DIR)/run

LOGIC_DECKS   := ls_up ls_dn dec_walk
LOGIC_CORNERS := ss ff

.PHONY: rtl rtl-sim logic-bench logic-corners logic-cosim logic-check logic-flow

# ------------------------------------------------------------------------------
# RTL for Icarus and d_cosim
# ------------------------------------------------------------------------------

rtl: $(RTL_DIR)/estro_release.vvp

# d_cosim (ivlng) takes the first top-level module as its instance, so the
# design is compiled alone
$(RTL_DIR)/estro_release.vvp: rtl/estro_release.sv
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ $<

$(RTL_DIR)/estro_release_tb.vvp: rtl/estro_release.sv rtl/estro_release_tb.sv
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Icarus testbench
# ------------------------------------------------------------------------------

# once from a plain power-up and once from a power-up in PD
rtl-sim: $(RTL_DIR)/estro_release_tb.vvp
	@mkdir -p $(LOGIC_DIR)
	$(VVP) -n $< > $(LOGIC_DIR)/rtl_sim.log
	$(VVP) -n $< +pd_start > $(LOGIC_DIR)/rtl_sim_pd.log
	@cat $(LOGIC_DIR)/rtl_sim.log $(LOGIC_DIR)/rtl_sim_pd.log | grep -E "PASS|FAIL"
	@grep -q "^logic_failures = 0$$" $(LOGIC_DIR)/rtl_sim.log
	@grep -q "^logic_failures = 0$$" $(LOGIC_DIR)/rtl_sim_pd.log

# ------------------------------------------------------------------------------
# Shifter and decoder decks
# ------------------------------------------------------------------------------

$(LOGIC_RUN)/.spiceinit:
	@mkdir -p $(LOGIC_RUN)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

logic-bench: $(LOGIC_RUN)/.spiceinit
	@for deck in $(LOGIC_DECKS); do \
	  cp benches/$$deck.sp $(LOGIC_RUN)/ && \
	  (cd $(LOGIC_RUN) && $(NGSPICE) -b $$deck.sp > $$deck.log 2>&1) || exit 1; \
	done
	@cd $(LOGIC_RUN) && grep -H -E "^(lsup|lsdn|lvldec|trimdec)_errors = " $(LOGIC_DECKS:=.log)
	@cd $(LOGIC_RUN) && ! grep -h -E "^(lsup|lsdn|lvldec|trimdec)_errors = " \
	  $(LOGIC_DECKS:=.log) | grep -v "= 0.000000e+00"

# ss at -40 C and VCORE 1.62 V, ff at 85 C and VCORE 1.98 V
logic-corners: $(LOGIC_RUN)/.spiceinit
	@for deck in $(LOGIC_DECKS); do \
	  for corner in $(LOGIC_CORNERS); do \
	    case $$corner in \
	      ss) temp=-40; vcore=1.62 ;; \
	      ff) temp=85;  vcore=1.98 ;; \
	    esac; \
	    sed -e "s/sky130.lib.spice tt/sky130.lib.spice $$corner/" \
	        -e "s/^\.temp 27/.temp $$temp/" \
	        -e "s/^\.param vcore = 1.8/.param vcore = $$vcore/" \
	        benches/$$deck.sp > $(LOGIC_RUN)/$${deck}_$$corner.sp && \
	    (cd $(LOGIC_RUN) && $(NGSPICE) -b $${deck}_$$corner.sp > $${deck}_$$corner.log 2>&1) || exit 1; \
	  done; \
	done
	@cd $(LOGIC_RUN) && grep -H -E "^(lsup|lsdn|lvldec|trimdec)_errors = " *_ss.log *_ff.log
	@cd $(LOGIC_RUN) && ! grep -h -E "^(lsup|lsdn|lvldec|trimdec)_errors = " \
	  *_ss.log *_ff.log | grep -v "= 0.000000e+00"

# ------------------------------------------------------------------------------
# Co-simulation demonstration
# ------------------------------------------------------------------------------

logic-cosim: rtl $(LOGIC_RUN)/.spiceinit
	cp benches/cosim_demo.sp $(LOGIC_RUN)/
	cd $(LOGIC_RUN) && $(NGSPICE) -b cosim_demo.sp > cosim_demo.log 2>&1
	@grep -E "^(release_clocks|assert_delay_ns|resetn_min_test|resetn_min_pd|test_follow_ns) = " \
	  $(LOGIC_RUN)/cosim_demo.log

# ------------------------------------------------------------------------------
# Self-checking bench, reset test and stock flow
# ------------------------------------------------------------------------------

# the logic and flow benches of signoff/estro.toml, run into build/logic
logic-check: | $(PYENV)
	$(PYTHON) -m estro.logicbench --folder $(LOGIC_DIR)/check

logic-flow: | $(PYENV)
	$(PYTHON) -m estro.flowbench --folder $(LOGIC_DIR)/flow
