package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib compare.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set period [expr {1.0 / 96e6}]
set lead 0.5e-9
set stepTime [expr {3.5 * $period}]

# a damped response to a step at step, peaking near the tenth cycle
proc clean {after scale} {
    if {$after < 0} { return 0.0 }
    return [expr {$scale * 0.05 * exp(-$after / 150e-9) * sin(2 * acos(-1) * $after / 400e-9)}]
}

# reference-rate ripple: a pulse after each edge at k period + delay, gone by the next edge
proc ripple {t delay amplitude} {
    global period
    set phase [expr {fmod($t - $delay, $period)}]
    if {$phase < 0} { set phase [expr {$phase + $period}] }
    set x [expr {$phase / 1.5e-9}]
    return [expr {$amplitude * $x * exp(1 - $x)}]
}

# the response on a grid of count points over 320 ns, with ripple laid on it: the
# stepped run's ripple less the base run's, the stepped run's delay growing by drift
# seconds over the record
proc response {step count {scale 1.0} {amplitude 0.0} {drift 0.0}} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {320e-9 * $i / ($count - 1)}]
        set v [clean [expr {$t - $step}] $scale]
        if {$amplitude != 0} {
            set delay [expr {$t > $step ? $drift * ($t - $step) / (320e-9 - $step) : 0.0}]
            set v [expr {$v + [ripple $t [expr {$step + $delay}] $amplitude] - [ripple $t $step $amplitude]}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc share {model transistor {cycles 25}} {
    global stepTime period lead
    lassign $model modelTimes modelValues
    lassign $transistor times values
    compare::agreement $modelTimes $modelValues $stepTime $times $values $stepTime $period $cycles $lead
}

test compare-identical {identical responses agree exactly} -body {
    set r [response $stepTime 2001]
    share $r $r
} -result 0.0

test compare-half-gain {a model at half the response misses the 20 % limit} -body {
    set value [share [response $stepTime 2001 0.5] [response $stepTime 2001]]
    list [expr {abs($value - 50.0) < 0.01}] [expr {$value > 20}]
} -result {1 1}

test compare-double-gain {a model at twice the response misses the 20 % limit} -body {
    set value [share [response $stepTime 2001 2.0] [response $stepTime 2001]]
    list [expr {abs($value - 100.0) < 0.01}] [expr {$value > 20}]
} -result {1 1}

test compare-sign {a response of the wrong sign shows as twice the peak} -body {
    expr {abs([share [response $stepTime 2001 -1.0] [response $stepTime 2001]] - 200.0) < 0.01}
} -result 1

test compare-ripple-drift {reference-rate ripple with a drifting phase offset moves the figure by less than 2 points} -body {
    set model [response $stepTime 6401 0.9]
    set clean [share $model [response $stepTime 6401]]
    set rippled [share $model [response $stepTime 6401 1.0 0.02 0.5e-9]]
    list [format %.1f $clean] [expr {abs($rippled - $clean) < 2.0}]
} -result {10.0 1}

test compare-ripple-pointwise {the same ripple taken point by point would swamp the figure} -body {
    # every point of the rippled difference against the clean one, as the first loop compared
    lassign [response $stepTime 6401] times cleanValues
    lassign [response $stepTime 6401 1.0 0.02 0.5e-9] times rippledValues
    set worst 0.0
    set peak 0.0
    foreach c $cleanValues r $rippledValues {
        set worst [expr {max($worst, abs($r - $c))}]
        set peak [expr {max($peak, abs($c))}]
    }
    expr {100.0 * $worst / $peak > 20}
} -result 1

# the response with the oscillator's ripple on vctrl: the stepped run's ripple less the
# base run's, their phases apart by a share of a cycle that grows over the record
proc rfResponse {step count amplitude} {
    set times {}
    set values {}
    set omega [expr {2 * acos(-1) * 2.944e9}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {320e-9 * $i / ($count - 1)}]
        set shift [expr {$t > $step ? 2.0 * ($t - $step) / (320e-9 - $step) : 0.0}]
        lappend times $t
        lappend values [expr {[clean [expr {$t - $step}] 1.0] + $amplitude * (sin($omega * $t + $shift) - sin($omega * $t))}]
    }
    return [list $times $values]
}

test compare-rf-window {the oscillator's ripple averages out over a window of a few of its cycles} -body {
    set model [response $stepTime 2001 0.9]
    lassign $model modelTimes modelValues
    lassign [rfResponse $stepTime 64001 0.015] times values
    set windowed [compare::agreement $modelTimes $modelValues $stepTime $times $values $stepTime $period 25 $lead 2e-9]
    set point [compare::agreement $modelTimes $modelValues $stepTime $times $values $stepTime $period 25 $lead]
    list [expr {abs($windowed - 10.0) < 2.0}] [expr {abs($point - 10.0) > 5.0}]
} -result {1 1}

test compare-window-ramp {the mean of a ramp over a window is its middle} -body {
    lmap v [compare::samples {0 1 2 3 4} {0 1 2 3 4} {2.5 4} ramp 1.0] {format %.3f $v}
} -result {2.000 3.500}

test compare-window-grid {a window inside one grid step is still a mean} -body {
    format %.3f [compare::samples {0 10} {0 10} {3} ramp 2.0]
} -result 2.000

test compare-window-outside {a window that starts before the response fails} -body {
    compare::samples {0 1 2} {0 1 2} {0.5} ramp 1.0
} -returnCodes error -match glob -result {*does not cover*}

test compare-window-garbled {a negative width fails} -body {
    compare::samples {0 1 2} {0 1 2} {1.5} ramp -1
} -returnCodes error -match glob -result {*sampling width*}

test compare-offset {a constant offset of a tenth of the peak reads 10 %} -body {
    lassign [response $stepTime 5001] times values
    set peak 0.0
    foreach x [compare::samples $times $values [compare::cycleInstants $stepTime $period 25 $lead] transistor] {
        set peak [expr {max($peak, abs($x))}]
    }
    set shifted [lmap v $values {expr {$v + 0.1 * $peak}}]
    format %.3f [share [list $times $shifted] [list $times $values]]
} -result 10.000

test compare-grids {the same response on different grids agrees within 1 %} -body {
    expr {[share [response $stepTime 701] [response $stepTime 5001]] < 1.0}
} -result 1

test compare-aligned {responses are sampled on their own step edges} -body {
    lassign [response $stepTime 5001] times values
    set later [expr {$stepTime + $period}]
    lassign [response $later 5001] modelTimes modelValues
    list [expr {[compare::agreement $modelTimes $modelValues $later $times $values $stepTime $period 20 $lead] < 0.5}] \
         [expr {[compare::agreement $modelTimes $modelValues $stepTime $times $values $stepTime $period 20 $lead] > 20}]
} -result {1 1}

test compare-instants {samples sit lead before each edge after the step} -body {
    lmap t [compare::cycleInstants 10.0 4.0 3 0.5] {format %.1f $t}
} -result {13.5 17.5 21.5}

test compare-phase {a staircase that moves at each edge reads the level of the cycle that ends} -body {
    # level k from edge k (at 4 k) to edge k + 1
    set times {}
    set values {}
    for {set k 0} {$k < 6} {incr k} {
        lappend times [expr {4.0 * $k + 0.01}] [expr {4.0 * $k + 3.99}]
        lappend values $k $k
    }
    compare::samples $times $values [compare::cycleInstants 4.0 4.0 3 0.5] transistor
} -result {1.0 2.0 3.0}

# level k from edge k, at k period, to edge k + 1
proc staircase {period count} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$period * $k + 0.01}] [expr {$period * ($k + 1) - 0.01}]
        lappend values $k $k
    }
    return [list $times $values]
}

test compare-own-period {the transistors' samples follow their own reference period} -body {
    lassign [staircase 4.0 9] modelTimes modelValues
    lassign [staircase 5.0 9] times values
    list [compare::agreement $modelTimes $modelValues 4.0 $times $values 5.0 4.0 6 0.5 0.0 5.0] \
         [expr {[compare::agreement $modelTimes $modelValues 4.0 $times $values 5.0 4.0 6 0.5] > 10}]
} -result {0.0 1}

test compare-worst-late {the larger of two errors wins when it comes late} -body {
    format %.6f [compare::worstShare {0 1.1 1 1 1.3 0} {0 1 1 1 1 0}]
} -result 30.000000

test compare-worst-early {the larger of two errors wins when it comes early} -body {
    format %.6f [compare::worstShare {0 1.3 1 1 1.1 0} {0 1 1 1 1 0}]
} -result 30.000000

test compare-peak-by-magnitude {a negative peak of the transistors counts by its size} -body {
    format %.6f [compare::worstShare {0 -1.8 -0.5 0} {0 -2 -0.5 0}]
} -result 10.000000

test compare-difference {a step run less its no-step run, on the step run's grid} -body {
    lmap v [dict get [compare::difference {0 1 2} {1 3 5} {0 2} {1 1}] values] {format %.3f $v}
} -result {0.000 2.000 4.000}

test compare-files {responses read from wrdata files} -body {
    set model [compare::response [file join $cases compare_model.txt] vctrl]
    set transistor [compare::response [file join $cases compare_transistor.txt] v(vctrl)]
    format %.6f [compare::agreement [dict get $model times] [dict get $model values] 1e-9 \
        [dict get $transistor times] [dict get $transistor values] 2e-9 1e-9 3 0.0]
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
    compare::agreement {} {} 0 {0 1 2} {0 1 0} 0 1 1 0
} -returnCodes error -match glob -result {*fewer than two points*}

test compare-unequal {unequal times and values fail} -body {
    compare::agreement {0 1 2} {0 1} 0 {0 1 2} {0 1 0} 0 1 1 0
} -returnCodes error -match glob -result {*3 times and 2 values*}

test compare-garbled {a non-number fails} -body {
    compare::agreement {0 1 2} {0 x 0} 0 {0 1 2} {0 1 0} 0 1 1 0
} -returnCodes error -match glob -result {*non-number*}

test compare-garbled-sample {a non-number sample fails} -body {
    compare::worstShare {0 1 nan-ish} {0 1 1}
} -returnCodes error -match glob -result {*non-number*}

test compare-sample-count {sample lists of unequal length fail} -body {
    compare::worstShare {0 1} {0 1 1}
} -returnCodes error -match glob -result {*2 model samples against 3*}

test compare-no-samples {no samples fail} -body {
    compare::worstShare {} {}
} -returnCodes error -match glob -result {*no samples*}

test compare-backwards {time that does not rise fails} -body {
    compare::agreement {0 2 1} {0 1 0} 0 {0 1 2} {0 1 0} 0 1 1 0
} -returnCodes error -match glob -result {*does not rise*}

test compare-short {a response that ends before its last sample fails} -body {
    compare::agreement {0 1 2} {0 1 0} 0 {0 1 2} {0 1 0} 0 1 3 0
} -returnCodes error -match glob -result {*does not cover*}

test compare-bad-lead {a lead of a whole period fails} -body {
    compare::cycleInstants 0 1 3 1
} -returnCodes error -match glob -result {*within the period*}

test compare-bad-count {a cycle count that is not a positive integer fails} -body {
    compare::cycleInstants 0 1 2.5 0.1
} -returnCodes error -match glob -result {*positive integer*}

test compare-flat {a transistor response of zero fails} -body {
    compare::agreement {0 1 2} {0 1 0} 0 {0 1 2} {0 0 0} 0 1 1 0
} -returnCodes error -match glob -result {*zero over the span*}

cleanupTests
