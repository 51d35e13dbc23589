# Behavioural loop runs: deck, settling figures, step pair

# target LO frequency in Hz for nint and frac
proc model::target {nint frac} {
    variable reference
    return [expr {$reference * ($nint + $frac / double(1 << 20))}]
}

# reference rising edges: cycle k at start + k T, plus offset from cycle 1 and step from stepCycle
proc model::referenceEdges {cycles start offset {step 0.0} {stepCycle -1}} {
    variable reference
    set period [expr {1.0 / $reference}]
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$start + $k * $period}]
        if {$k >= 1} { set t [expr {$t + $offset}] }
        if {$stepCycle >= 0 && $k >= $stepCycle} { set t [expr {$t + $step}] }
        lappend edges $t
    }
    return $edges
}

# d_source file of a 50 % clock with the given rising edges
proc model::sourceFile {path edges} {
    variable reference
    set half [expr {0.5 / $reference}]
    set channel [open $path w]
    puts $channel "0 0s"
    foreach t $edges {
        puts $channel [format "%.6e 1s" $t]
        puts $channel [format "%.6e 0s" [expr {$t + $half}]]
    }
    close $channel
}


# model deck text, writing the divider fragment into workDir; fit is from characterise, settings as for model::run
proc model::loopDeck {workDir fit settings} {
    variable delays
    variable reference
    dict with settings {}
    set vco [dict get $fit vco]
    set pump [dict get $fit pump]

    # lo.va parameters
    set parameters "fnom=[format %.9e $fnom] phase0=$phase0"
    foreach key {r0 r1 r2 k10 k11 k2 k3 ccentre vcentre vmin vmax} {
        append parameters " $key=[format %.9e [dict get $vco $key]]"
    }

    # divider delays: the output buffer makes up the measured lo-to-fdiv delay, less
    # the bridge, the two flops and the counter clock buffer on the way
    set period [expr {1.0 / $fnom}]
    set internal [expr {[dict get $delays bridge] + 2 * [dict get $delays flop] + [dict get $delays gate] + 2e-12}]
    set delay [dict get $fit divider]
    set delay [expr {$delay - $period * floor($delay / $period)}]
    while {$delay - $internal < 1e-12} {
        set delay [expr {$delay + $period}]
    }
    set mmd [model::fill mmd.sp [dict create TGATE [dict get $delays gate] TFLOP [dict get $delays flop] \
                                     TOUT [format %.4e [expr {$delay - $internal}]]]]
    set channel [open [file join $workDir mmd_model.sp] w]
    puts -nonewline $channel $mmd
    close $channel

    set fields [dict create RUN $name HEADER $header NETLIST $netlist MMD mmd_model.sp \
        LO_PARAMETERS $parameters TBRIDGE [dict get $delays bridge] \
        REF_FILE $name.ref RESET_FILE $name.reset COSIM $cosim TLOGIC [dict get $delays logic] \
        TPUMP [dict get $delays pump] TDETECTOR [dict get $delays detector] TRESET [dict get $delays reset] \
        VDD $vdd VSTART [format %.6f $vstart] TSTEP $tstep TSTOP [format %.6e $tstop] TMAX 1e-9 OSDI $osdi]
    foreach key {iup sup hup idn sdn hdn ibleed sbleed hbleed ghold vhold} {
        dict set fields [string toupper $key] [format %.6e [dict get $pump $key]]
    }
    return [model::fill loop.sp $fields]
}

# one model run in workDir. settings: name header netlist osdi cosim vdd fnom vstart phase0
# cycles offset step stepCycle tstep; returns dict analog (wave columns) edges (vcd signals) figures
proc model::run {workDir fit settings} {
    variable reference
    dict with settings {}
    set period [expr {1.0 / $reference}]
    set start [expr {$period / 2}]
    set edges [model::referenceEdges $cycles $start $offset $step $stepCycle]
    model::sourceFile [file join $workDir $name.ref] $edges
    set channel [open [file join $workDir $name.reset] w]
    puts $channel "0 0s\n[format %.6e [expr {$start / 2}]] 1s"
    close $channel
    dict set settings tstop [expr {$start + $cycles * $period}]
    set log [model::ngspice $workDir $name [model::loopDeck $workDir $fit $settings]]
    file rename -force [file join $workDir analog.txt] [file join $workDir $name.txt]
    file rename -force [file join $workDir edges.vcd] [file join $workDir $name.vcd]
    set figures [model::runFigures $log]
    model::appendFigures $workDir $name $figures
    return [dict create analog [wave::read [file join $workDir $name.txt]] \
                edges [model::readVcd [file join $workDir $name.vcd]] figures $figures]
}

# figures of a run

# settling figures of a run. The LO error is the slope of the phase integrator over windows of
# window seconds, from its reference-cycle averages, so that the modulator's phase wander averages
# out. settled: some window is within limit (Hz) and every later one too, for at least two windows.
# vctrl_mean is over the last window.
proc model::settling {run window limit} {
    variable reference
    set period [expr {1.0 / $reference}]
    set analog [dict get $run analog]
    set times [dict get $analog time]
    set delta [dict get $analog delta]
    set vctrl [dict get $analog vctrl]

    # reference-cycle averages of the phase
    set averages {}
    set edge $period
    set sum 0.0
    set count 0
    foreach t $times d $delta {
        if {$t >= $edge} {
            if {$count} {
                lappend averages [expr {$sum / $count}]
            }
            set sum 0.0
            set count 0
            set edge [expr {$edge + $period}]
        }
        set sum [expr {$sum + $d}]
        incr count
    }
    set span [expr {max(1, round($window / $period))}]
    set cycles [llength $averages]
    if {$cycles < 2 * $span + 1} {
        error "model: the run holds $cycles reference cycles, fewer than two windows of $span"
    }

    set stride [expr {max(1, $span / 16)}]
    set errors {}
    set good -1
    for {set i 0} {$i + $span < $cycles} {incr i $stride} {
        set error [expr {([lindex $averages [expr {$i + $span}]] - [lindex $averages $i]) / ($span * $period)}]
        lappend errors [expr {$i * $period}] $error
        if {abs($error) > $limit} {
            set good -1
        } elseif {$good < 0} {
            set good $i
        }
    }
    set settled [expr {$good >= 0 && $good + 2 * $span <= $cycles - 1}]
    set sum 0.0
    set count 0
    foreach t $times v $vctrl {
        if {$t >= [lindex $times end] - $window} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set result [dict create errors $errors settled $settled \
                    settle_time [expr {$good >= 0 ? ($good + $span + 0.5) * $period : -1}] \
                    final_error [lindex $errors end] vctrl_final [lindex $vctrl end] \
                    vctrl_mean [expr {$sum / $count}]]

    # divider over the last half of the run
    set end [lindex $times end]
    set edges [dict get $run edges]
    set ck [model::rises [dict get $edges ck]]
    set fdiv [model::rises [dict get $edges fdiv]]
    set late [lmap t $fdiv {expr {$t >= $end / 2 ? $t : [continue]}}]
    if {[llength $late] > 2} {
        set counts [model::counts $ck $late 30e-12]
        dict set result ratio_average [expr {double([tcl::mathop::+ {*}$counts]) / [llength $counts]}]
        dict set result fdiv_period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
        dict set result periods [llength $counts]
    }
    return $result
}

# runs for the loop bench

# compile the oscillator and build the logic for the fitted preset; returns the settings shared by every run
proc model::prepare {workDir header netlist vdd fit nint frac icp} {
    file mkdir $workDir
    return [dict create header $header netlist $netlist vdd $vdd \
                osdi [model::compile $workDir] \
                cosim [model::cosim $workDir [dict get $fit preset] $nint $frac $icp] \
                fnom [model::target $nint $frac] vstart [dict get $fit vstart] phase0 0.0]
}

# settling run from the preset with a reference phase error of offset seconds over cycles reference
# cycles; returns dict run figures (model::settling, points, cpu_s)
proc model::settle {workDir fit shared cycles offset {window 10.667e-6} {limit 1e3}} {
    set settings [dict merge $shared [dict create name settle cycles $cycles offset $offset \
                                          step 0.0 stepCycle -1 tstep 1e-9]]
    set run [model::run $workDir $fit $settings]
    set figures [dict merge [model::settling $run $window $limit] [dict get $run figures]]
    return [dict create run $run figures $figures]
}

# the pair of step runs: warmup cycles, then cycles more, one with a reference phase step of step
# seconds at cycle warmup; returns dict base stepped difference (times values) stepTime figures
proc model::stepPair {workDir fit shared {warmup 3} {cycles 40} {step 100e-12} {offset 0.0}} {
    variable reference
    set period [expr {1.0 / $reference}]
    set total [expr {$warmup + $cycles + 1}]
    set common [dict merge $shared [dict create cycles $total offset $offset stepCycle $warmup tstep 0.1e-9]]
    set base [model::run $workDir $fit [dict merge $common [dict create name base step 0.0]]]
    set stepped [model::run $workDir $fit [dict merge $common [dict create name stepped step $step]]]
    set stepTime [lindex [model::referenceEdges [expr {$warmup + 1}] [expr {$period / 2}] $offset] $warmup]
    set a [dict get $stepped analog]
    set b [dict get $base analog]
    set difference [compare::difference [dict get $a time] [dict get $a vctrl] [dict get $b time] [dict get $b vctrl]]
    return [dict create base $base stepped $stepped difference $difference stepTime $stepTime \
                figures [dict create base [dict get $base figures] stepped [dict get $stepped figures]]]
}

