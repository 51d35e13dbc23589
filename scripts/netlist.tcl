# Netlists the top schematic with xschem into a .subckt
# usage: tclsh scripts/netlist.tcl SCHEMATIC OUTPUT
lassign $argv schematic output
set schematic [file normalize $schematic]
set output [file normalize $output]
set folder [file dirname $output]
file mkdir $folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    error "netlist: HOME is not set"
}
file mkdir [file join $env(HOME) .xschem]

set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set settings "set undo_type memory; set top_is_subckt 1; set netlist_dir $folder; append XSCHEM_LIBRARY_PATH :[file dirname $schematic]"
exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings $schematic >@ stdout 2>@ stderr

set produced [file join $folder [file rootname [file tail $schematic]].spice]
if {![file exists $produced]} {
    error "netlist: xschem wrote no $produced"
}
if {$produced ne $output} {
    file rename -force $produced $output
}
