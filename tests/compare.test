package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib compare.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a damped response after a step at step, on a grid of count points over 500 ns
proc response {step count {scale 1.0} {offset 0.0}} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {500e-9 * $i / ($count - 1)}]
        set after [expr {$t - $step}]
        set v [expr {$after < 0 ? 0.0 : $scale * 0.05 * exp(-$after / 150e-9) * sin(2 * acos(-1) * $after / 400e-9) + $offset}]
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

set span 416.7e-9

test compare-identical {identical responses agree exactly} -body {
    lassign [response 31.25e-9 2001] times values
    compare::agreement $times $values 31.25e-9 $times $values 31.25e-9 $span
} -result 0.0

test compare-half-gain {a model at half the response misses the 20 % limit} -body {
    lassign [response 31.25e-9 2001] times values
    lassign [response 31.25e-9 2001 0.5] modelTimes modelValues
    set share [compare::agreement $modelTimes $modelValues 31.25e-9 $times $values 31.25e-9 $span]
    list [expr {abs($share - 50.0) < 0.01}] [expr {$share > 20}]
} -result {1 1}

test compare-double-gain {a model at twice the response misses the 20 % limit} -body {
    lassign [response 31.25e-9 2001] times values
    lassign [response 31.25e-9 2001 2.0] modelTimes modelValues
    set share [compare::agreement $modelTimes $modelValues 31.25e-9 $times $values 31.25e-9 $span]
    list [expr {abs($share - 100.0) < 0.01}] [expr {$share > 20}]
} -result {1 1}

test compare-sign {a response of the wrong sign shows as twice the peak} -body {
    lassign [response 31.25e-9 2001] times values
    lassign [response 31.25e-9 2001 -1.0] modelTimes modelValues
    expr {abs([compare::agreement $modelTimes $modelValues 31.25e-9 $times $values 31.25e-9 $span] - 200.0) < 0.01}
} -result 1

test compare-offset {a constant offset of a tenth of the peak reads 10 %} -body {
    lassign [response 31.25e-9 5001] times values
    set peak 0.0
    foreach t $times v $values {
        if {$t >= 31.25e-9 && $t <= 31.25e-9 + $span} { set peak [expr {max($peak, abs($v))}] }
    }
    set shifted [lmap v $values {expr {$v + 0.1 * $peak}}]
    format %.3f [compare::agreement $times $shifted 31.25e-9 $times $values 31.25e-9 $span]
} -result 10.000

test compare-grids {the same response on different grids agrees within 1 %} -body {
    lassign [response 31.25e-9 5001] times values
    lassign [response 31.25e-9 701] modelTimes modelValues
    expr {[compare::agreement $modelTimes $modelValues 31.25e-9 $times $values 31.25e-9 $span] < 1.0}
} -result 1

test compare-aligned {responses are aligned on their own step times} -body {
    lassign [response 31.25e-9 5001] times values
    lassign [response 40e-9 5001] modelTimes modelValues
    list [expr {[compare::agreement $modelTimes $modelValues 40e-9 $times $values 31.25e-9 $span] < 0.5}] \
         [expr {[compare::agreement $modelTimes $modelValues 31.25e-9 $times $values 31.25e-9 $span] > 20}]
} -result {1 1}

test compare-worst-late {the larger of two errors wins when it comes late} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 1 1 1 0}
    format %.6f [compare::agreement $times {0 1.1 1 1 1.3 0} 0 $times $values 0 5]
} -result 30.000000

test compare-worst-early {the larger of two errors wins when it comes early} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 1 1 1 0}
    format %.6f [compare::agreement $times {0 1.3 1 1 1.1 0} 0 $times $values 0 5]
} -result 30.000000

test compare-peak-by-magnitude {a negative peak of the transistors counts by its size} -body {
    set times {0 1 2 3}
    format %.6f [compare::agreement $times {0 -1.8 -0.5 0} 0 $times {0 -2 -0.5 0} 0 3]
} -result 10.000000

test compare-difference {a step run less its no-step run, on the step run's grid} -body {
    lmap v [dict get [compare::difference {0 1 2} {1 3 5} {0 2} {1 1}] values] {format %.3f $v}
} -result {0.000 2.000 4.000}

test compare-files {responses read from wrdata files} -body {
    set model [compare::response [file join $cases compare_model.txt] vctrl]
    set transistor [compare::response [file join $cases compare_transistor.txt] v(vctrl)]
    format %.6f [compare::agreement [dict get $model times] [dict get $model values] 1e-9 \
        [dict get $transistor times] [dict get $transistor values] 2e-9 4e-9]
} -result 25.000000

test compare-missing-file {a missing response file fails} -body {
    compare::response [file join $cases compare_none.txt] vctrl
} -returnCodes error -match glob -result {wave: cannot read*}

test compare-garbled-file {a garbled response file fails} -body {
    compare::response [file join $cases compare_garbled.txt] vctrl
} -returnCodes error -match glob -result {*non-number*}

test compare-missing-column {a file without the column fails} -body {
    compare::response [file join $cases compare_model.txt] v(out)
} -returnCodes error -match glob -result {*no column v(out)*}

test compare-empty {an empty response fails} -body {
    compare::agreement {} {} 0 {0 1 2} {0 1 0} 0 1
} -returnCodes error -match glob -result {*fewer than two points*}

test compare-unequal {unequal times and values fail} -body {
    compare::agreement {0 1 2} {0 1} 0 {0 1 2} {0 1 0} 0 1
} -returnCodes error -match glob -result {*3 times and 2 values*}

test compare-garbled {a non-number fails} -body {
    compare::agreement {0 1 2} {0 x 0} 0 {0 1 2} {0 1 0} 0 1
} -returnCodes error -match glob -result {*non-number*}

test compare-backwards {time that does not rise fails} -body {
    compare::agreement {0 2 1} {0 1 0} 0 {0 1 2} {0 1 0} 0 1
} -returnCodes error -match glob -result {*does not rise*}

test compare-short {a response that ends inside the span fails} -body {
    compare::agreement {0 1 2} {0 1 0} 0 {0 1 2} {0 1 0} 0 3
} -returnCodes error -match glob -result {*does not cover*}

test compare-flat {a transistor response of zero fails} -body {
    compare::agreement {0 1 2} {0 1 0} 0 {0 1 2} {0 0 0} 0 2
} -returnCodes error -match glob -result {*zero over the span*}

cleanupTests
