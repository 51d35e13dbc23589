# doc/datasheet.md from the last whole sign-off run

DATASHEET_RUN ?= build/signoff/skilo
DATASHEET_OUT ?= doc/datasheet.md
DATASHEET_FLAGS ?=

.PHONY: datasheet-test

datasheet:
	tclsh scripts/datasheet.tcl $(DATASHEET_FLAGS) $(DATASHEET_RUN) $(DATASHEET_OUT)

datasheet-test:
	tclsh tests/all.tcl -file datasheet.test
