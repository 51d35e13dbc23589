# Transistor loop deck and its lock figures

source [file join [file dirname [info script]] compare.tcl]

namespace eval loopdeck {}

# Rising reference edges: cycle k at start + k period. Edges from cycle advanceCycle
# on come advance earlier, and from stepCycle on step later. shifts is a list of
# cycle and delay pairs, each added to that cycle's edge.
proc loopdeck::referenceEdges {period cycles start {advance 0.0} {advanceCycle 0} {step 0.0} {stepCycle 0} {shifts {}}} {
    set delay [dict create]
    foreach {cycle shift} $shifts {
        if {![string is integer -strict $cycle] || $cycle < 0 || $cycle >= $cycles || ![string is double -strict $shift]} {
            error "loopdeck: '$cycle $shift' is not a cycle of the $cycles edges and a delay"
        }
        dict set delay $cycle $shift
    }
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$start + $k * $period}]
        if {$k >= $advanceCycle} { set t [expr {$t - $advance}] }
        if {$k >= $stepCycle} { set t [expr {$t + $step}] }
        if {[dict exists $delay $k]} { set t [expr {$t + [dict get $delay $k]}] }
        lappend edges $t
    }
    return $edges
}

# PWL points of a 0 to vdd clock with the given rising edges, high for half a period
proc loopdeck::edgesPwl {edges period edge vdd} {
    set points [list 0 0]
    set previous 0.0
    foreach start $edges {
        if {![string is double -strict $start] || $start <= $previous} {
            error "loopdeck: reference edge '$start' does not follow $previous"
        }
        set middle [expr {$start + $period / 2.0}]
        lappend points $start 0 [expr {$start + $edge}] $vdd $middle $vdd [expr {$middle + $edge}] 0
        set previous [expr {$middle + $edge}]
    }
    set text {}
    foreach {time value} $points {
        append text [format " %.6e %.4f" $time $value]
    }
    return $text
}

# Largest offset of the running mean of window consecutive samples from its first value
proc loopdeck::drift {samples window} {
    if {![string is integer -strict $window] || $window < 1} {
        error "loopdeck: the window must be a positive integer, not '$window'"
    }
    if {[llength $samples] < $window} {
        error "loopdeck: [llength $samples] samples, fewer than a window of $window"
    }
    foreach value $samples {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "loopdeck: sample '$value' is not a number"
        }
    }
    set worst 0.0
    set first {}
    for {set i 0} {$i + $window <= [llength $samples]} {incr i} {
        set mean [expr {[tcl::mathop::+ {*}[lrange $samples $i [expr {$i + $window - 1}]]] / double($window)}]
        if {$first eq {}} { set first $mean }
        set worst [expr {max($worst, abs($mean - $first))}]
    }
    return $worst
}

# Delay of each divider edge after the latest reference edge before it; divider edges
# before the first reference edge are left out
proc loopdeck::lags {referenceEdges dividerEdges} {
    foreach {name edges} [list reference $referenceEdges divider $dividerEdges] {
        set previous -Inf
        foreach t $edges {
            if {![string is double -strict $t] || $t <= $previous} {
                error "loopdeck: $name edge '$t' is not a number after $previous"
            }
            set previous $t
        }
    }
    set result {}
    set index -1
    set count [llength $referenceEdges]
    foreach t $dividerEdges {
        while {$index + 1 < $count && [lindex $referenceEdges [expr {$index + 1}]] < $t} {
            incr index
        }
        if {$index >= 0} {
            lappend result [expr {$t - [lindex $referenceEdges $index]}]
        }
    }
    if {[llength $result] == 0} {
        error "loopdeck: no divider edge follows a reference edge"
    }
    return $result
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

# Phase wander of the divider at reference edges 1 to last: edge k lags the divider's
# first edge (at edge 1) by the sum of the first k - 1 divider periods, ratios of clock
# cycles at frequency, less k - 1 reference periods. Returns the wander at each edge.
proc loopdeck::wanders {ratios frequency period last} {
    if {[llength $ratios] < $last - 1} {
        error "loopdeck: [llength $ratios] divider periods, fewer than the [expr {$last - 1}] before edge $last"
    }
    set wander 0.0
    set result {}
    for {set k 1} {$k <= $last} {incr k} {
        lappend result $wander
        if {$k < $last} {
            set ratio [lindex $ratios [expr {$k - 1}]]
            if {![string is integer -strict $ratio] || $ratio < 1} {
                error "loopdeck: divider ratio '$ratio' is not a positive integer"
            }
            set wander [expr {$wander + $ratio / double($frequency) - $period}]
        }
    }
    return $result
}

# Mean phase wander of the divider over reference edges first to last (loopdeck::wanders)
proc loopdeck::wander {ratios frequency period first last} {
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $first < 1 || $last < $first} {
        error "loopdeck: edges $first to $last are not a range from edge 1 on"
    }
    set window [lrange [loopdeck::wanders $ratios $frequency $period $last] [expr {$first - 1}] end]
    return [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
}

# The modulator's start, as delays of the reference edges. Its pipeline gives the integer
# ratio for the first periods after the divider's release, so the divider's first edges
# wander to one side of where they run once it has started: wander at edge k is the sum
# of the first k - 1 periods less k - 1 reference periods, against its mean over edges
# settledFrom to settledTo. From edge first on, each edge is delayed by the wander less
# that mean, so that it lags by the mean, until the wander comes within a tenth of a
# clock period of the mean or crosses it. Returns cycle and delay pairs for
# loopdeck::referenceEdges (edge k is cycle k).
proc loopdeck::walk {ratios frequency period first settledFrom settledTo} {
    if {![string is integer -strict $first] || ![string is integer -strict $settledFrom] || ![string is integer -strict $settledTo] \
            || $first < 1 || $settledFrom <= $first || $settledTo < $settledFrom} {
        error "loopdeck: edges $first and $settledFrom to $settledTo do not give a start before a settled range"
    }
    set wanders [loopdeck::wanders $ratios $frequency $period $settledTo]
    set settled [lrange $wanders [expr {$settledFrom - 1}] [expr {$settledTo - 1}]]
    set mean [expr {[tcl::mathop::+ {*}$settled] / [llength $settled]}]
    set near [expr {0.1 / $frequency}]
    set side [expr {[lindex $wanders [expr {$first - 1}]] >= $mean ? 1 : -1}]
    set shifts {}
    for {set k $first} {$k < $settledFrom} {incr k} {
        set offset [expr {[lindex $wanders [expr {$k - 1}]] - $mean}]
        if {abs($offset) <= $near || $offset * $side < 0} {
            break
        }
        lappend shifts $k $offset
    }
    return $shifts
}

# Trapezoidal integration at a fixed step h runs a resonance at f as atan(pi f h) / (pi h),
# slower the longer the step. An oscillator that ran at frequency at max step reference runs
# at this ratio of it at max step step.
proc loopdeck::trapRatio {frequency step reference} {
    foreach {name value} [list frequency $frequency step $step reference $reference] {
        if {![string is double -strict $value] || $value <= 0} {
            error "loopdeck: the $name must be a positive number, not '$value'"
        }
    }
    set pi [expr {acos(-1)}]
    foreach h [list $step $reference] {
        if {$pi * $frequency * $h >= 0.5} {
            error "loopdeck: a step of $h s leaves fewer than 2 pi points a cycle at $frequency Hz"
        }
    }
    set exact [expr {tan($pi * $frequency * $reference) / ($pi * $reference)}]
    return [expr {atan($pi * $exact * $step) / ($pi * $step * $frequency)}]
}

# Pin names of an xschem symbol, in its order
proc loopdeck::symbolPins {path} {
    if {![file readable $path]} {
        error "loopdeck: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins [lmap {-> name} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=} $text] {set name}]
    if {[llength $pins] == 0} {
        error "loopdeck: $path has no pins"
    }
    return $pins
}

# Instance line of the top subcircuit skilo, its ports on the deck's nets of the same
# names and vss on ground; every port must be one of nets or vss
proc loopdeck::topInstance {topText nets} {
    if {![regexp -line {^\.subckt\s+skilo\s+(.*)$} $topText -> ports]} {
        error "loopdeck: the top netlist has no .subckt skilo line"
    }
    set connections {}
    foreach port $ports {
        if {$port eq "vss"} {
            lappend connections 0
        } elseif {$port in $nets} {
            lappend connections $port
        } else {
            error "loopdeck: the top has a port $port that the deck does not connect"
        }
    }
    return "xtop [join $connections] skilo"
}
