# Oscillator band measurements: frequency, code overlap and gain spread

source [file join [file dirname [info script]] startup.tcl]

namespace eval vco {
    variable codes 64
    variable lowTune 0.5
    variable highTune 1.2
}

# Frequency from the rising zero crossings of a differential signal
proc vco::frequency {times values} {
    foreach value $values {
        if {$value != $value} {
            error "vco: the signal holds a NaN"
        }
    }
    set edges [wave::crossings $times $values 0 rise]
    if {[llength $edges] < 3} {
        error "vco: only [llength $edges] rising crossings, too few for a frequency"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    return [expr {([llength $edges] - 1) / ($last - $first)}]
}

# Frequency of a run from its rising zero crossings after the swing has settled within
# the start-up band, with at least minimum seconds of settled swing to read, as a pair
# frequency settle-time
proc vco::settledFrequency {times values {minimum 2e-9}} {
    set settled [startup::settle [startup::peaks $times $values]]
    set start [dict get $settled settle]
    set span [expr {[lindex $times end] - $start}]
    if {$span < $minimum} {
        error [format "vco: only %.2f ns of settled swing, fewer than %.2f" [expr {$span * 1e9}] [expr {$minimum * 1e9}]]
    }
    set first 0
    while {[lindex $times $first] < $start} {
        incr first
    }
    return [list [frequency [lrange $times $first end] [lrange $values $first end]] $start]
}

# Overlap of two code ranges, each given as {f at the low tune, f at the high tune}.
# The share is of the smaller span. The endpoints are used as given, so a range
# whose gain has the wrong sign comes out as a negative overlap.
proc vco::overlap {first second} {
    foreach range [list $first $second] {
        if {[llength $range] != 2} {
            error "vco: a code range needs two frequencies, not '$range'"
        }
    }
    lassign $first lowA highA
    lassign $second lowB highB
    set common [expr {min($highA, $highB) - max($lowA, $lowB)}]
    set span [expr {min(abs($highA - $lowA), abs($highB - $lowB))}]
    if {$span == 0} {
        error "vco: a code range has no span"
    }
    return [expr {100.0 * $common / $span}]
}

# The table is a dict of code -> {f at the low tune, f at the high tune}
proc vco::check {table} {
    variable codes
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            error "vco: code $code is missing"
        }
        set range [dict get $table $code]
        if {[llength $range] != 2} {
            error "vco: code $code has '$range', not two frequencies"
        }
        foreach value $range {
            if {![string is double -strict $value]} {
                error "vco: code $code has a non-number '$value'"
            }
        }
    }
}

# Least overlap over every pair of adjacent codes, in percent
proc vco::overlap_min {table} {
    variable codes
    check $table
    set least {}
    for {set code 1} {$code < $codes} {incr code} {
        set share [overlap [dict get $table [expr {$code - 1}]] [dict get $table $code]]
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    return $least
}

# Gain of each code averaged over the tuning window, in the table's unit per volt
proc vco::gains {table} {
    variable codes
    variable lowTune
    variable highTune
    check $table
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        lassign [dict get $table $code] low high
        lappend result [expr {($high - $low) / ($highTune - $lowTune)}]
    }
    return $result
}

# Half the spread of a list of gains as a share of their mean, in percent
proc vco::spread {gains} {
    if {[llength $gains] < 2} {
        error "vco: a spread needs two gains or more"
    }
    set sum 0.0
    foreach gain $gains {
        set sum [expr {$sum + $gain}]
    }
    set mean [expr {$sum / [llength $gains]}]
    if {$mean <= 0} {
        error "vco: the mean gain is $mean, not positive"
    }
    set largest [tcl::mathfunc::max {*}$gains]
    set smallest [tcl::mathfunc::min {*}$gains]
    return [expr {100.0 * ($largest - $smallest) / 2.0 / $mean}]
}

# Mean step between adjacent codes at mid window, positive when a higher code is lower
proc vco::code_step {table} {
    variable codes
    check $table
    set last [expr {$codes - 1}]
    lassign [dict get $table 0] low high
    set top [expr {($low + $high) / 2.0}]
    lassign [dict get $table $last] low high
    set bottom [expr {($low + $high) / 2.0}]
    return [expr {($top - $bottom) / $last}]
}

# The vco bench deck for codes first to final, with the corner's models and cells included and
# any .nodeset lines after them, for a command bench that runs several such ranges side by side
proc vco::partDeck {text header netlist first final {nodesets {}}} {
    foreach value [list $first $final] {
        if {![string is entier -strict $value] || $value < 0 || $value >= $vco::codes} {
            error "vco: a code range needs codes from 0 to [expr {$vco::codes - 1}], not '$value'"
        }
    }
    if {$first > $final} {
        error "vco: the code range $first to $final is empty"
    }
    set lines [split $text \n]
    foreach {name value} [list first $first final $final] {
        set index [lsearch -exact $lines ".csparam $name=[expr {$name eq {first} ? 0 : $vco::codes - 1}]"]
        if {$index < 0} {
            error "vco: the deck has no default .csparam $name"
        }
        lset lines $index ".csparam $name=$value"
    }
    return [join [linsert $lines 1 ".include $header" ".include $netlist" {*}$nodesets] \n]
}

# The vco bench's circuit at code 0 and the low tune with its control block replaced by one
# operating point, whose node voltages the log prints between two marks
proc vco::seedDeck {text header netlist} {
    set start [string first "\n.control\n" $text]
    set end [string first "\n.endc\n" $text]
    if {$start < 0 || $end < $start} {
        error "vco: the deck has no .control block"
    }
    set circuit [string range $text 0 $start]
    set control [join {.control {option klu} op {echo seed begin} {print all} {echo seed end} .endc .end} \n]
    set lines [split $circuit$control \n]
    return [join [linsert $lines 1 ".include $header" ".include $netlist"] \n]
}

# .nodeset lines from the node voltages of a seed run's log; branch currents and the devices'
# internal nodes, whose names hold a #, are left out
proc vco::nodesets {log} {
    if {![regexp {seed begin\n(.*)\nseed end} $log -> block]} {
        error "vco: the seed run's log has no node voltages"
    }
    set result {}
    foreach line [split $block \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] || ![wave::isNumber $value]} {
            error "vco: the seed run's log has '$line', not a node voltage"
        }
        if {[string first # $name] < 0} {
            lappend result ".nodeset v($name)=$value"
        }
    }
    if {[llength $result] == 0} {
        error "vco: the seed run's log has no node voltages"
    }
    return $result
}

# Run the decks of jobs, a list of name deck pairs, in workDir with at most limit ngspice
# processes at once, each started as soon as one ends; fails on the first run that fails
proc vco::runAll {workDir jobs limit} {
    if {![string is entier -strict $limit] || $limit < 1} {
        error "vco: at most '$limit' runs at once is no limit"
    }
    if {[llength $jobs] % 2 != 0} {
        error "vco: the jobs need a deck for every name"
    }
    set running {}
    foreach {name deck} $jobs {
        while {[llength $running] >= $limit} {
            set running [waitOne $running]
        }
        lappend running [model::launch $workDir $name $deck]
    }
    while {[llength $running] > 0} {
        set running [waitOne $running]
    }
}

# Wait until one of the running handles has ended, finish it and return the others
proc vco::waitOne {running} {
    while 1 {
        foreach handle $running {
            if {[file exists [file join [dict get $handle workDir] [dict get $handle name].rc]]} {
                model::finish $handle
                return [lsearch -all -inline -not -exact $running $handle]
            }
        }
        after 200
    }
}
