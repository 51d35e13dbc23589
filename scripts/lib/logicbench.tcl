# Reading the logic bench's oscillator table and its case logs

namespace eval logicbench {
    variable codes 64
}

# Band table of the vco bench: comment lines, a header, then one row a code with the
# frequency in MHz at vctrl 0.5 and 1.2 V and the gain between them
proc logicbench::read_table {path} {
    variable codes
    if {![file readable $path]} {
        error "logicbench: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set header 0
    set number {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne "code f_low_tune_mhz f_high_tune_mhz kvco_mhz_per_v"} {
                error "logicbench: $path has no table header"
            }
            set header 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "logicbench: $path: row '$line' does not hold four fields"
        }
        lassign $fields code low high gain
        if {![string is digit -strict $code] || $code != [llength $rows]} {
            error "logicbench: $path: row '$line' is out of order"
        }
        foreach value [list $low $high $gain] {
            if {![regexp $number $value]} {
                error "logicbench: $path: '$value' is not a number"
            }
        }
        if {$low <= 0 || $high <= $low} {
            error "logicbench: $path: code $code does not rise with vctrl ($low to $high MHz)"
        }
        if {[llength $rows] > 0 && $low >= [lindex $rows end 1]} {
            error "logicbench: $path: code $code is not below code [expr {$code - 1}]"
        }
        lappend rows [list $code $low $high $gain]
    }
    if {[llength $rows] != $codes} {
        error "logicbench: $path holds [llength $rows] codes, not $codes"
    }
    return $rows
}

# One case's output: every line must be a check, a figure, the case summary or the
# simulator's note of $finish. Gives a dict of checks, failures, failed and figures.
proc logicbench::parse_case {name text} {
    set checks 0
    set failed {}
    set figures {}
    set summary {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^check (\S+) (\S+) ok$} $line -> owner check]} {
            set message ""
        } elseif {[regexp {^check (\S+) (\S+) FAIL (.*)$} $line -> owner check message]} {
            lappend failed "$check: $message"
        } elseif {[regexp {^figure (\S+) (\S+) = (\S+)$} $line -> owner figure value]} {
            if {![string is double -strict $value]} {
                error "logicbench: $name: figure $figure is not a number: $value"
            }
            dict set figures $figure $value
            continue
        } elseif {[regexp {^case (\S+) checks = (\d+) failures = (\d+)$} $line -> owner total count]} {
            if {$owner ne $name || $summary ne ""} {
                error "logicbench: $name: unexpected summary '$line'"
            }
            set summary [list $total $count]
            continue
        } elseif {[regexp {^- \S+:\d+: Verilog \$finish$} $line]} {
            continue
        } else {
            error "logicbench: $name: unparsed line '$line'"
        }
        if {$owner ne $name} {
            error "logicbench: $name: a check of case $owner"
        }
        if {$summary ne ""} {
            error "logicbench: $name: a check after the summary"
        }
        incr checks
    }
    if {$summary eq ""} {
        error "logicbench: $name: no summary line"
    }
    lassign $summary total count
    if {$total != $checks || $count != [llength $failed]} {
        error "logicbench: $name: the summary says $total checks and $count failures,\
            the log holds $checks and [llength $failed]"
    }
    if {$checks == 0} {
        error "logicbench: $name: no checks"
    }
    return [dict create checks $checks failures [llength $failed] failed $failed figures $figures]
}

# The reset test's output: sample lines and one count
proc logicbench::parse_reset {text} {
    set unknowns {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^unknown \S+ at [0-9.]+ ns: \S+$} $line]} {
            continue
        } elseif {[regexp {^reset_unknowns = (\d+)$} $line -> count]} {
            if {$unknowns ne ""} {
                error "logicbench: two reset counts"
            }
            set unknowns $count
        } elseif {[regexp {^\S+:\d+: \$finish called at \d+ \(\S+\)$} $line]} {
            continue
        } else {
            error "logicbench: reset test: unparsed line '$line'"
        }
    }
    if {$unknowns eq ""} {
        error "logicbench: reset test: no count"
    }
    return $unknowns
}
