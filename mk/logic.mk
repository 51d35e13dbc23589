# skilo_ctrl: d_cosim library, unit tests and the closed-loop bench

COSIM_DIR ?= build/cosim
LOGIC_SOURCES := rtl/skilo_ctrl.sv rtl/skilo_ctrl_cosim.v scripts/build_cosim.sh

.PHONY: cosim logic-test logic

cosim: $(COSIM_DIR)/skilo_ctrl_cosim.so

$(COSIM_DIR)/skilo_ctrl_cosim.so: $(LOGIC_SOURCES)
	scripts/build_cosim.sh $(COSIM_DIR)

logic-test:
	tclsh tests/all.tcl -file logic.test

# Logs in build/logic
logic:
	tclsh scripts/logic_bench.tcl
