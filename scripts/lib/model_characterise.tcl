# Block characterisation at the corner for the model fit

# does a netlist file define subcircuit cell
proc model::hasCell {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]
}

# bank bits of a code as the cells expect them: t0 first, then binary b2..b0
proc model::codeBits {code} {
    set segments [expr {$code / 8}]
    set bits {}
    for {set i 6} {$i >= 0} {incr i -1} {
        lappend bits t$i [expr {$i < $segments}]
    }
    foreach i {2 1 0} {
        lappend bits b$i [expr {($code >> $i) & 1}]
    }
    return $bits
}

# run one oscillator characterisation at code over levels of vctrl in workDir, with the divider when
# withDivider and the netlist has it; returns dict table figures (run name -> points cpu_s), and delay ratios
proc model::runVco {workDir header netlist vdd code levels {withDivider 0} {dwell 4e-9} {settle 1e-9} {start 40e-9}} {
    return [model::collectVco [model::startVco $workDir $header $netlist $vdd $code $levels $withDivider $dwell $settle $start]]
}

# start the run of model::runVco in the background; returns a handle for model::collectVco
proc model::startVco {workDir header netlist vdd code levels {withDivider 0} {dwell 4e-9} {settle 1e-9} {start 40e-9}} {
    set bits {}
    dict for {bit value} [model::codeBits $code] {
        append bits "xr$bit [expr {$value ? {bits_high} : 0}] $bit 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
    }
    set sweep "0 [lindex $levels 0]"
    set windows {}
    set time $start
    foreach level $levels {
        append sweep " [format %.4e $time] $level"
        lappend windows [expr {$time + $settle}] [expr {$time + $dwell}]
        set time [expr {$time + $dwell}]
        append sweep " [format %.4e [expr {$time - 50e-12}]] $level"
    }
    set stop $time

    # divider
    set divider [expr {$withDivider && [model::hasCell $netlist mmd]}]
    if {$divider} {
        set probes "v(ck) v(fdiv)"
        set text "xmmd vdd 0 ck rstb m3 m2 m1 m0 a1 a0 fdiv mmd\n"
        append text "* N = 15\n"
        foreach {pin high} {m3 0 m2 0 m1 1 m0 1 a1 1 a0 1} {
            append text "xr$pin [expr {$high ? {bits_high} : 0}] $pin 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        }
        append text "vrelease release 0 pwl(0 0 3e-9 0 3.05e-9 {vdd})\n"
        append text "xrrelease release rstb 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        append text "xfdivload fdiv 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2\n"
    } else {
        set probes "v(ck)"
        set text "* wire estimate for the divider input\nxckload ck 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2\n"
    }

    set name [expr {[llength $levels] > 1 ? "vco_$code" : "vco_${code}_centre"}]
    set deck [model::fill vco_char.sp [dict create CODE $code HEADER $header NETLIST $netlist \
        DIVIDER $text BITS $bits SWEEP $sweep TSTEP 6.8e-12 TSTOP [format %.4e $stop] \
        OUTPUT $name.txt PROBES $probes]]
    return [dict create handle [model::launch $workDir $name $deck] workDir $workDir name $name code $code \
                levels $levels windows $windows divider $divider vdd $vdd]
}

# wait for a run of model::startVco; returns as model::runVco
proc model::collectVco {run} {
    dict with run {}
    set log [model::finish $handle]
    set columns [wave::read [file join $workDir $name.txt]]
    set times [dict get $columns time]
    set frequencies [model::windowFrequencies $times [dict get $columns lo] $windows]
    set table {}
    foreach level $levels f $frequencies {
        lappend table $code $level $f
    }
    set result [dict create table $table]
    if {$divider} {
        set lo [wave::crossings $times [dict get $columns lo] 0.0 rise]
        set ck [wave::crossings $times [dict get $columns v(ck)] [expr {$vdd / 2.0}] rise]
        set fdiv [lrange [wave::crossings $times [dict get $columns v(fdiv)] [expr {$vdd / 2.0}] rise] 1 end]
        if {[llength $fdiv] >= 2} {
            dict set result delay [model::edgeDelay $lo $fdiv]
            dict set result ratios [model::counts $lo $fdiv]
        } else {
            dict set result divider_failure "[llength $ck] ck and [llength $fdiv] fdiv edges in $name"
        }
    }
    set figures [model::runFigures $log]
    model::appendFigures $workDir $name $figures
    dict set result figures [dict create $name $figures]
    return $result
}

# the bank's end codes and the codes beside them (or codes), each held at the centre vctrl and read
# from start to start + 4 ns, share runs at a time; returns dict centres (code -> LO Hz) runs (run
# name -> points cpu_s)
proc model::bankEnds {workDir header netlist vdd {share 4} {codes {0 7 56 63}} {start 20e-9}} {
    variable centre
    set centres {}
    set runs {}
    for {set first 0} {$first < [llength $codes]} {incr first $share} {
        set started {}
        foreach code [lrange $codes $first [expr {$first + $share - 1}]] {
            lappend started [model::startVco $workDir $header $netlist $vdd $code [list $centre] 0 4e-9 1e-9 $start]
        }
        foreach handle $started {
            set run [model::collectVco $handle]
            dict set centres [lindex [dict get $run table] 0] [lindex [dict get $run table] 2]
            set runs [dict merge $runs [dict get $run figures]]
        }
    }
    return [dict create centres $centres runs $runs]
}

# code nearest target at the centre vctrl from centres (code -> LO Hz), by the line of 1 / f^2
# against the code through the closest pair that brackets it. A higher code is a lower frequency.
proc model::nearestCode {centres target} {
    variable centre
    if {![string is double -strict $target] || !($target > 0)} {
        error "model: the nearest code needs a target frequency, not '$target'"
    }
    dict for {code f} $centres {
        if {![string is entier -strict $code] || $code < 0 || $code > 63 || ![string is double -strict $f] || !($f > 0)} {
            error "model: the bank's ends hold code '$code' at '$f'"
        }
    }
    set below 0
    set above 63
    dict for {code f} $centres {
        if {$f >= $target && $code >= $below} { set below $code }
        if {$f < $target && $code <= $above} { set above $code }
    }
    if {![dict exists $centres $below] || ![dict exists $centres $above]
            || [dict get $centres $below] < $target || [dict get $centres $above] >= $target} {
        error "model: the bank does not bracket [format %.3f [expr {$target / 1e6}]] MHz at $centre V"
    }
    set fBelow [dict get $centres $below]
    set fAbove [dict get $centres $above]
    set share [expr {(1.0 / ($target * $target) - 1.0 / ($fBelow * $fBelow)) / (1.0 / ($fAbove * $fAbove) - 1.0 / ($fBelow * $fBelow))}]
    return [expr {min(max(round($below + $share * ($above - $below)), 0), 63)}]
}

namespace eval model {
    # vctrl levels of the characterisation sweeps
    variable sweepLevels {0.1 0.35 0.6 0.85 1.1 1.35 1.6}
}

# oscillator table near target: the bank's end codes at the centre vctrl, then full sweeps at the code
# they predict nearest target and its neighbours, with the divider's delay beside them; returns dict table preset delay
# runs (run name -> points cpu_s). With neighbours 0 the neighbours are taken at the centre vctrl alone,
# which serves a fit used only at the preset code. The sweeps reach 0.1 and 1.6 V, where the varactors
# have flattened: the model holds the frequency beyond the span, and a run whose vctrl leaves it fails.
proc model::characteriseVco {workDir header netlist vdd target {levels {}} {neighbours 1}} {
    variable centre
    variable sweepLevels
    if {![llength $levels]} {
        set levels $sweepLevels
    }

    # The bank's ends and the codes beside them give the bank law over every code
    # the search may visit. A higher code is a lower frequency, and 1 / f^2 is
    # nearly linear in the code, so the code nearest the target comes from the
    # bracketing pair by that line; its sweeps, the neighbours' and the divider's
    # run (released at 3 ns, three periods after its first edge) then go side by
    # side, and the preset is the swept code nearest the target at 0.85 V. A sweep
    # reads 0.85 V about 1.5 MHz lower than a run held there from its operating
    # point, because the varactor gates' bias settles over tens of nanoseconds, so
    # the sweeps are compared with one another and not with the end codes' runs.
    # The ends run three at a time, so the fit holds four runs with the pump's.
    set ends [model::bankEnds $workDir $header $netlist $vdd 3]
    set centres [dict get $ends centres]
    set runs [dict get $ends runs]
    set nearest [model::nearestCode $centres $target]
    model::cosimStartAhead [list [expr {$nearest - 1}] $nearest [expr {$nearest + 1}]]

    set divider [model::startVco $workDir $header $netlist $vdd $nearest [list $centre] 1 4e-9 1e-9 40e-9]
    set full {}
    set started {}
    foreach code [list [expr {$nearest - 1}] $nearest [expr {$nearest + 1}]] {
        if {$code < 0 || $code > 63} { continue }
        if {$neighbours || $code == $nearest} {
            lappend started [model::startVco $workDir $header $netlist $vdd $code $levels]
        } else {
            lappend started [model::startVco $workDir $header $netlist $vdd $code [list $centre] 0 4e-9 1e-9 20e-9]
        }
    }
    foreach handle $started {
        set run [model::collectVco $handle]
        set code [dict get $handle code]
        set points {}
        foreach {c v f} [dict get $run table] {
            lappend points $v $f
        }
        dict set centres $code [model::centreFrequency $points]
        if {[llength $points] > 2} {
            dict set full $code [dict get $run table]
        }
        set runs [dict merge $runs [dict get $run figures]]
    }
    set run [model::collectVco $divider]
    set runs [dict merge $runs [dict get $run figures]]

    # the swept codes' own points, and the centre points of the others
    set table {}
    set sweeps {}
    dict for {code f} $centres {
        if {[dict exists $full $code]} {
            lappend sweeps {*}[dict get $full $code]
        } else {
            lappend table $code $centre $f
        }
    }
    lappend table {*}$sweeps
    set full $sweeps
    set result [dict create table $table preset [model::presetCode $full $target] runs $runs]
    if {[dict exists $run divider_failure]} {
        dict set result divider_failure [dict get $run divider_failure]
    } elseif {[dict exists $run delay]} {
        dict set result delay [dict get $run delay]
    }
    return $result
}

# start the run of the pump's currents at icp code 1 over the output voltage in the background; returns
# a handle for model::collectPump, which runs the output capacitance after it
proc model::startPump {workDir header netlist vdd} {
    set rampEnd [expr {100e-9 + $vdd * 1e-6}]
    set deck [model::fill pump_char.sp [dict create HEADER $header NETLIST $netlist OUTPUT pump.txt \
                                            RAMP_END [format %.4e $rampEnd]]]
    return [dict create run [model::launch $workDir pump $deck] workDir $workDir header $header netlist $netlist]
}

# wait for the pump's run, read its output capacitance and fit it; returns the fit dict
proc model::collectPump {handle vdd} {
    model::finish [dict get $handle run]
    dict with handle {}
    set log [model::ngspice $workDir pump_cap [model::fill pump_cap.sp [dict create HEADER $header NETLIST $netlist]]]
    set columns [wave::read [file join $workDir pump.txt]]
    set table [dict create v {}]
    foreach name {iup idn ioff ihold} {
        dict set table $name {}
    }
    foreach t [dict get $columns time] v [dict get $columns vout] up [dict get $columns iup] \
            down [dict get $columns idn] off [dict get $columns ioff] hold [dict get $columns ihold] {
        if {$t < 100e-9} { continue }
        dict lappend table v $v
        dict lappend table iup $up
        dict lappend table idn $down
        dict lappend table ioff $off
        dict lappend table ihold $hold
    }
    return [dict merge [model::fitPump $table $vdd] [dict create cap [model::pumpCapacitance $log]]]
}

# the pump's output capacitance over its output voltage from the characterisation log's
# 'pump_cap V F' lines; returns {v c ...} in rising v, and fails on fewer than 5 points, a repeated or
# garbled one, or a capacitance that is not positive
proc model::pumpCapacitance {log} {
    set points {}
    foreach {-> v c} [regexp -all -inline -line {^pump_cap (\S+) (\S+)$} $log] {
        if {![wave::isNumber $v] || ![wave::isNumber $c]} {
            error "model: the pump's capacitance line '$v $c' is not two numbers"
        }
        if {$c <= 0} {
            error "model: the pump's output capacitance at $v V reads $c F"
        }
        if {[dict exists $points $v]} {
            error "model: the pump's capacitance at $v V is given twice"
        }
        dict set points $v $c
    }
    if {[dict size $points] < 5} {
        error "model: the pump's capacitance has [dict size $points] points, not 5 or more"
    }
    set result {}
    foreach v [lsort -real [dict keys $points]] {
        lappend result $v [dict get $points $v]
    }
    return $result
}

# every block at the corner in workDir; a block missing from netlist, or a divider that gives no edge, keeps its
# first-cut figures; returns dict vco pump divider preset vstart table fit_error (model::fitError) runs sources (blocks measured) notes
proc model::characterise {workDir header netlist target vdd {neighbours 1}} {
    variable firstCut
    set result [dict create vco [dict get $firstCut vco] pump [dict get $firstCut pump] \
                    divider [dict get $firstCut divider] preset 0 sources {} notes {}]

    # the pump's run goes beside the oscillator's
    if {[model::hasCell $netlist pump]} {
        set pumpRun [model::startPump $workDir $header $netlist $vdd]
    }
    if {[model::hasCell $netlist vco] && [model::hasCell $netlist bank]} {
        set oscillator [model::characteriseVco $workDir $header $netlist $vdd $target {} $neighbours]
        set preset [dict get $oscillator preset]
        dict set result preset $preset
        dict set result table [dict get $oscillator table]
        dict set result runs [dict get $oscillator runs]
        dict set result vco [model::fitVco [dict get $oscillator table] $preset]
        dict set result fit_error [model::fitError [dict get $result vco] [dict get $oscillator table]]
        dict lappend result sources vco
        if {[dict exists $oscillator delay]} {
            dict set result divider [dict get $oscillator delay]
            dict lappend result sources divider
        }
        if {[dict exists $oscillator divider_failure]} {
            dict lappend result notes "divider delay is the first cut: [dict get $oscillator divider_failure]"
        }
    }
    if {[info exists pumpRun]} {
        dict set result pump [model::collectPump $pumpRun $vdd]
        dict lappend result sources pump
    }
    dict set result vstart [model::solveVctrl [dict get $result vco] [dict get $result preset] $target]
    return $result
}

# characterise at the corner and fit for the channel nint, frac; returns the fit of model::characterise
proc model::fitCorner {workDir header netlist vdd nint frac {neighbours 1}} {
    return [model::characterise $workDir $header $netlist [model::target $nint $frac] $vdd $neighbours]
}
