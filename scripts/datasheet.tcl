# make datasheet: doc/datasheet.md from a sign-off run
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib datasheet.tcl]

set usage "usage: tclsh scripts/datasheet.tcl ?--partial? ?--config FILE? RUN_FOLDER OUTPUT"
set partial 0
set config signoff/skilo.toml
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        --partial { set partial 1 }
        --config { set config [lindex $argv [incr i]] }
        default { lappend positional $argument }
    }
}
if {[llength $positional] != 2 || $config eq ""} {
    puts stderr $usage
    exit 2
}
lassign $positional runDir output

# Paths in the configuration are the project's, so work from its root
set runDir [file normalize $runDir]
set output [file normalize $output]
cd $root
set runName $runDir
if {[string first $root/ $runDir] == 0} {
    set runName [string range $runDir [string length $root/] end]
}

# Plots are linked from doc/datasheet.md as plots/, from anywhere else by full path
set plotLink [file join $root doc plots]
if {[file dirname $output] eq [file join $root doc]} {
    set plotLink plots
}

if {[catch {datasheet::generate $runDir $root $config $partial $runName $plotLink} page]} {
    puts stderr $page
    exit 1
}

# Written whole or not at all
file mkdir [file dirname $output]
set channel [open $output.part w]
puts -nonewline $channel $page
close $channel
file rename -force $output.part $output
puts "datasheet: wrote $output from $runName"
