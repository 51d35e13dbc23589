# Block benches at the corners of the box of supply, temperature and passives

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_DIR ?= build/crossings

# PROCESS_SUPPLY_TEMP_PASSIVES, as named in benches/crossings.toml
CROSSINGS := $(foreach process,tt ss ff sf fs,$(foreach supply,lv hv,$(foreach temp,m40 85,$(foreach passives,plow phigh,$(process)_$(supply)_$(temp)_$(passives)))))

# startup is the vco bench's start-up run alone (SKILO_VCO_RUN=startup)
CROSSINGS_BLOCKS ?= pfd buf ldo bank mmd pump startup

# The first six crossings, whose bandwidth rows are on record under these names
CROSSINGS_MODEL := ss_hot_lv ff_hot_lv sf_lv fs_lv ss_m40_passives_low ff_passives_high

# The process skews at the low supply. Cold goes with low passives, where the
# oscillator gain and the bandwidth are highest, and hot with high passives,
# where they are lowest and the lock from reset is slowest.
CROSSINGS_LOOP := sf_lv_m40_plow fs_lv_m40_plow sf_lv_85_phigh fs_lv_85_phigh

CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BLOCKS),$(foreach corner,$(CROSSINGS),$(CROSSINGS_DIR)/$(bench)_$(corner).log))
CROSSINGS_MODEL_RUNS := $(foreach corner,$(CROSSINGS_MODEL),$(CROSSINGS_DIR)/model_$(corner).log)
CROSSINGS_LOOP_RUNS := $(foreach bench,model loop,$(foreach corner,$(CROSSINGS_LOOP),$(CROSSINGS_DIR)/whole/$(bench)_$(corner).log))

.PHONY: crossings crossings-model crossings-loop crossings-clean

# Every log ends with the exit status of its run
define crossings-failures
failed=0; for log in $(1); do \
    status=$$(sed -n 's/^exit = //p' $$log); \
    if [ "$$status" != 0 ]; then echo "failed: $$log (exit $$status)"; failed=1; fi; \
done
endef

# One run's log: what signoff printed, its time and its exit status
define crossings-run
{ date -u '+date = %Y-%m-%d %H:%M UTC'; \
  echo "commit = $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
  echo "uncommitted = $$(git diff --name-only HEAD -- cells benches scripts 2>/dev/null | tr '\n' ' ')"; \
  $(1) /usr/bin/time -f 'elapsed_s = %e\nuser_s = %U\nsystem_s = %S' \
      signoff sim $(2) --out $(basename $@) 2>&1; \
  echo "exit = $$?"; } > $@.part; \
mv $@.part $@
endef

# A run that fails still leaves its log, so one failure never stops the others.
# The summary then fails.
crossings: $(CROSSINGS_RUNS)
	@$(call crossings-failures,$(CROSSINGS_RUNS)); \
	grep -h -E '^[a-z]+ [a-z0-9_]+: ' $(CROSSINGS_RUNS) > $(CROSSINGS_DIR)/figures.txt; \
	echo "figures in $(CROSSINGS_DIR)/figures.txt"; exit $$failed

# The pump's row asks for 30 mismatch samples at the sign-off corners alone, so
# the crossings take the nominal devices. The start-up run needs the vco bench
# to honour SKILO_VCO_RUN, else it would run the whole band at every crossing,
# so it fails at once without it and runs again once the script changes.
$(filter $(CROSSINGS_DIR)/startup_%,$(CROSSINGS_RUNS)): scripts/vco_bench.tcl
$(CROSSINGS_RUNS): $(CROSSINGS_DIR)/%.log: $(CROSSINGS_CONFIG) | $(SIM_INPUTS)
	@mkdir -p $(CROSSINGS_DIR)
	@stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; options=; environment=; \
	case $$bench in \
	    pump) options="--samples 0";; \
	    startup) bench=vco; environment="SKILO_VCO_RUN=startup";; \
	esac; \
	if [ -n "$$environment" ] && ! grep -q SKILO_VCO_RUN scripts/vco_bench.tcl; then \
	    echo "scripts/vco_bench.tcl reads no SKILO_VCO_RUN" > $@.part; echo "exit = 1" >> $@.part; \
	    mv $@.part $@; exit 0; \
	fi; \
	echo "$$environment signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$options"; \
	$(call crossings-run,env $$environment,$(CROSSINGS_CONFIG) $$bench --corner $$corner $$options)

# The model bench's bandwidth rows at the first six crossings, without the
# settling run and the lock from reset, which are judged at the sign-off corners
crossings-model: $(CROSSINGS_MODEL_RUNS)
	@$(call crossings-failures,$(CROSSINGS_MODEL_RUNS)); \
	grep -h -E '^(model [a-z0-9_]+: |row )' $(CROSSINGS_MODEL_RUNS); exit $$failed

$(CROSSINGS_MODEL_RUNS): $(CROSSINGS_DIR)/model_%.log: $(CROSSINGS_CONFIG) | $(SIM_INPUTS)
	@mkdir -p $(CROSSINGS_DIR)
	@echo "SKILO_MODEL_RUN=bandwidth signoff sim $(CROSSINGS_CONFIG) model --corner $*"
	@$(call crossings-run,env SKILO_MODEL_RUN=bandwidth,$(CROSSINGS_CONFIG) model --corner $*)

# The whole model bench and the loop bench at the process skews, 40 to 60
# minutes of CPU each, two ngspice processes a run. make -j4 keeps them within
# 8 cores.
crossings-loop: $(CROSSINGS_LOOP_RUNS)
	@$(call crossings-failures,$(CROSSINGS_LOOP_RUNS)); \
	grep -h -E '^((model|loop) [a-z0-9_]+: |row )' $(CROSSINGS_LOOP_RUNS); exit $$failed

$(CROSSINGS_LOOP_RUNS): $(CROSSINGS_DIR)/whole/%.log: $(CROSSINGS_CONFIG) | $(SIM_INPUTS)
	@mkdir -p $(CROSSINGS_DIR)/whole
	@stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; \
	echo "signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner"; \
	$(call crossings-run,env -u SKILO_MODEL_RUN,$(CROSSINGS_CONFIG) $$bench --corner $$corner)

crossings-clean:
	rm -rf $(CROSSINGS_DIR)
