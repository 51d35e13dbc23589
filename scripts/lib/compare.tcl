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

# worst absolute difference of two responses over span after each one's step time,
# as a share in % of the transistors' peak absolute response there
proc compare::agreement {modelTimes modelValues modelStep transistorTimes transistorValues transistorStep span} {
    compare::check $modelTimes $modelValues model
    compare::check $transistorTimes $transistorValues transistor
    if {![string is double -strict $span] || $span <= 0} {
        error "compare: the span must be a positive time, not '$span'"
    }
    foreach {what times step} [list model $modelTimes $modelStep transistor $transistorTimes $transistorStep] {
        if {![string is double -strict $step]} {
            error "compare: the $what step time is '$step'"
        }
        if {$step < [lindex $times 0] || $step + $span > [lindex $times end]} {
            error "compare: the $what response does not cover its step time plus the span"
        }
    }

    # every point of both grids inside the window, in time after the step
    set grid {}
    foreach t $modelTimes {
        set after [expr {$t - $modelStep}]
        if {$after >= 0 && $after <= $span} { lappend grid $after }
    }
    foreach t $transistorTimes {
        set after [expr {$t - $transistorStep}]
        if {$after >= 0 && $after <= $span} { lappend grid $after }
    }
    lappend grid 0.0 $span
    set grid [lsort -real -unique $grid]

    set worst 0.0
    set peak 0.0
    set modelIndex 0
    set transistorIndex 0
    foreach after $grid {
        set m [compare::sample $modelTimes $modelValues [expr {$modelStep + $after}] modelIndex]
        set x [compare::sample $transistorTimes $transistorValues [expr {$transistorStep + $after}] transistorIndex]
        set worst [expr {max($worst, abs($m - $x))}]
        set peak [expr {max($peak, abs($x))}]
    }
    if {$peak <= 0} {
        error "compare: the transistors' response is zero over the span"
    }
    return [expr {100.0 * $worst / $peak}]
}
