# Reading ngspice wrdata files and finding edges

namespace eval wave {}

# a finite number: Tcl's string is double also takes NaN and Inf
proc wave::isNumber {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value] && ![string match -nocase *i* $value]}
}

# wrdata written with wr_singlescale and wr_vecnames: one header line, then rows
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "wave: $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "wave: $path line $row has [llength $values] values, not $count"
        }
        foreach name $names value $values {
            if {![wave::isNumber $value]} {
                error "wave: $path line $row has a non-number '$value'"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# value at time t, interpolated between the points beside it
proc wave::at {times values t} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "wave: waveform of [llength $times] times and [llength $values] values"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "wave: time $t lies outside the waveform's [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Linearly interpolated crossings of level; edge is rise, fall or both
proc wave::crossings {times values level edge} {
    if {[llength $times] != [llength $values]} {
        error "wave: [llength $times] times against [llength $values] values"
    }
    if {$edge ni {rise fall both}} {
        error "wave: edge must be rise, fall or both, not '$edge'"
    }
    set found {}
    set previousTime [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set current [expr {$value - $level}]
        set rising [expr {$previous < 0 && $current >= 0}]
        set falling [expr {$previous > 0 && $current <= 0}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set share [expr {double($previous) / ($previous - $current)}]
            lappend found [expr {$previousTime + $share * ($time - $previousTime)}]
        }
        set previousTime $time
        set previous $current
    }
    return $found
}

proc wave::periods {times} {
    set result {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# columns of a table file, each of names present
proc wave::table {path names} {
    set columns [wave::read $path]
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "[file tail $path] has no column $name"
        }
    }
    return $columns
}

# columns of a table that a bench wrote in its run folder, each of names present
proc wave::runTable {file names} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [wave::table [file join $env(SIGNOFF_DIR) $file] $names]
}
