# Block benches at the crossings of supply, temperature and passives

CROSSINGS := ss_hot_lv ff_hot_lv sf_lv fs_lv ss_m40_passives_low ff_passives_high
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_DIR ?= build/crossings
CROSSINGS_RUNS := $(foreach bench,$(BLOCKS),$(foreach corner,$(CROSSINGS),$(CROSSINGS_DIR)/$(bench)_$(corner).log))

CROSSINGS_MODEL_RUNS := $(foreach corner,$(CROSSINGS),$(CROSSINGS_DIR)/model_$(corner).log)

.PHONY: crossings crossings-model crossings-clean

# A run that fails still leaves its log, with its exit status as the last line,
# so one failure never stops the others. The summary then fails.
crossings: $(CROSSINGS_RUNS)
	@failed=0; for log in $(CROSSINGS_RUNS); do \
	    status=$$(sed -n 's/^exit = //p' $$log); \
	    if [ "$$status" != 0 ]; then echo "failed: $$log (exit $$status)"; failed=1; fi; \
	done; \
	grep -h -E '^[a-z]+ [a-z0-9_]+: ' $(CROSSINGS_RUNS) > $(CROSSINGS_DIR)/figures.txt; \
	echo "figures in $(CROSSINGS_DIR)/figures.txt"; exit $$failed

# The pump's row asks for 30 mismatch samples at the sign-off corners alone, so
# the crossings take the nominal devices.
$(CROSSINGS_DIR)/%.log: $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_DIR)
	@stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; \
	samples=; [ $$bench = pump ] && samples="--samples 0"; \
	echo "signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$samples"; \
	{ date -u '+date = %Y-%m-%d %H:%M UTC'; \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$samples --out $(CROSSINGS_DIR)/$* 2>&1; \
	  echo "exit = $$?"; } > $@.part
	@mv $@.part $@

# The model bench's bandwidth rows at the crossings, without the settling run and the lock from
# reset, which are judged at the sign-off corners
crossings-model: $(CROSSINGS_MODEL_RUNS)
	@failed=0; for log in $(CROSSINGS_MODEL_RUNS); do \
	    status=$$(sed -n 's/^exit = //p' $$log); \
	    if [ "$$status" != 0 ]; then echo "failed: $$log (exit $$status)"; failed=1; fi; \
	    grep -h -E '^(model [a-z0-9_]+: |row )' $$log; \
	done; exit $$failed

$(CROSSINGS_DIR)/model_%.log: $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_DIR)
	@echo "signoff sim $(CROSSINGS_CONFIG) model --corner $*"
	@{ date -u '+date = %Y-%m-%d %H:%M UTC'; \
	  SKILO_MODEL_RUN=bandwidth signoff sim $(CROSSINGS_CONFIG) model --corner $* --out $(CROSSINGS_DIR)/model_$* 2>&1; \
	  echo "exit = $$?"; } > $@.part
	@mv $@.part $@

crossings-clean:
	rm -rf $(CROSSINGS_DIR)
