# Oscillator start-up: envelope, growth, settling, tank Q and small-signal loop gain

namespace eval startup {
    variable codes {0 63}

    # Growth fit from 3x to 100x the kick's amplitude, on 3 peaks or more. At code 0 the
    # envelope can grow tenfold in under two cycles, too few peaks for a fit to 30x.
    variable fitLow 3.0
    variable fitHigh 100.0
    variable floor 1e-6

    # settled: within 5 % of the final amplitude, whose largest peak holds within 1 % over the
    # last two 1.5 ns windows
    variable settleBand 0.05
    variable flatBand 0.01
    variable finalWindow 1.5e-9
}

proc startup::checkWave {times values} {
    if {[llength $times] != [llength $values]} {
        error "startup: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "startup: the waveform has [llength $times] points, too few"
    }
    set previous {}
    foreach time $times value $values {
        if {![wave::isNumber $time] || ![wave::isNumber $value]} {
            error "startup: the waveform holds a non-number ('$time', '$value')"
        }
        if {$previous ne "" && $time <= $previous} {
            error "startup: the times do not rise at $time"
        }
        set previous $time
    }
}

# Peak magnitude of each whole half cycle between zero crossings, as a list of time amplitude pairs.
# The largest sample and its neighbours are fitted with a parabola, because a cycle holds few samples.
proc startup::peaks {times values} {
    checkWave $times $values
    set result {}
    set start -1
    set count [llength $values]
    for {set k 1} {$k < $count} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set now [lindex $values $k]
        if {!(($before < 0 && $now >= 0) || ($before > 0 && $now <= 0))} {
            continue
        }
        if {$start >= 0} {
            set best $start
            for {set j $start} {$j < $k} {incr j} {
                if {abs([lindex $values $j]) > abs([lindex $values $best])} {
                    set best $j
                }
            }
            set time [lindex $times $best]
            set peak [expr {abs([lindex $values $best])}]
            if {$best > 0 && $best < $count - 1} {
                set a [expr {abs([lindex $values [expr {$best - 1}]])}]
                set c [expr {abs([lindex $values [expr {$best + 1}]])}]
                set curve [expr {$a - 2 * $peak + $c}]
                if {$curve < 0} {
                    set shift [expr {0.5 * ($a - $c) / $curve}]
                    set peak [expr {$peak - 0.25 * ($a - $c) * $shift}]
                    set step [expr {([lindex $times [expr {$best + 1}]] - [lindex $times [expr {$best - 1}]]) / 2.0}]
                    set time [expr {$time + $shift * $step}]
                }
            }
            lappend result [list $time $peak]
        }
        set start $k
    }
    if {[llength $result] < 2} {
        error "startup: only [llength $result] whole half cycles, too few for an envelope"
    }
    return $result
}

# Exponential growth rate (1/s) of the peaks whose amplitude lies from low to high, by a least-squares
# line through their logarithm
proc startup::growth {peaks low high} {
    if {$low <= 0 || $high <= $low} {
        error "startup: the fit window $low to $high is empty"
    }
    set xs {}
    set ys {}
    foreach pair $peaks {
        lassign $pair time amplitude
        if {$amplitude >= $low && $amplitude <= $high} {
            lappend xs $time
            lappend ys [expr {log($amplitude)}]
        }
    }
    set count [llength $xs]
    if {$count < 3} {
        error "startup: $count peaks from [format %.3g $low] to [format %.3g $high] V, too few for a growth fit"
    }
    set meanX [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
    }
    if {$sxx == 0} {
        error "startup: the growth fit's peaks share one time"
    }
    return [expr {$sxy / $sxx}]
}

# Growth rate of the envelope after a kick: from fitLow to fitHigh times the kick where it grows,
# and from the kick down to a fitHigh-th of it where it never reaches fitLow times the kick
proc startup::envelopeRate {peaks kick} {
    variable fitLow
    variable fitHigh
    set top 0.0
    foreach pair $peaks {
        set top [expr {max($top, [lindex $pair 1])}]
    }
    if {$top >= $fitLow * $kick} {
        return [growth $peaks [expr {$fitLow * $kick}] [expr {$fitHigh * $kick}]]
    }
    return [growth $peaks [expr {$kick / $fitHigh}] $kick]
}

# Kick amplitude: the peak of the first whole half cycle above the floor. Before the kick the
# tank holds only rounding noise near 1e-15 V, whose sign changes count as half cycles.
proc startup::kick {peaks} {
    variable floor
    foreach pair $peaks {
        if {[lindex $pair 1] > $floor} {
            return [lindex $pair 1]
        }
    }
    error "startup: the kick left no amplitude above [format %g $floor] V"
}

# Settled amplitude and settle time of an envelope, as a dict amplitude settle. The final
# amplitude is the mean of the peaks in the last window, whose largest peak must hold within
# flatBand of the largest in the window before; the settle time is the first peak after which
# every peak stays within settleBand of the final amplitude.
proc startup::settle {peaks} {
    variable settleBand
    variable flatBand
    variable finalWindow
    set end [lindex $peaks end 0]
    set last {}
    set before {}
    foreach pair $peaks {
        lassign $pair time amplitude
        if {$time > $end - $finalWindow} {
            lappend last $amplitude
        } elseif {$time > $end - 2 * $finalWindow} {
            lappend before $amplitude
        }
    }
    if {[llength $last] < 2 || [llength $before] < 2} {
        error "startup: the run is too short to judge settling"
    }
    set final [expr {[tcl::mathop::+ {*}$last] / [llength $last]}]
    if {!($final > 0)} {
        error "startup: the final amplitude is $final"
    }
    set newest [tcl::mathfunc::max {*}$last]
    set previous [tcl::mathfunc::max {*}$before]
    if {abs($newest - $previous) > $flatBand * $newest} {
        error [format "startup: the peaks still move from %.4g to %.4g V over the last %.1f ns, not settled" \
            $previous $newest [expr {$finalWindow * 1e9}]]
    }
    set settle [lindex $peaks 0 0]
    foreach pair $peaks {
        lassign $pair time amplitude
        if {abs($amplitude - $final) > $settleBand * $final} {
            set settle {}
        } elseif {$settle eq ""} {
            set settle $time
        }
    }
    return [dict create amplitude $final settle $settle]
}

# Resonance of the tank's admittance from an AC run, as a dict frequency conductance capacitance.
# The admittance is current over differential voltage; resonance is where its imaginary part
# rises through zero, and the capacitance is half the slope of that part against omega.
proc startup::resonance {frequencies currentReal currentImag voltageReal voltageImag} {
    set count [llength $frequencies]
    foreach list [list $currentReal $currentImag $voltageReal $voltageImag] {
        if {[llength $list] != $count} {
            error "startup: the AC columns differ in length"
        }
        foreach value $list {
            if {![wave::isNumber $value]} {
                error "startup: the AC run holds a non-number '$value'"
            }
        }
    }
    if {$count < 3} {
        error "startup: the AC run has $count points, too few"
    }
    set conductance {}
    set susceptance {}
    foreach ir $currentReal ii $currentImag vr $voltageReal vi $voltageImag {
        set magnitude [expr {$vr * $vr + $vi * $vi}]
        if {$magnitude == 0} {
            error "startup: the AC run has no tank voltage"
        }
        lappend conductance [expr {($ir * $vr + $ii * $vi) / $magnitude}]
        lappend susceptance [expr {($ii * $vr - $ir * $vi) / $magnitude}]
    }
    set found {}
    for {set k 1} {$k < $count} {incr k} {
        set b0 [lindex $susceptance [expr {$k - 1}]]
        set b1 [lindex $susceptance $k]
        if {$b0 < 0 && $b1 >= 0} {
            if {$found ne ""} {
                error "startup: the tank admittance has more than one resonance in the AC run"
            }
            set f0 [lindex $frequencies [expr {$k - 1}]]
            set f1 [lindex $frequencies $k]
            set share [expr {$b0 / ($b0 - $b1)}]
            set g0 [lindex $conductance [expr {$k - 1}]]
            set g1 [lindex $conductance $k]
            set found [dict create \
                frequency [expr {$f0 + $share * ($f1 - $f0)}] \
                conductance [expr {$g0 + $share * ($g1 - $g0)}] \
                capacitance [expr {($b1 - $b0) / (2 * acos(-1) * ($f1 - $f0)) / 2.0}]]
        }
    }
    if {$found eq ""} {
        error "startup: the tank admittance has no resonance in the AC run"
    }
    return $found
}

# Loaded Q of the tank alone: the core's negative conductance (gm of both cross-coupled pairs over
# two) is added back to the whole assembly's conductance at resonance, which leaves the loss of
# coil, bank, varactors, divider and the core's own output conductance.
proc startup::tankQ {resonance coreConductance} {
    dict with resonance {}
    if {!($coreConductance > 0)} {
        error "startup: the core's conductance is $coreConductance, not positive"
    }
    if {!($capacitance > 0)} {
        error "startup: the tank capacitance is $capacitance, not positive"
    }
    set loss [expr {$conductance + $coreConductance}]
    if {!($loss > 0)} {
        error "startup: the tank's loss comes out as $loss S, not positive"
    }
    return [expr {2 * acos(-1) * $frequency * $capacitance / $loss}]
}

# Small-signal loop gain from growth rate sigma (1/s), loaded Q and angular frequency omega:
# an envelope growing as exp(sigma t) means the core's conductance exceeds the tank's loss
# by the factor 1 + 2 Q sigma / omega
proc startup::gain {sigma q omega} {
    foreach {name value} [list sigma $sigma Q $q omega $omega] {
        if {![wave::isNumber $value]} {
            error "startup: $name is '$value', not a number"
        }
    }
    if {$q <= 0 || $omega <= 0} {
        error "startup: Q and omega must be positive, not $q and $omega"
    }
    return [expr {1.0 + 2.0 * $q * $sigma / $omega}]
}

# The least value of a dict of code -> value, as a pair code value
proc startup::least {values} {
    if {[dict size $values] == 0} {
        error "startup: no values to pick the least of"
    }
    set worst {}
    dict for {code value} $values {
        if {![wave::isNumber $value]} {
            error "startup: code $code has '$value', not a number"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $code $value]
        }
    }
    return $worst
}

# Figures of one start-up run in folder at code, as a dict
proc startup::measure {folder code} {
    variable fitLow
    variable fitHigh
    set op [wave::table [file join $folder startup_${code}_op.txt] {gmn gmp}]
    set ac [wave::table [file join $folder startup_${code}_ac.txt] {frequency vre vim ire iim}]
    set tran [wave::table [file join $folder startup_${code}_tran.txt] {time tank}]

    set core [expr {([lindex [dict get $op gmn] 0] + [lindex [dict get $op gmp] 0]) / 2.0}]
    set tank [resonance [dict get $ac frequency] [dict get $ac ire] [dict get $ac iim] [dict get $ac vre] [dict get $ac vim]]
    set q [tankQ $tank $core]

    set peaks [peaks [dict get $tran time] [dict get $tran tank]]
    set kick [kick $peaks]
    set sigma [envelopeRate $peaks $kick]
    set omega [expr {2 * acos(-1) * [dict get $tank frequency]}]
    set loopGain [gain $sigma $q $omega]
    if {$sigma <= 0} {
        error [format "startup: code %s does not start, its small-signal loop gain is %.3f" $code $loopGain]
    }
    set settled [settle $peaks]
    return [dict create \
        gain $loopGain \
        gain_ac [expr {$core / ($core + [dict get $tank conductance])}] \
        q $q \
        f0 [dict get $tank frequency] \
        sigma $sigma \
        kick $kick \
        amplitude [dict get $settled amplitude] \
        settle [dict get $settled settle]]
}

# The start-up deck at code, with the corner's models and cells included
proc startup::deck {text header netlist code} {
    if {![string is entier -strict $code] || $code < 0 || $code > 63} {
        error "startup: a code runs from 0 to 63, not '$code'"
    }
    set lines [split $text \n]
    set index [lsearch -exact $lines ".csparam code=63"]
    if {$index < 0} {
        error "startup: the deck has no default .csparam code"
    }
    lset lines $index ".csparam code=$code"
    return [join [linsert $lines 1 ".include $header" ".include $netlist"] \n]
}
