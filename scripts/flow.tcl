# skilo_ctrl through the stock OpenROAD flow on sky130hd, in build/flow
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib flow.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name must name the installed tree"
    }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file executable /usr/bin/time]} {
    fail "/usr/bin/time is missing"
}

set work [file join $root build flow]
set design [file join sky130hd skilo_ctrl base]
set results [file join $work results $design]
set logs [file join $work logs $design]
set sdc [file join $root flow skilo_ctrl.sdc]
set libDir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libs [dict create \
    slow [file join $libDir sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $libDir sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# Fresh run
file delete -force $work
file mkdir $work
set env(SKILO_ROOT) $root
set env(TMPDIR) /tmp

# OpenROAD gets two threads, since the machine is shared.
set flowLog [file join $work flow.log]
set timeFile [file join $work time.txt]
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2]
puts "flow: [join $command]"
if {[catch {exec /usr/bin/time -f "%e %U %S" -o $timeFile {*}$command >& $flowLog} message]} {
    if {[file readable $flowLog]} {
        set channel [open $flowLog]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    fail "the flow stopped ($message); log in $flowLog"
}
set channel [open $timeFile]
lassign [regexp -all -inline {\S+} [lindex [split [string trim [read $channel]] \n] end]] elapsed user system
close $channel
foreach value [list $elapsed $user $system] {
    if {![string is double -strict $value]} {
        fail "cannot read the time of the flow from $timeFile"
    }
}

# Timing with one Liberty corner loaded at a time: OpenSTA on 6_final.odb with
# the flow's extracted 6_final.spef and the committed SDC, the tree built
foreach file {6_final.odb 6_final.spef} {
    if {![file readable [file join $results $file]]} {
        fail "the flow left no $file"
    }
}
proc timing {corner delay} {
    global work results sdc libs
    set script [file join $work timing_${corner}_$delay.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        [list read_db [file join $results 6_final.odb]] \
        [list read_liberty [dict get $libs $corner]] \
        {set ::clock_tree_built 1} \
        [list source $sdc] \
        [list read_spef [file join $results 6_final.spef]] \
        "report_checks -path_delay $delay -group_path_count 1 -digits 3"] \n]
    close $channel
    set report [file join $work timing_${corner}_$delay.rpt]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script >& $report} message]} {
        fail "timing at the $corner corner stopped ($message); see $report"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    return $text
}

# Figures
# The router's and the antenna checker's counts come from the routing log, area
# and cells from the final report's cell usage less fill and tap cells.
if {[catch {
    set routeLog [flow::readFile [file join $logs 5_2_route.log]]
    set violations [flow::violations $routeLog $routeLog]
    set setup [flow::worst [flow::slacks [timing slow max]]]
    set hold [flow::worst [flow::slacks [timing fast min]]]
    set report [flow::readFile [file join $logs 6_report.log]]
    set area [flow::area $report]
    set cells [flow::cells $report]
} message]} {
    fail $message
}

puts "violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "area_um2 = $area"
puts "cells = $cells"
puts "elapsed_s = [format %.0f $elapsed]"
puts "cpu_s = [format %.0f [expr {$user + $system}]]"
