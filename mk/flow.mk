# skilo_ctrl through the stock OpenROAD flow on sky130hd; work and reports in build/flow

flow:
	tclsh scripts/flow.tcl
