package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib loopdeck.tcl]

test loopdeck-clock-step {edges after the step cycle come late by the step} -body {
    set points [loopdeck::clockPwl 10.0 1.0 1.8 3 0.0 0.5 2]
    # starts of each rising edge: the value goes from 0 to vdd
    set starts {}
    foreach {time value} $points {
        if {$value == 0} { set last $time } elseif {[info exists last]} { lappend starts $last; unset last }
    }
    lrange $starts 0 2
} -result {0.000000e+00 1.000000e+01 2.050000e+01}

test loopdeck-clock-negative-step {an early step moves edges the other way} -body {
    set points [loopdeck::clockPwl 10.0 1.0 1.8 2 0.0 -0.5 1]
    lindex $points 10
} -result 9.500000e+00

test loopdeck-mean {a known offset comes back with its sign} -body {
    format %.3f [loopdeck::mean {0 1 2 3 4} {-0.5 -0.5 -0.5 -0.5 -0.5} 0 4]
} -result -0.500

test loopdeck-mean-ramp {a ramp averages to its middle, between grid points too} -body {
    format %.3f [loopdeck::mean {0 2 4} {0 2 4} 1 3]
} -result 2.000

test loopdeck-mean-difference-sign {a step run below its base gives a negative mean} -body {
    set difference [compare::difference {0 1 2 3} {1 0.9 0.8 0.8} {0 1.5 3} {1 1 1}]
    expr {[loopdeck::mean [dict get $difference times] [dict get $difference values] 1 3] < 0}
} -result 1

test loopdeck-mean-difference-swapped {the other order flips the sign} -body {
    set difference [compare::difference {0 1.5 3} {1 1 1} {0 1 2 3} {1 0.9 0.8 0.8}]
    expr {[loopdeck::mean [dict get $difference times] [dict get $difference values] 1 3] > 0}
} -result 1

test loopdeck-mean-window {a window outside the data fails} -body {
    loopdeck::mean {0 1} {0 0} 0 5
} -returnCodes error -match glob -result {*outside*}

test loopdeck-mean-garbled {a non-number fails} -body {
    loopdeck::mean {0 1 2} {0 x 0} 0 1
} -returnCodes error -match glob -result {*non-number*}

test loopdeck-levels {levels against half of vdd} -body {
    loopdeck::levels {0 1 2 3} {0 1.8 1.8 0} {0.6 1.5 2.9} 1.8
} -result {1 1 0}

cleanupTests
