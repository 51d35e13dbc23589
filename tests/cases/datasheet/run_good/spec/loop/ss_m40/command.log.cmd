tclsh scripts/loop.tcl loop
