# Divider period checks against the asked ratios

namespace eval divider {}

proc divider::ascending {name times} {
    if {[llength $times] == 0} {
        error "divider: no $name edges"
    }
    set previous {}
    foreach time $times {
        if {![string is double -strict $time]} {
            error "divider: $name edge '$time' is not a number"
        }
        if {$previous ne "" && $time <= $previous} {
            error "divider: $name edges are not in ascending order at $time"
        }
        set previous $time
    }
}

# Clock rising edges in each divider period, from one divider edge (excluded)
# to the next (included)
proc divider::counts {clockEdges dividerEdges} {
    divider::ascending clock $clockEdges
    if {[llength $dividerEdges] > 0} {
        divider::ascending divider $dividerEdges
        if {[lindex $dividerEdges 0] < [lindex $clockEdges 0]
                || [lindex $dividerEdges end] > [lindex $clockEdges end]} {
            error "divider: the clock record does not span the divider edges"
        }
    }

    set result {}
    if {[llength $dividerEdges] < 2} {
        return $result
    }
    set index 0
    set total [llength $clockEdges]
    set start [lindex $dividerEdges 0]
    while {$index < $total && [lindex $clockEdges $index] <= $start} {
        incr index
    }
    foreach stop [lrange $dividerEdges 1 end] {
        set count 0
        while {$index < $total && [lindex $clockEdges $index] <= $stop} {
            incr count
            incr index
        }
        lappend result $count
    }
    return $result
}

# Number of divider periods whose clock count differs from the asked ratio.
# asked holds one ratio for each period, starting at the first divider edge.
# An asked period that never ended (too few divider edges) counts as wrong,
# and periods beyond the asked list are not judged.
proc divider::errors {clockEdges dividerEdges asked} {
    if {[llength $asked] == 0} {
        error "divider: no asked ratios"
    }
    foreach ratio $asked {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            error "divider: asked ratio '$ratio' is not a positive integer"
        }
    }

    set counts [divider::counts $clockEdges $dividerEdges]
    set wrong 0
    foreach ratio $asked count [lrange $counts 0 [expr {[llength $asked] - 1}]] {
        if {$count eq "" || $count != $ratio} {
            incr wrong
        }
    }
    return $wrong
}

# Ratio 4m + a from logic levels, bits MSB first
proc divider::ratio {mBits aBits threshold} {
    set m 0
    foreach level $mBits {
        set m [expr {2 * $m + ($level > $threshold)}]
    }
    set a 0
    foreach level $aBits {
        set a [expr {2 * $a + ($level > $threshold)}]
    }
    return [expr {4 * $m + $a}]
}

# Ratio asked for each period of a bench record: the word on m3..m0 and a1, a0 just
# before each divider edge, which the counters load at that edge
proc divider::asked {data edges threshold} {
    set times [dict get $data time]
    set result {}
    foreach edge $edges {
        set at [expr {$edge - 100e-12}]
        set mBits {}
        foreach name {v(m3) v(m2) v(m1) v(m0)} {
            lappend mBits [wave::at $times [dict get $data $name] $at]
        }
        set aBits {}
        foreach name {v(a1) v(a0)} {
            lappend aBits [wave::at $times [dict get $data $name] $at]
        }
        lappend result [divider::ratio $mBits $aBits $threshold]
    }
    return $result
}

# Judgements missing where a ratio was asked fewer than wanted times
proc divider::shortfall {asked ratios wanted} {
    if {![string is integer -strict $wanted] || $wanted < 1} {
        error "divider: wanted count '$wanted' is not a positive integer"
    }
    if {[llength $ratios] == 0} {
        error "divider: no ratios to judge"
    }
    set missing 0
    foreach ratio $ratios {
        set seen [llength [lsearch -all -exact $asked $ratio]]
        if {$seen < $wanted} {
            incr missing [expr {$wanted - $seen}]
        }
    }
    return $missing
}

# Mean rate of a run of edges, in edges per second
proc divider::rate {edges} {
    divider::ascending rate $edges
    if {[llength $edges] < 2} {
        error "divider: one edge gives no rate"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}
