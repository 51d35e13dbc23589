# Edges of a model run: eprvcd files, counts and delays

# VCD from eprvcd -> dict name -> {time value time value ...}, times in seconds
proc model::readVcd {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end} $text -> count unit]} {
        error "model: $path has no timescale"
    }
    set scale [expr {$count * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0} $unit]}]
    set ids {}
    set signals {}
    set time 0.0
    set started 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)} $line -> id name]} {
            dict set ids $id $name
            dict set signals $name {}
        } elseif {[string match {$enddefinitions*} $line]} {
            set started 1
        } elseif {!$started || $line eq "" || [string index $line 0] eq "\$"} {
            continue
        } elseif {[regexp {^#(\d+)$} $line -> stamp]} {
            set time [expr {$stamp * $scale}]
        } elseif {[regexp {^([01xzXZuU])(.+)$} $line -> value id] && [dict exists $ids $id]} {
            dict lappend signals [dict get $ids $id] $time [string tolower $value]
        } else {
            error "model: $path has an unreadable line '$line'"
        }
    }
    if {[dict size $signals] == 0} {
        error "model: $path holds no signals"
    }
    return $signals
}

# times of a {time value ...} list where the value goes from before to after
proc model::transitions {changes before after} {
    set result {}
    set previous {}
    foreach {time value} $changes {
        if {$value eq $after && $previous eq $before} {
            lappend result $time
        }
        set previous $value
    }
    return $result
}

# rising edges of a {time value ...} list
proc model::rises {changes} {
    return [model::transitions $changes 0 1]
}

# clock rising edges in each period of the output, a clock edge within guard before an output edge counting to the next period
proc model::counts {clockRises outRises {guard 0.0}} {
    set result {}
    set index 0
    set clockCount [llength $clockRises]
    foreach start [lrange $outRises 0 end-1] end [lrange $outRises 1 end] {
        set count 0
        while {$index < $clockCount && [lindex $clockRises $index] <= $start - $guard} {
            incr index
        }
        while {$index < $clockCount && [lindex $clockRises $index] <= $end - $guard} {
            incr count
            incr index
        }
        lappend result $count
    }
    return $result
}

# delay from the last clock rise before each output rise, averaged; error if no pair
proc model::edgeDelay {clockRises outRises} {
    set delays {}
    set index 0
    set clockCount [llength $clockRises]
    foreach out $outRises {
        while {$index + 1 < $clockCount && [lindex $clockRises [expr {$index + 1}]] < $out} {
            incr index
        }
        if {$index < $clockCount && [lindex $clockRises $index] < $out} {
            lappend delays [expr {$out - [lindex $clockRises $index]}]
        }
    }
    if {[llength $delays] == 0} {
        error "model: no clock edge precedes an output edge"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# mean frequency of rising crossings in each window {from to ...}; times, values are the waveform
proc model::windowFrequencies {times values windows} {
    set crossings [wave::crossings $times $values 0.0 rise]
    set result {}
    foreach {from to} $windows {
        set inside {}
        foreach t $crossings {
            if {$t >= $from && $t <= $to} {
                lappend inside $t
            }
        }
        if {[llength $inside] < 3} {
            error "model: fewer than three rising crossings between $from and $to s"
        }
        lappend result [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
    }
    return $result
}
