# Finer transistor pair: 40 measured cycles at reltol 1e-4, about an hour of CPU a run

LOOP_LONG_OUT ?= build/loop-long/$(CORNER)

.PHONY: loop-long

loop-long: $(SIM_INPUTS)
	SKILO_LOOP_RUN=long signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_LONG_OUT)

# The fit and the lock from reset at 1452, 1472 and 1492 MHz alone, side by side
LOCK_OUT ?= build/lock/$(CORNER)

.PHONY: lock

lock: $(SIM_INPUTS)
	SKILO_MODEL_RUN=lock signoff sim $(CONFIG) model --corner $(CORNER) --out $(LOCK_OUT)

# The fit, the bandwidth rows and the reference spur at pump codes 0, 1 and 7 (a sign-off run takes
# code 1, the bandwidth rows' code, alone)
SPUR_OUT ?= build/spur/$(CORNER)

.PHONY: spur

spur: $(SIM_INPUTS)
	SKILO_MODEL_RUN=spur signoff sim $(CONFIG) model --corner $(CORNER) --out $(SPUR_OUT)
