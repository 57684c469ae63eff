# ------------------------------------------------------------------------------
# datasheet.mk  Datasheet records, tables and plots
# ------------------------------------------------------------------------------
SHEET_OUT     := build/records
SHEET_JOBS    ?= 3
SHEET_CORNERS := tt:27 ss_cold:-40 ff_hot:85
DETECT_POINTS := $(SHEET_CORNERS) tt:-40 tt:85
DETECT_FALLS  := 10m,1m,100u,23u,10u
SHEET_RECORDS := records/datasheet.toml
GLITCH_POINTS := tt:27,85 ss_cold:-40,27,85 ff_hot:27,85
COMMIT         = $(shell git rev-parse --short HEAD)

.PHONY: detect-records iq-records noise-record trim-records hyst-records trim-mismatch-records iq-process-records \
        lvl-records glitch-records datasheet-records datasheet-tables plots

# ------------------------------------------------------------------------------
# Detection against slew
# ------------------------------------------------------------------------------
# The detect rows add their own temperatures to every --at point, so each run
# is pinned to one temperature. Each folder keeps the commit it ran on.
detect-records: $(BUILT) | $(PYENV)
	@mkdir -p $(SHEET_OUT)
	@for entry in $(DETECT_POINTS); do \
	  corner=$${entry%%:*}; temp=$${entry##*:}; \
	  echo "== detect $$corner at $$temp C, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(CONFIG) detect --corner $$corner --at temp=$$temp --at tfall=$(DETECT_FALLS) \
	    -j $(SHEET_JOBS) --out $(SHEET_OUT)/detect_$${corner}_$$temp > $(SHEET_OUT)/detect_$${corner}_$$temp.log 2>&1; \
	  echo $(COMMIT) > $(SHEET_OUT)/detect_$${corner}_$$temp/commit; \
	  tail -3 $(SHEET_OUT)/detect_$${corner}_$$temp.log; \
	done
	$(PYTHON) -m estro.records detect $(SHEET_OUT) | tee $(SHEET_OUT)/detect.txt

# ------------------------------------------------------------------------------
# Quiescent current by level, supply and PD
# ------------------------------------------------------------------------------
iq-records: $(BUILT) | $(PYENV)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/iq.commit
	@for entry in $(SHEET_CORNERS); do \
	  corner=$${entry%%:*}; \
	  echo "== iq $$corner, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) iqsweep --corner $$corner --at level=0,1,2,3,4 --at vdda=1.8,3.3,3.6 \
	    --at pd=0 --at pdat=0 -j $(SHEET_JOBS) --out $(SHEET_OUT)/iq_$$corner > $(SHEET_OUT)/iq_$$corner.log 2>&1 || exit 1; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) iqsweep --corner $$corner --at level=1 --at vdda=3.3 --at pd=1 --at pdat=0,0.003 \
	    -j $(SHEET_JOBS) --out $(SHEET_OUT)/iq_pd_$$corner > $(SHEET_OUT)/iq_pd_$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m estro.records iq $(SHEET_OUT) | tee $(SHEET_OUT)/iq.txt

# ------------------------------------------------------------------------------
# Trip noise, an estimate from .noise
# ------------------------------------------------------------------------------
noise-record: $(BUILT)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/noise.commit
	@for entry in $(SHEET_CORNERS); do \
	  corner=$${entry%%:*}; \
	  echo "== noise $$corner, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) noise --corner $$corner -j 1 --out $(SHEET_OUT)/noise_$$corner \
	    > $(SHEET_OUT)/noise_$$corner.log 2>&1 || { tail -5 $(SHEET_OUT)/noise_$$corner.log; exit 1; }; \
	  grep -E "^noise " $(SHEET_OUT)/noise_$$corner.log; \
	done | tee $(SHEET_OUT)/noise.txt

# ------------------------------------------------------------------------------
# Level trips after the 27 C trim, every temperature
# ------------------------------------------------------------------------------
trim-records: $(BUILT)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/trim.commit
	@for entry in $(SHEET_CORNERS); do \
	  corner=$${entry%%:*}; \
	  echo "== trim $$corner, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner -j $(SHEET_JOBS) --out $(SHEET_OUT)/trim_$$corner \
	    > $(SHEET_OUT)/trim_$$corner.log 2>&1; \
	  tail -2 $(SHEET_OUT)/trim_$$corner.log; \
	done

# ------------------------------------------------------------------------------
# Generated tables and plots
# ------------------------------------------------------------------------------
# datasheet-tables reads the whole run that `make signoff` leaves; the records
# and plots read build/records
datasheet-tables: | $(PYENV)
	$(PYTHON) doc/tables.py results --commit $(COMMIT)

datasheet-records: layout | $(PYENV)
	$(PYTHON) doc/tables.py records

plots: | $(PYENV)
	$(PYTHON) doc/plots.py $(if $(MODEL_COMMIT),--model build/records/model --model-commit $(MODEL_COMMIT))

# ------------------------------------------------------------------------------
# Hysteresis at every level
# ------------------------------------------------------------------------------
# One run per corner; the three run side by side
hyst-records: $(BUILT)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/hyst.commit
	@for entry in $(SHEET_CORNERS); do \
	  corner=$${entry%%:*}; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) hystlevels --corner $$corner -j 1 --out $(SHEET_OUT)/hyst_$$corner \
	    > $(SHEET_OUT)/hyst_$$corner.log 2>&1 & \
	done; wait
	@for entry in $(SHEET_CORNERS); do corner=$${entry%%:*}; echo "== hyst $$corner"; \
	  grep -E "^hystlevels " $(SHEET_OUT)/hyst_$$corner.log || { tail -3 $(SHEET_OUT)/hyst_$$corner.log; exit 1; }; \
	done | tee $(SHEET_OUT)/hyst.txt

# ------------------------------------------------------------------------------
# Trimmed trip error over mismatch
# ------------------------------------------------------------------------------
# --samples adds one run a seed beside the plain run of the trip_error row, and
# every run makes its own 27 C search on its own sample
TRIM_SAMPLES := 10
TRIM_CASES   := ss_cold:-40 ff_hot:85

trim-mismatch-records: $(BUILT) | $(PYENV)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/trim_mismatch.commit
	@for entry in $(TRIM_CASES); do \
	  corner=$${entry%%:*}; temp=$${entry##*:}; \
	  echo "== trim mismatch $$corner at $$temp C, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --at temp=$$temp --samples $(TRIM_SAMPLES) -j $(SHEET_JOBS) \
	    --out $(SHEET_OUT)/trim_mismatch_$$corner > $(SHEET_OUT)/trim_mismatch_$$corner.log 2>&1; \
	  tail -3 $(SHEET_OUT)/trim_mismatch_$$corner.log; \
	done
	$(PYTHON) -m estro.records trim-mismatch $(SHEET_OUT) --samples $(TRIM_SAMPLES) > $(SHEET_OUT)/trim_mismatch.txt \
	  || { rm -f $(SHEET_OUT)/trim_mismatch.txt; exit 1; }
	@cat $(SHEET_OUT)/trim_mismatch.txt

# ------------------------------------------------------------------------------
# Quiescent current by process, and by block
# ------------------------------------------------------------------------------
# The quiescent point at the five processes, then the same point with each
# block's current read in one run at IQ_BLOCK_CORNERS
IQ_PROCESSES     := tt ss ff sf fs
IQ_BLOCK_CORNERS := tt fs

iq-process-records: $(BUILT) | $(PYENV)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/iq_process.commit
	@for corner in $(IQ_PROCESSES); do \
	  echo "== iq $$corner, LVL 1, VDDA 3.3 V, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) iqsweep --corner $$corner --at level=1 --at vdda=3.3 --at pd=0 --at pdat=0 \
	    --out $(SHEET_OUT)/iq_process_$$corner > $(SHEET_OUT)/iq_process_$$corner.log 2>&1 \
	    || { tail -3 $(SHEET_OUT)/iq_process_$$corner.log; exit 1; }; \
	done
	@for corner in $(IQ_BLOCK_CORNERS); do \
	  echo "== iq by block $$corner, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) iqblocks --corner $$corner --at vdda=3.3 \
	    --out $(SHEET_OUT)/iq_blocks_$$corner > $(SHEET_OUT)/iq_blocks_$$corner.log 2>&1 \
	    || { tail -3 $(SHEET_OUT)/iq_blocks_$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m estro.records iq-process $(SHEET_OUT) > $(SHEET_OUT)/iq_process.txt \
	  || { rm -f $(SHEET_OUT)/iq_process.txt; exit 1; }
	@cat $(SHEET_OUT)/iq_process.txt

# ------------------------------------------------------------------------------
# RESETN after a LVL change
# ------------------------------------------------------------------------------
# One run per corner; the three run side by side
lvl-records: $(BUILT) | $(PYENV)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/lvl.commit
	@for entry in $(SHEET_CORNERS); do \
	  corner=$${entry%%:*}; rm -rf $(SHEET_OUT)/lvl_$$corner; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) lvlsettle --corner $$corner -j 1 --out $(SHEET_OUT)/lvl_$$corner \
	    > $(SHEET_OUT)/lvl_$$corner.log 2>&1 & \
	done; wait
	@$(PYTHON) -m estro.records lvl $(SHEET_OUT) > $(SHEET_OUT)/lvl.txt || { rm -f $(SHEET_OUT)/lvl.txt; exit 1; }
	@cat $(SHEET_OUT)/lvl.txt

# ------------------------------------------------------------------------------
# Longest VDDA dip that RESETN rides through
# ------------------------------------------------------------------------------
# One run per corner, its temperatures side by side
glitch-records: $(BUILT) | $(PYENV)
	@mkdir -p $(SHEET_OUT)
	@echo $(COMMIT) > $(SHEET_OUT)/glitch.commit
	@for entry in $(GLITCH_POINTS); do \
	  corner=$${entry%%:*}; temps=$${entry##*:}; rm -rf $(SHEET_OUT)/glitch_$$corner; \
	  echo "== glitch $$corner at $$temps C, commit $(COMMIT)"; \
	  $(SIGNOFF) sim $(SHEET_RECORDS) glitch --corner $$corner --at temp=$$temps -j $(SHEET_JOBS) \
	    --out $(SHEET_OUT)/glitch_$$corner > $(SHEET_OUT)/glitch_$$corner.log 2>&1; \
	  grep -E "^glitch " $(SHEET_OUT)/glitch_$$corner.log || tail -n 3 $(SHEET_OUT)/glitch_$$corner.log; \
	done
	@$(PYTHON) -m estro.records glitch $(SHEET_OUT) > $(SHEET_OUT)/glitch.txt || { rm -f $(SHEET_OUT)/glitch.txt; exit 1; }
	@cat $(SHEET_OUT)/glitch.txt
