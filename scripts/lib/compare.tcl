# Agreement of the model's and the transistors' responses to a reference phase step

source [file join [file dirname [info script]] wave.tcl]

namespace eval compare {}

# times and values of one column of a wrdata file: dict times values
proc compare::response {path column} {
    set columns [wave::read $path]
    if {![dict exists $columns $column]} {
        error "compare: $path has no column $column"
    }
    set scale [lindex [dict keys $columns] 0]
    return [dict create times [dict get $columns $scale] values [dict get $columns $column]]
}

# check a sampled response: numbers, equal lengths, at least two points, time rising
proc compare::check {times values what} {
    if {[llength $times] != [llength $values]} {
        error "compare: the $what response has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "compare: the $what response has fewer than two points"
    }
    set previous -Inf
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "compare: the $what response holds a non-number"
        }
        if {$t <= $previous} {
            error "compare: the $what response's time does not rise at $t"
        }
        set previous $t
    }
}

# linear interpolation at t, walking forward from index
proc compare::sample {times values t indexName} {
    upvar $indexName index
    set last [expr {[llength $times] - 1}]
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# a step run less its no-step run, on the step run's grid: dict times values
proc compare::difference {times values baseTimes baseValues} {
    compare::check $times $values step
    compare::check $baseTimes $baseValues no-step
    if {[lindex $times 0] < [lindex $baseTimes 0] || [lindex $times end] > [lindex $baseTimes end]} {
        error "compare: the no-step run does not span the step run"
    }
    set index 0
    set result {}
    foreach t $times v $values {
        lappend result [expr {$v - [compare::sample $baseTimes $baseValues $t index]}]
    }
    return [dict create times $times values $result]
}

# instants just before each of count reference edges after the step edge at step
proc compare::cycleInstants {step period count lead} {
    foreach {name value} [list step $step period $period lead $lead] {
        if {![string is double -strict $value]} {
            error "compare: the $name is '$value', not a number"
        }
    }
    if {$period <= 0 || $lead < 0 || $lead >= $period} {
        error "compare: a lead of $lead must lie within the period of $period"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "compare: the cycle count must be a positive integer, not '$count'"
    }
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [expr {$step + $k * $period - $lead}]
    }
    return $result
}

# Values of a response at rising instants, each inside the response. With a width, each
# value is the mean over the width that ends at the instant (trapezoidal).
proc compare::samples {times values instants what {width 0.0}} {
    compare::check $times $values $what
    if {![string is double -strict $width] || $width < 0} {
        error "compare: the sampling width must be a time of zero or more, not '$width'"
    }
    set index 0
    set previous -Inf
    set result {}
    set count [llength $times]
    foreach instant $instants {
        if {![string is double -strict $instant]} {
            error "compare: the $what sampling instant '$instant' is not a number"
        }
        if {$instant <= $previous} {
            error "compare: the $what sampling instants do not rise at $instant"
        }
        set from [expr {$instant - $width}]
        if {$from < [lindex $times 0] || $instant > [lindex $times end]} {
            error "compare: the $what response does not cover the instant $instant"
        }
        set value [compare::sample $times $values $from index]
        if {$width > 0} {
            set sum 0.0
            set time $from
            set next [expr {$index + 1}]
            while {$next < $count && [lindex $times $next] < $instant} {
                set t1 [lindex $times $next]
                set v1 [lindex $values $next]
                set sum [expr {$sum + 0.5 * ($value + $v1) * ($t1 - $time)}]
                set time $t1
                set value $v1
                incr next
            }
            set end [compare::sample $times $values $instant index]
            set sum [expr {$sum + 0.5 * ($value + $end) * ($instant - $time)}]
            set value [expr {$sum / $width}]
        }
        lappend result $value
        set previous $instant
    }
    return $result
}

# worst absolute difference of two cycle-sampled responses, as a share in %
# of the transistors' peak absolute sample
proc compare::worstShare {modelSamples transistorSamples} {
    if {[llength $modelSamples] != [llength $transistorSamples]} {
        error "compare: [llength $modelSamples] model samples against [llength $transistorSamples] transistor samples"
    }
    if {[llength $modelSamples] == 0} {
        error "compare: no samples to compare"
    }
    set worst 0.0
    set peak 0.0
    foreach m $modelSamples x $transistorSamples {
        if {![string is double -strict $m] || ![string is double -strict $x]} {
            error "compare: a sample is a non-number"
        }
        set worst [expr {max($worst, abs($m - $x))}]
        set peak [expr {max($peak, abs($x))}]
    }
    if {$peak <= 0} {
        error "compare: the transistors' response is zero over the span"
    }
    return [expr {100.0 * $worst / $peak}]
}

# Agreement of two step responses, each sampled just before the reference edges
# that follow its own step edge, as its mean over width ending lead seconds ahead of
# each, where no pump current flows. The two runs drift apart by a fraction of an
# oscillator cycle, so a point-by-point comparison would mostly measure the
# reference-rate ripple, and a single point the oscillator's own ripple on vctrl.
# The transistors' reference may run at a period of its own (transistorPeriod).
proc compare::agreement {modelTimes modelValues modelStep transistorTimes transistorValues transistorStep period cycles lead {width 0.0} {transistorPeriod {}}} {
    if {$transistorPeriod eq {}} {
        set transistorPeriod $period
    }
    set model [compare::samples $modelTimes $modelValues \
                   [compare::cycleInstants $modelStep $period $cycles $lead] model $width]
    set transistor [compare::samples $transistorTimes $transistorValues \
                        [compare::cycleInstants $transistorStep $transistorPeriod $cycles $lead] transistor $width]
    return [compare::worstShare $model $transistor]
}
