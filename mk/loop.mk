# Finer transistor pair: 40 measured cycles at reltol 1e-4, about an hour of CPU a run

LOOP_LONG_OUT ?= build/loop-long/$(CORNER)

.PHONY: loop-long

loop-long:
	SKILO_LOOP_RUN=long signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_LONG_OUT)
