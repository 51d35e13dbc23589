# Logic bench: skilo_ctrl closed around a behavioural loop in Verilator, and its reset test in Icarus

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib logicbench.tcl]

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

set cases {
    lock_1472 lock_1452 lock_1492 boundary_above boundary_below
    top_inside top_outside bottom_inside bottom_outside no_calibration
    retune rail_low rail_high early_rail preset manual_band unused_address partial_frac
}
set rtl [file join $root rtl skilo_ctrl.sv]
set tableFile [file join $root tests cases logic_vco_tt.txt]

foreach tool {verilator make iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Oscillator table as plain rows for the testbench
if {[catch {logicbench::read_table $tableFile} rows]} {
    fail $rows
}
set rowsFile [file join $work vco_rows.txt]
set channel [open $rowsFile w]
foreach row $rows {
    puts $channel [join $row " "]
}
close $channel

# Loop testbench build
set objects [file join $work loop_obj]
file delete -force $objects
set env(TMPDIR) /tmp
if {[catch {exec verilator --binary --timing --x-initial-edge -Wno-fatal -Wno-lint -Wno-style \
        -Wno-ZERODLY -I[file join $root tests rtl] --top-module skilo_loop_tb -Mdir $objects -o loop_tb \
        [file join $root tests rtl skilo_loop_tb.sv] $rtl >& [file join $work build.log]} message]} {
    fail "Verilator build failed ($message), see [file join $work build.log]"
}
set binary [file join $objects loop_tb]
if {![file executable $binary]} {
    fail "no testbench binary in $objects"
}

# Cases
set failures 0
set checks 0
set decisions 0
set reads 0
foreach name $cases {
    set log [file join $work $name.log]
    if {[catch {exec $binary +case=$name +table=$rowsFile +verilator+quiet > $log 2>@1} message]} {
        fail "case $name did not finish: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[catch {logicbench::parse_case $name $text} result]} {
        fail $result
    }
    incr failures [dict get $result failures]
    incr checks [dict get $result checks]
    foreach {figure total} {decide_captures decisions readback_captures reads} {
        if {![dict exists $result figures $figure]} {
            fail "case $name gives no $figure"
        }
        incr $total [expr {int([dict get $result figures $figure])}]
    }
    foreach line [dict get $result failed] {
        puts "$name: $line"
    }
    dict for {figure value} [dict get $result figures] {
        puts "$name: $figure $value"
    }
}

# Reset test, with and without preset
set unknowns 0
foreach preset {0 1} {
    set image [file join $work reset_$preset.vvp]
    if {[catch {exec iverilog -g2012 -I [file join $root tests rtl] -o $image -P skilo_ctrl_reset_tb.PRESET=$preset \
            [file join $root tests rtl skilo_ctrl_reset_tb.sv] $rtl >& [file join $work reset_build.log]} message]} {
        fail "Icarus build of the reset test failed ($message)"
    }
    if {[catch {exec vvp -n $image} text]} {
        fail "reset test did not finish: $text"
    }
    if {[catch {logicbench::parse_reset $text} count]} {
        fail $count
    }
    foreach line [regexp -all -inline -line {^unknown .*$} $text] {
        puts "reset with preset $preset: $line"
    }
    incr unknowns $count
}

# The monitor's own count stays a plain line, since no row judges it
if {$decisions == 0} {
    puts "multicycle monitor: no DECIDE cycle in any case"
    incr failures
}
puts "multicycle monitor: $decisions DECIDE captures and $reads reads of nint or frac checked"
puts "checks = $checks"
puts "cases = [llength $cases]"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
