tclsh scripts/vco_bench.tcl
