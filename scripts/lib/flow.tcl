# Reading the stock flow's logs and OpenSTA's path reports

namespace eval flow {}

proc flow::readFile {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a finite decimal number, sign allowed
proc flow::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "flow: $what '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc flow::count {value what} {
    if {![regexp {^[0-9]+$} $value]} {
        error "flow: $what '$value' is not a count"
    }
    return [scan $value %d]
}

# The detailed router's count after its last iteration
proc flow::routeViolations {text} {
    set found [regexp -all -inline -line {Number of violations = (\S+?)\.?\s*$} $text]
    if {[llength $found] == 0} {
        error "flow: no detailed routing violation count"
    }
    if {![string match "*Complete detail routing*" $text]} {
        error "flow: detailed routing did not complete"
    }
    return [flow::count [lindex $found end] "routing violation count"]
}

# Nets that break the antenna rule in the last check
proc flow::antennaViolations {text} {
    set found [regexp -all -inline -line {Found (\S+) net violations} $text]
    if {[llength $found] == 0} {
        error "flow: no antenna check"
    }
    return [flow::count [lindex $found end] "antenna violation count"]
}

proc flow::violations {routeText antennaText} {
    expr {[flow::routeViolations $routeText] + [flow::antennaViolations $antennaText]}
}

# Slack of every path in a report_checks report, with its sign
proc flow::slacks {text} {
    set slacks {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> value verdict]} {
            continue
        }
        set slack [flow::number $value slack]
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "flow: slack $value marked $verdict"
        }
        lappend slacks $slack
    }
    if {[llength $slacks] == 0} {
        error "flow: the timing report holds no path"
    }
    return $slacks
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "flow: no value to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Rows of the last report_cell_usage table: type, count and area, Total last
proc flow::cellUsage {text} {
    set start [string last "Cell type report:" $text]
    if {$start < 0} {
        error "flow: no cell usage report"
    }
    set rows {}
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {![regexp {^\s+(\S.*?)\s+(\S+)\s+(\S+)\s*$} $line -> type count area]} {
            break
        }
        dict set rows $type [list [flow::count $count "$type count"] [flow::number $area "$type area"]]
        if {$type eq "Total"} {
            break
        }
    }
    if {![dict exists $rows Total]} {
        error "flow: the cell usage report has no total"
    }
    set count 0
    set area 0.0
    dict for {type row} $rows {
        if {$type ne "Total"} {
            incr count [lindex $row 0]
            set area [expr {$area + [lindex $row 1]}]
        }
    }
    lassign [dict get $rows Total] totalCount totalArea
    if {$count != $totalCount || abs($area - $totalArea) > 0.05} {
        error "flow: the cell usage rows do not add up to their total"
    }
    return $rows
}

# Logic cells and their area: the cell usage less fill and tap cells
proc flow::logic {text} {
    set count 0
    set area 0.0
    dict for {type row} [flow::cellUsage $text] {
        if {$type ni {Total "Fill cell" "Tap cell"}} {
            incr count [lindex $row 0]
            set area [expr {$area + [lindex $row 1]}]
        }
    }
    if {$count == 0} {
        error "flow: the cell usage report holds no logic cell"
    }
    return [list $count [expr {round($area * 10) / 10.0}]]
}

proc flow::cells {text} {
    lindex [flow::logic $text] 0
}

proc flow::area {text} {
    lindex [flow::logic $text] 1
}
