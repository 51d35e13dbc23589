# Supply sideband, pushing, oscillator gain and regulator rejection from the ripple bench's logs and record

source [file join [file dirname [info script]] lib wave.tcl]

namespace eval ripple {
    variable modulation 10e6
    variable pi [expr {acos(-1)}]
    variable bandLow 2904e6
    variable bandHigh 2984e6
    variable nint 15
    variable frac 349525
    # The divide-by-two halves the oscillator's phase modulation at the LO ports
    variable division 2
    # Net charge a reference cycle, fC, above which a sideband run is not in lock: 10 fC
    # puts node A about 15 mV off its tuned voltage through R1
    variable chargeLimit 10.0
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
    return [ripple::level $amplitude]
}

# Level in dBc of the first sidebands of a phase modulation {re im} in radians
proc ripple::level {amplitude} {
    set index [expr {hypot([lindex $amplitude 0], [lindex $amplitude 1])}]
    if {$index == 0} {
        error "ripple: a phase modulation of zero has no level"
    }
    return [expr {20 * log10($index / 2)}]
}

# Level in dBc at the LO ports of the sideband that a ripple of amplitude volts at a node
# makes through the oscillator's static gain in Hz/V from that node
proc ripple::share {gain amplitude} {
    variable modulation
    variable division
    foreach value [list $gain $amplitude] {
        if {![wave::isNumber $value]} {
            error "ripple: a gain or ripple of '$value'"
        }
    }
    return [ripple::level [list [expr {abs($gain) * $amplitude / $modulation / $division}] 0.0]]
}

# The last tuning run in the text of the search log at path: dict fmhz, vctrl and vreg (its
# frequency in MHz and the two nodes' means)
proc ripple::tuned {path text} {
    set tunes [regexp -all -inline -line {^search tune \S+ f_mhz (\S+) vctrl (\S+) vreg (\S+)$} $text]
    if {[llength $tunes] == 0} {
        error "ripple: $path has no tuning run with its vctrl and vreg"
    }
    return [dict create fmhz [lindex $tunes end-2] vctrl [lindex $tunes end-1] vreg [lindex $tunes end]]
}

# The one line of a run in the text of the search log at path, with its fields in order after
# the run's name
proc ripple::nudged {path text run pattern} {
    set expression "^$run $pattern\$"
    set lines [regexp -all -inline -line $expression $text]
    set fields [expr {[lindex [regexp -about $expression] 0] + 1}]
    if {[llength $lines] != $fields} {
        error "ripple: $path has [expr {[llength $lines] / $fields}] $run runs, not one"
    }
    return [lrange $lines 1 end]
}

# Static gain in Hz/V of a run in the search log: its frequency shift in Hz from the last
# tuning run and the node's means in both, each of which must be a number
proc ripple::slope {path run node shift before after} {
    foreach value [list $shift $before $after] {
        if {![wave::isNumber $value]} {
            error "ripple: $path has an unreadable frequency or $node '$value' in its $run run"
        }
    }
    if {abs($after - $before) < 1e-3} {
        error [format "ripple: %s moved %.2f mV in the %s run, too little to read a gain" \
            $node [expr {1e3 * ($after - $before)}] $run]
    }
    return [expr {$shift / ($after - $before)}]
}

# Oscillator pushing in Hz/V at vreg, from the search log's last tuning run and the run with
# the bandgap 10 mV higher
proc ripple::pushing {path} {
    set text [ripple::readLog $path]
    set tuned [ripple::tuned $path $text]
    lassign [ripple::nudged $path $text pushing {f_mhz (\S+) vreg (\S+)}] frequency vreg
    set shift $frequency
    if {[wave::isNumber $frequency] && [wave::isNumber [dict get $tuned fmhz]]} {
        set shift [expr {1e6 * ($frequency - [dict get $tuned fmhz])}]
    }
    return [ripple::slope $path pushing vreg $shift [dict get $tuned vreg] $vreg]
}

# Oscillator gain in Hz/V at vctrl, from the search log's last tuning run and the run with
# node A 10 mV higher, which gives its shift from the tuning run in kHz
proc ripple::gain {path} {
    set text [ripple::readLog $path]
    set tuned [ripple::tuned $path $text]
    lassign [ripple::nudged $path $text gain {f_mhz \S+ vctrl (\S+) shift_khz (\S+)}] vctrl shift
    if {[wave::isNumber $shift]} {
        set shift [expr {1e3 * $shift}]
    }
    return [ripple::slope $path gain vctrl $shift [dict get $tuned vctrl] $vctrl]
}

# Amplitude in volts of the ripple at a node
proc ripple::amplitude {times values} {
    variable modulation
    lassign [ripple::tone $times $values $modulation [ripple::weights $times]] re im
    return [expr {hypot($re, $im)}]
}

# Ratio of the ripple at one node to that at another
proc ripple::transfer {times from to} {
    variable modulation
    set weights [ripple::weights $times]
    lassign [ripple::tone $times $from $modulation $weights] fromRe fromIm
    lassign [ripple::tone $times $to $modulation $weights] toRe toIm
    set outer [expr {hypot($fromRe, $fromIm)}]
    set inner [expr {hypot($toRe, $toIm)}]
    if {$outer == 0 || $inner == 0} {
        error "ripple: no ripple to compare"
    }
    return [expr {$inner / $outer}]
}

# Rejection in dB of the ripple from one node to another
proc ripple::rejection {times from to} {
    return [expr {-20 * log10([ripple::transfer $times $from $to])}]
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

# Time points and analysis seconds of the bench's three decks: the short runs of the search
# (band search, tuning, pushing and gain), the lock runs and the sideband run. ngspice's
# analysis time is elapsed time, which grows with the machine's load, not CPU time.
proc ripple::effort {args} {
    set result {}
    foreach path $args {
        set text [ripple::readLog $path]
        set points [regexp -all -inline -line {^Transient timepoints = (\S+)$} $text]
        set seconds [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)$} $text]
        if {[llength $points] != 2 || [llength $seconds] != 2} {
            error "ripple: $path gives [expr {[llength $points] / 2}] point counts and [expr {[llength $seconds] / 2}] analysis times, not one of each"
        }
        lassign $points -> count
        lassign $seconds -> time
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

# The band search's steps, the code it ended on and node A's tuning there, from the search log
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
    set tunes [regexp -all -inline -line {^ripple_vctrl_v = (\S+)$} $text]
    if {[llength $tunes] != 2 || ![wave::isNumber [lindex $tunes 1]]} {
        error "ripple: $path gives no single readable ripple_vctrl_v"
    }
    return [list $steps [lindex $codes 1] [lindex $tunes 1]]
}

# The lock log's readings: dict tune (node A's tuning the deck ran at), readings (two
# {offset_ns charge_fc} pairs) and offset (the lock offset the deck took, ns)
proc ripple::lockLog {path} {
    set text [ripple::readLog $path]
    set tunes [regexp -all -inline -line {^lock tune (\S+)$} $text]
    if {[llength $tunes] != 2 || ![wave::isNumber [lindex $tunes 1]]} {
        error "ripple: $path gives no single readable tuning"
    }
    set readings {}
    foreach {-> offset charge} [regexp -all -inline -line {^lock offset_ns (\S+) charge_fc (\S+)$} $text] {
        foreach value [list $offset $charge] {
            if {![wave::isNumber $value]} {
                error "ripple: $path has an unreadable lock run '$offset $charge'"
            }
        }
        lappend readings [list $offset $charge]
    }
    if {[llength $readings] != 2} {
        error "ripple: $path has [llength $readings] lock runs, not 2"
    }
    set offsets [regexp -all -inline -line {^lock_offset_ns = (\S+)$} $text]
    if {[llength $offsets] != 2 || ![wave::isNumber [lindex $offsets 1]]} {
        error "ripple: $path gives no single readable lock_offset_ns"
    }
    return [dict create tune [lindex $tunes 1] readings $readings offset [lindex $offsets 1]]
}

# The sideband log's readings: dict code, tune and offset (the bank code, node A's tuning and
# the lock offset in s the deck ran at) and charge (fC a reference cycle at node A)
proc ripple::sidebandLog {path} {
    set text [ripple::readLog $path]
    set runs [regexp -all -inline -line {^sideband code (\S+) tune (\S+) lock_offset (\S+)$} $text]
    if {[llength $runs] != 4 || ![string is entier -strict [lindex $runs 1]]
            || ![wave::isNumber [lindex $runs 2]] || ![wave::isNumber [lindex $runs 3]]} {
        error "ripple: $path gives no single readable bank code, tuning and lock offset"
    }
    set charges [regexp -all -inline -line {^sideband charge_fc (\S+)$} $text]
    if {[llength $charges] != 2 || ![wave::isNumber [lindex $charges 1]]} {
        error "ripple: $path gives no single readable net charge for the sideband run"
    }
    return [dict create code [lindex $runs 1] tune [lindex $runs 2] offset [lindex $runs 3] \
        charge [lindex $charges 1]]
}

# Lock offset in ns where the line through two {offset_ns charge_fc} readings crosses zero
proc ripple::lockOffset {readings} {
    lassign $readings low high
    lassign $low offsetLow chargeLow
    lassign $high offsetHigh chargeHigh
    if {$offsetHigh <= $offsetLow} {
        error "ripple: the lock runs are at $offsetLow and $offsetHigh ns, not in rising order"
    }
    if {$chargeHigh <= $chargeLow} {
        error "ripple: the net charge at node A does not rise with the divider's lag ($chargeLow fC at $offsetLow ns, $chargeHigh fC at $offsetHigh ns)"
    }
    return [expr {$offsetLow - $chargeLow * ($offsetHigh - $offsetLow) / ($chargeHigh - $chargeLow)}]
}

# Checks the lock deck's offset against its own readings, the sideband deck's code, tuning
# and offset against the band search's and the lock deck's, and the sideband run's net
# charge against the limit; returns the lock offset in ns and the net charge in fC a cycle
proc ripple::lock {code tune lock sideband} {
    variable chargeLimit
    set offset [ripple::lockOffset [dict get $lock readings]]
    if {abs($offset - [dict get $lock offset]) > 1e-3} {
        error [format "ripple: the deck took a lock offset of %s ns where its lock runs give %.4f ns" \
            [dict get $lock offset] $offset]
    }
    if {abs([dict get $lock tune] - $tune) > 1e-6} {
        error "ripple: the lock deck held node A at [dict get $lock tune] V, the band search found $tune V"
    }
    if {[dict get $sideband code] != $code || abs([dict get $sideband tune] - $tune) > 1e-6
            || abs(1e9 * [dict get $sideband offset] - [dict get $lock offset]) > 1e-4} {
        error [format "ripple: the sideband deck ran at code %s, node A at %s V and a lock offset of %.5f ns, where the band search found code %s at %s V and the lock deck %s ns" \
            [dict get $sideband code] [dict get $sideband tune] [expr {1e9 * [dict get $sideband offset]}] \
            $code $tune [dict get $lock offset]]
    }
    set charge [dict get $sideband charge]
    if {abs($charge) > $chargeLimit} {
        error [format "ripple: node A takes %.2f fC a reference cycle in the sideband run, more than %.0f fC: the loop is not in lock" \
            $charge $chargeLimit]
    }
    return [list [dict get $lock offset] $charge]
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

# Oscillator frequency of a record's tank, which must lie in the band
proc ripple::carrier {time tank} {
    variable bandLow
    variable bandHigh
    lassign [ripple::phase $time $tank] frequency
    if {$frequency < $bandLow || $frequency > $bandHigh} {
        error [format "ripple: the oscillator runs at %.1f MHz in the sideband run, outside %.0f to %.0f MHz" \
            [expr {$frequency / 1e6}] [expr {$bandLow / 1e6}] [expr {$bandHigh / 1e6}]]
    }
    return $frequency
}

# A deck of the bench with the corner's models and cells included and each parameter of
# settings (a dict of name and value) on its own .param line in place of the deck's default
proc ripple::deck {text header netlist {settings {}}} {
    set lines [split $text \n]
    dict for {name value} $settings {
        set index [lsearch -all -glob $lines ".param $name=*"]
        if {[llength $index] != 1} {
            error "ripple: the deck has [llength $index] default lines for $name, not one"
        }
        lset lines $index ".param $name=$value"
    }
    return [join [linsert $lines 1 ".include $header" ".include $netlist"] \n]
}

# The lock deck's settings, node A's tuning from the band search
proc ripple::lockSettings {tune} {
    if {![wave::isNumber $tune] || $tune < 0.3 || $tune > 1.4} {
        error "ripple: node A's tuning must lie from 0.3 to 1.4 V, not '$tune'"
    }
    return [dict create tune $tune]
}

# The sideband deck's settings: the band search's code and tuning and the lock offset in ns
proc ripple::sidebandSettings {code tune offset} {
    if {![string is entier -strict $code] || $code < 0 || $code > 63} {
        error "ripple: a bank code runs from 0 to 63, not '$code'"
    }
    if {![wave::isNumber $offset] || $offset < 1.5 || $offset > 2.5} {
        error "ripple: the lock offset must lie from 1.5 to 2.5 ns, not '$offset'"
    }
    return [dict merge [dict create code $code] [ripple::lockSettings $tune] [dict create lock_offset ${offset}n]]
}

# Every figure from the bench's folder
# The paths' figures are each path's share, estimated from the ripple at its node in the one
# sideband run and the oscillator's static gain from that node: vctrl for the pump's path,
# vreg for the regulator's. They leave out the phase between the paths, which partly cancel,
# so spur_dbc is the sideband run's own reading.
proc ripple::figures {folder} {
    variable nint
    variable frac
    set searchPath [file join $folder search.log]
    set lockPath [file join $folder lock.log]
    set sidebandPath [file join $folder sideband.log]
    lassign [ripple::searchLog $searchPath] steps code tune
    set found [ripple::search $steps $nint $frac]
    if {$code != $found} {
        error "ripple: the search deck ends at code $code, its band search found $found"
    }
    lassign [ripple::lock $code $tune [ripple::lockLog $lockPath] [ripple::sidebandLog $sidebandPath]] offset charge

    set record [ripple::record [file join $folder ripple.txt] {time tank lo_i lo_q rail regulated control}]
    dict with record {
        set frequency [ripple::carrier $time $tank]
        lassign [ripple::phase $time $lo_i] -> wholeI
        lassign [ripple::phase $time $lo_q] -> wholeQ
        set rejection [ripple::rejection $time $rail $regulated]
        set controlGain [ripple::transfer $time $rail $control]
        set controlRipple [ripple::amplitude $time $control]
        set regulatedRipple [ripple::amplitude $time $regulated]
    }
    set spurI [ripple::level $wholeI]
    set spurQ [ripple::level $wholeQ]
    set gain [ripple::gain $searchPath]
    set pushing [ripple::pushing $searchPath]

    set analyses [ripple::effort $searchPath $lockPath $sidebandPath]
    lassign [lindex $analyses 0] searchPoints searchSeconds
    lassign [lindex $analyses 1] lockPoints lockSeconds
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
        spur_dbc_pump_path [ripple::share $gain $controlRipple] \
        spur_dbc_regulator_path [ripple::share $pushing $regulatedRipple] \
        vctrl_v_per_v $controlGain \
        gain_mhz_per_v [expr {$gain / 1e6}] \
        pushing_mhz_per_v [expr {$pushing / 1e6}] \
        psrr_10mhz_db $rejection \
        ripple_code $code \
        ripple_vctrl_v $tune \
        lock_offset_ns $offset \
        lock_charge_fc $charge \
        oscillator_mhz [expr {$frequency / 1e6}] \
        window_periods [dict get $record periods] \
        search_points $searchPoints \
        search_cpu_s $searchSeconds \
        lock_points $lockPoints \
        lock_cpu_s $lockSeconds \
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
