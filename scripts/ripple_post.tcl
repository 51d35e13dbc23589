# Supply sideband, pushing and regulator rejection from the ripple bench's record

source [file join [file dirname [info script]] lib wave.tcl]

namespace eval ripple {
    variable modulation 10e6
    variable pi [expr {acos(-1)}]
    variable bandLow 2904e6
    variable bandHigh 2984e6
    variable nint 15
    variable frac 349525
}

# Least-squares solution of rows * x = values, rows given as lists of basis values
proc ripple::fit {rows values {weights {}}} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    if {$weights eq ""} {
        set weights [lrepeat [llength $rows] 1.0]
    }
    foreach row $rows value $values weight $weights {
        for {set i 0} {$i < $size} {incr i} {
            set scaled [expr {$weight * [lindex $row $i]}]
            for {set j $i} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $scaled * [lindex $row $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + $scaled * $value}]
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set normal($i,$j) $normal($j,$i)
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($normal($pivot,$column)) < 1e-300} {
            error "ripple: singular fit"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $normal($column,$j)
            set normal($column,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {$normal($i,$size) / $normal($i,$i)}]
    }
    return $result
}

# Complex amplitude {re im} of the tone at frequency in values, v = re cos(wt) - im sin(wt),
# fitted beside a cubic drift over the span of times
proc ripple::tone {times values frequency {weights {}}} {
    variable pi
    set first [lindex $times 0]
    set last [lindex $times end]
    set middle [expr {0.5 * ($first + $last)}]
    set half [expr {0.5 * ($last - $first)}]
    if {$half <= 0} {
        error "ripple: the record spans no time"
    }
    set rows {}
    foreach time $times {
        set u [expr {($time - $middle) / $half}]
        set angle [expr {2 * $pi * $frequency * $time}]
        lappend rows [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}] [expr {cos($angle)}] [expr {sin($angle)}]]
    }
    lassign [lrange [ripple::fit $rows $values $weights] 4 5] inPhase quadrature
    return [list $inPhase [expr {-$quadrature}]]
}

# Samples of a record that lie in its last whole number of modulation periods
proc ripple::window {times} {
    variable modulation
    set end [lindex $times end]
    set periods [expr {int(floor(($end - [lindex $times 0]) * $modulation + 1e-3))}]
    if {$periods < 2} {
        error "ripple: the record holds $periods whole periods of the ripple, not 2"
    }
    set start [expr {$end - $periods / $modulation}]
    set first [lsearch -bisect -real $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    return [list $first $periods]
}

# Trapezoid weights, so that unequal time steps count by the time they cover
proc ripple::weights {times} {
    set count [llength $times]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set before [lindex $times [expr {max($k - 1, 0)}]]
        set after [lindex $times [expr {min($k + 1, $count - 1)}]]
        lappend result [expr {0.5 * ($after - $before)}]
    }
    return $result
}

# Rising zero crossings, each placed on the cubic through the two samples either side.
# A straight line between samples errs by a part that follows the phase, so it would
# read as modulation.
proc ripple::crossings {times values} {
    set found {}
    set last [expr {[llength $values] - 2}]
    for {set k 1} {$k < $last} {incr k} {
        set y1 [lindex $values $k]
        set y2 [lindex $values $k+1]
        if {!($y1 < 0 && $y2 >= 0)} {
            continue
        }
        set xs [lrange $times $k-1 $k+2]
        set ys [lrange $values $k-1 $k+2]
        set t1 [lindex $times $k]
        set t2 [lindex $times $k+1]
        set time [expr {$t1 - $y1 * ($t2 - $t1) / ($y2 - $y1)}]

        # Newton steps on the Lagrange cubic
        for {set step 0} {$step < 4} {incr step} {
            set value 0.0
            set slope 0.0
            foreach i {0 1 2 3} {
                set basis 1.0
                set derivative 0.0
                foreach j {0 1 2 3} {
                    if {$j == $i} {
                        continue
                    }
                    set denominator [expr {[lindex $xs $i] - [lindex $xs $j]}]
                    set factor [expr {($time - [lindex $xs $j]) / $denominator}]
                    set derivative [expr {$derivative * $factor + $basis / $denominator}]
                    set basis [expr {$basis * $factor}]
                }
                set value [expr {$value + [lindex $ys $i] * $basis}]
                set slope [expr {$slope + [lindex $ys $i] * $derivative}]
            }
            if {$slope <= 0} {
                break
            }
            set time [expr {$time - $value / $slope}]
        }
        if {$time < $t1 || $time > $t2} {
            set time [expr {$t1 - $y1 * ($t2 - $t1) / ($y2 - $y1)}]
        }
        lappend found $time
    }
    return $found
}

# Phase modulation of a carrier at the ripple frequency, from its rising zero crossings.
# Returns the carrier frequency and the phase's complex amplitude {re im} in radians.
proc ripple::phase {times values} {
    variable modulation
    variable pi
    set edges [ripple::crossings $times $values]
    set count [llength $edges]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$count < 20 * $span * $modulation} {
        error "ripple: $count carrier edges in [format %.3g $span] s, too few for a carrier"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ($count - 1)}]
    foreach width [wave::periods $edges] {
        if {$width > 1.5 * $period || $width < 0.5 * $period} {
            error "ripple: a carrier period of [format %.4g $width] s against a mean of [format %.4g $period] s"
        }
    }

    # A crossing late by dt means a phase behind by 2 pi dt / period
    set residuals {}
    set k 0
    foreach edge $edges {
        lappend residuals [expr {$edge - [lindex $edges 0] - $k * $period}]
        incr k
    }
    lassign [ripple::tone $edges $residuals $modulation] re im
    set scale [expr {-2 * $pi / $period}]
    return [list [expr {1.0 / $period}] [list [expr {$scale * $re}] [expr {$scale * $im}]]]
}

# Level of each first sideband against the carrier, in dBc.
# Only the phase counts, because the mixer's switches do not see the LO's amplitude.
proc ripple::sideband {times values} {
    lassign [ripple::phase $times $values] frequency amplitude
    set index [expr {hypot([lindex $amplitude 0], [lindex $amplitude 1])}]
    return [expr {20 * log10($index / 2)}]
}

# Oscillator pushing in Hz/V at vreg, from the run log: the last tuning run and the run with
# the bandgap 10 mV higher, each with its oscillator frequency and mean vreg
proc ripple::pushing {path} {
    set text [ripple::readLog $path]
    set tunes [regexp -all -inline -line {^search tune \S+ f_mhz (\S+) vctrl \S+ vreg (\S+)$} $text]
    set pushed [regexp -all -inline -line {^pushing f_mhz (\S+) vreg (\S+)$} $text]
    if {[llength $tunes] == 0} {
        error "ripple: $path has no tuning run with its vreg"
    }
    if {[llength $pushed] != 3} {
        error "ripple: $path has [expr {[llength $pushed] / 3}] pushing runs, not one"
    }
    lassign [lrange $tunes end-1 end] f0 v0
    lassign [lrange $pushed 1 2] f1 v1
    foreach value [list $f0 $v0 $f1 $v1] {
        if {![wave::isNumber $value]} {
            error "ripple: $path has an unreadable frequency or vreg '$value' in its pushing runs"
        }
    }
    if {abs($v1 - $v0) < 1e-3} {
        error [format "ripple: vreg moved %.2f mV in the pushing run, too little to read a pushing" \
            [expr {1e3 * ($v1 - $v0)}]]
    }
    return [expr {1e6 * ($f1 - $f0) / ($v1 - $v0)}]
}

# Rejection in dB of the ripple from one node to another
proc ripple::rejection {times from to} {
    variable modulation
    set weights [ripple::weights $times]
    lassign [ripple::tone $times $from $modulation $weights] fromRe fromIm
    lassign [ripple::tone $times $to $modulation $weights] toRe toIm
    set outer [expr {hypot($fromRe, $fromIm)}]
    set inner [expr {hypot($toRe, $toIm)}]
    if {$outer == 0 || $inner == 0} {
        error "ripple: no ripple to compare"
    }
    return [expr {20 * log10($outer / $inner)}]
}

# Whole text of a run log
proc ripple::readLog {path} {
    if {![file readable $path]} {
        error "ripple: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Time points and analysis seconds of the two parts of a run log: the short runs (band
# search, tuning and pushing) and the sideband run. ngspice's analysis time is elapsed
# time, which grows with the machine's load, not CPU time.
proc ripple::effort {path} {
    set text [ripple::readLog $path]
    set points [regexp -all -inline -line {^Transient timepoints = (\S+)$} $text]
    set seconds [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)$} $text]
    if {[llength $points] != 4 || [llength $seconds] != 4} {
        error "ripple: $path gives [expr {[llength $points] / 2}] point counts and [expr {[llength $seconds] / 2}] analysis times, not 2 of each"
    }
    set result {}
    foreach {-> count} $points {-> time} $seconds {
        if {![string is integer -strict $count] || ![string is double -strict $time]} {
            error "ripple: $path has an unreadable count '$count' or time '$time'"
        }
        lappend result [list $count $time]
    }
    return $result
}

# Whether the controller keeps a search bit at this count of divider edges.
# The rule is the controller's own, in LO cycles with ten fraction bits.
proc ripple::keep {count nint frac} {
    foreach value [list $count $nint $frac] {
        if {![string is entier -strict $value] || $value < 0} {
            error "ripple: '$value' is not a count"
        }
    }
    if {$nint == 0} {
        error "ripple: nint is 0"
    }
    return [expr {$count * $nint * 1024 >= $nint * 1048576 + $frac - 1536 * $nint}]
}

# Replay of the bench's band search, given as seven {code count kept} steps, the last
# being the count at the code found. Returns that code, and fails on a step that did
# not follow the rule or on a final count outside the controller's pull-in.
proc ripple::search {steps nint frac} {
    if {[llength $steps] != 7} {
        error "ripple: the band search has [llength $steps] steps, not 7"
    }
    set expected 32
    set bit 32
    set step 0
    foreach entry $steps {
        if {[llength $entry] != 3} {
            error "ripple: search step $step reads '$entry'"
        }
        lassign $entry code count kept
        if {![string is entier -strict $code]} {
            error "ripple: search step $step is at code '$code'"
        }
        if {$code != $expected} {
            error "ripple: search step $step is at code $code where the rule leads to $expected"
        }
        set keep [ripple::keep $count $nint $frac]
        if {$kept ne $keep} {
            error "ripple: search step $step at code $code read $count edges and kept '$kept', where the rule gives $keep"
        }
        if {$step < 6} {
            if {!$keep} {
                incr expected -$bit
            }
            set bit [expr {$bit / 2}]
            incr expected $bit
        }
        incr step
    }
    set scaled [expr {$count * $nint * 1024}]
    set target [expr {$nint * 1048576 + $frac}]
    if {abs($scaled - $target) > 5120 * $nint} {
        error "ripple: the band search fails, $count edges at code $code"
    }
    return $code
}

# The band search's steps and the code the deck ran at, from a run log
proc ripple::searchLog {path} {
    set text [ripple::readLog $path]
    set steps {}
    foreach {-> step code count kept} [regexp -all -inline -line \
            {^search step (\S+) code (\S+) f_mhz \S+ count (\S+) keep (\S+)$} $text] {
        if {$step != [llength $steps]} {
            error "ripple: $path gives search step '$step' where [llength $steps] was due"
        }
        lappend steps [list $code $count $kept]
    }
    set codes [regexp -all -inline -line {^ripple_code = (\S+)$} $text]
    if {[llength $codes] != 2} {
        error "ripple: $path prints ripple_code [expr {[llength $codes] / 2}] times, not once"
    }
    return [list $steps [lindex $codes 1]]
}

# The columns of a record, cut to its last whole ripple periods
proc ripple::record {path columns} {
    set data [wave::table $path $columns]
    lassign [ripple::window [dict get $data time]] first periods
    set result [dict create periods $periods]
    foreach column $columns {
        dict set result $column [lrange [dict get $data $column] $first end]
    }
    return $result
}

# Every figure from the bench's folder
proc ripple::figures {folder} {
    variable bandLow
    variable bandHigh
    variable nint
    variable frac
    set log [file join $folder run.log]
    lassign [ripple::searchLog $log] steps code
    set found [ripple::search $steps $nint $frac]
    if {$code != $found} {
        error "ripple: the deck ran at code $code, the band search found $found"
    }

    set main [ripple::record [file join $folder ripple.txt] {time tank lo_i lo_q rail regulated}]
    dict with main {
        lassign [ripple::phase $time $tank] frequency
        if {$frequency < $bandLow || $frequency > $bandHigh} {
            error [format "ripple: the oscillator runs at %.1f MHz in the sideband run, outside %.0f to %.0f MHz" \
                [expr {$frequency / 1e6}] [expr {$bandLow / 1e6}] [expr {$bandHigh / 1e6}]]
        }
        set spurI [ripple::sideband $time $lo_i]
        set spurQ [ripple::sideband $time $lo_q]
        set rejection [ripple::rejection $time $rail $regulated]
    }
    set pushing [ripple::pushing $log]
    set analyses [ripple::effort $log]
    lassign [lindex $analyses 0] searchPoints searchSeconds
    set points 0
    set seconds 0.0
    foreach analysis $analyses {
        lassign $analysis count time
        incr points $count
        set seconds [expr {$seconds + $time}]
    }
    return [list \
        spur_dbc [expr {max($spurI, $spurQ)}] \
        spur_i_dbc $spurI \
        spur_q_dbc $spurQ \
        pushing_mhz_per_v [expr {$pushing / 1e6}] \
        psrr_10mhz_db $rejection \
        oscillator_mhz [expr {$frequency / 1e6}] \
        window_periods [dict get $main periods] \
        search_points $searchPoints \
        search_cpu_s $searchSeconds \
        ripple_points $points \
        ripple_cpu_s $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ripple_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {ripple::figures $env(SIGNOFF_DIR)} figures]} {
        puts stderr "ripple_post: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
