# doc/datasheet.md from the last whole sign-off run

DATASHEET_RUN ?= build/signoff/skilo
DATASHEET_OUT ?= doc/datasheet.md
DATASHEET_FLAGS ?=

.PHONY: datasheet-test

# With no run on record, the whole sign-off run is made first
$(DATASHEET_RUN)/report.json: | $(SIM_INPUTS)
	@test "$(DATASHEET_RUN)" = build/signoff/skilo || { echo "datasheet: $(DATASHEET_RUN) holds no report.json"; exit 1; }
	signoff run $(CONFIG)

datasheet: $(DATASHEET_RUN)/report.json
	tclsh scripts/datasheet.tcl $(DATASHEET_FLAGS) $(DATASHEET_RUN) $(DATASHEET_OUT)

datasheet-test:
	tclsh tests/all.tcl -file datasheet.test
