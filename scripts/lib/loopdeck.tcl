# Transistor loop deck and its lock figures

source [file join [file dirname [info script]] compare.tcl]

namespace eval loopdeck {}

# PWL points of a 0 to vdd square wave; edges from cycle stepCycle on come late by step
proc loopdeck::clockPwl {period edge vdd cycles delay {step 0} {stepCycle 0}} {
    set points [list 0 0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$delay + $cycle * $period + ($cycle >= $stepCycle ? $step : 0)}]
        set middle [expr {$start + $period / 2.0}]
        lappend points $start 0 [expr {$start + $edge}] $vdd $middle $vdd [expr {$middle + $edge}] 0
    }
    set text {}
    foreach {time value} $points {
        append text [format " %.6e %.4f" $time $value]
    }
    return $text
}

# Time average of a sampled response over [from, to], trapezoidal
proc loopdeck::mean {times values from to} {
    compare::check $times $values response
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "loopdeck: the window $from to $to is outside the response"
    }
    set index 0
    set grid [list $from]
    foreach time $times {
        if {$time > $from && $time < $to} { lappend grid $time }
    }
    lappend grid $to
    set sum 0.0
    set previous {}
    foreach time $grid {
        set value [compare::sample $times $values $time index]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * ($time - $t0)}]
        }
        set previous [list $time $value]
    }
    return [expr {$sum / ($to - $from)}]
}

# Logic level of a sampled signal at given times, 1 above half of vdd
proc loopdeck::levels {times values instants vdd} {
    set index 0
    set result {}
    foreach instant $instants {
        lappend result [expr {[compare::sample $times $values $instant index] > $vdd / 2.0}]
    }
    return $result
}
