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


# d_source file of the serial port, sclk sen sdi, from a list {time sclk sen sdi ...}
proc model::serialFile {path levels} {
    set channel [open $path w]
    puts $channel "0 0s 0s 0s"
    foreach {t sclk sen sdi} $levels {
        puts $channel [format "%.6e %ss %ss %ss" $t $sclk $sen $sdi]
    }
    close $channel
}

# LO frequency against vctrl at one bank code as a table {vctrl hz ...}: the fitted law every step volts
# over the fitted span, and one point a volt beyond each end, where the law is clamped, so that a railed
# vctrl pins the frequency as lo.va does
proc model::oscillatorTable {vco code {step 0.005}} {
    set vmin [dict get $vco vmin]
    set vmax [dict get $vco vmax]
    if {$step <= 0 || $vmax <= $vmin} {
        error "model: no oscillator table from $vmin to $vmax V in steps of $step"
    }
    set points [expr {int(round(($vmax - $vmin) / $step))}]
    set table [list [expr {$vmin - 1.0}] [model::frequency $vco $code $vmin]]
    for {set i 0} {$i <= $points} {incr i} {
        set v [expr {min($vmin + $i * $step, $vmax)}]
        lappend table $v [model::frequency $vco $code $v]
    }
    lappend table [expr {$vmax + 1.0}] [model::frequency $vco $code $vmax]
    return $table
}

# lo.va's parameters for a fit dict, as .model continuation lines; the knots past the table's last lie
# a volt apart beyond it
proc model::vaParameters {vco} {
    variable tableSize
    set knots [dict get $vco knots]
    set values [dict get $vco values]
    set slopes [dict get $vco slopes]
    set count [llength $knots]
    if {$count < 2 || $count > $tableSize || [llength $values] != $count || [llength $slopes] != $count} {
        error "model: lo.va takes 2 to $tableSize vctrl points, each with a value and a slope, not $count"
    }
    set line "+"
    foreach key {r0 r1 r2 rs gcode ccentre scentre vcentre vmin vmax} {
        append line " $key=[format %.9e [dict get $vco $key]]"
    }
    set lines [list $line]
    for {set i 0} {$i < $tableSize} {incr i} {
        if {$i < $count} {
            set v [lindex $knots $i]
            set f [lindex $values $i]
            set d [lindex $slopes $i]
        } else {
            set v [expr {[lindex $knots end] + $i - $count + 1}]
            set f 0.0
            set d 0.0
        }
        lappend lines [format "+ v%d=%.9e f%d=%.9e d%d=%.9e" $i $v $i $f $i $d]
    }
    return $lines
}

# XSPICE's controlled digital oscillator in place of lo.va at a fixed bank code, for the settling run: ck
# from vctrl through the fitted table, high at time zero and falling half a cycle later as lo.va's output
# does. An analog oscillator output needs two time points every half LO cycle, each of which solves every
# transistor of the detector and pump; this one's edges are digital events.
proc model::digitalOscillator {vco code delay} {
    set cntl {}
    set freq {}
    foreach {v f} [model::oscillatorTable $vco $code] {
        lappend cntl [format %.4f $v]
        lappend freq [format %.9e $f]
    }
    return [join [list "alo vctrl ck lo_digital" \
                      ".model lo_digital d_osc(cntl_array=\[$cntl\] freq_array=\[$freq\] duty_cycle=0.5" \
                      "+ init_phase=180 rise_delay=$delay fall_delay=$delay)"] \n]
}

# XSPICE's controlled digital oscillator that follows the bank code, for the lock from reset: a
# behavioural source gives lo.va's law in GHz from vctrl and the bank bits (the vctrl part tabled every
# 5 mV, flat beyond the fitted span) and ck runs at that rate, high at time zero as lo.va's output is.
# lo.va needs two time points each half LO cycle and several Newton steps at each; these edges are
# digital events.
proc model::bankOscillator {vco fnom delay} {
    set vmin [dict get $vco vmin]
    set vmax [dict get $vco vmax]
    set knots [dict get $vco knots]
    set values [dict get $vco values]
    set slopes [dict get $vco slopes]
    set step 0.005
    set points [expr {int(round(($vmax - $vmin) / $step))}]
    set table [list [format %.4f [expr {$vmin - 1.0}]] [format %.9e [expr {1e-9 * [model::hermite $knots $values $slopes $vmin]}]]]
    for {set i 0} {$i <= $points} {incr i} {
        set v [expr {min($vmin + $i * $step, $vmax)}]
        lappend table [format %.4f $v] [format %.9e [expr {1e-9 * [model::hermite $knots $values $slopes $v]}]]
    }
    lappend table [format %.4f [expr {$vmax + 1.0}]] [format %.9e [expr {1e-9 * [model::hermite $knots $values $slopes $vmax]}]]

    # bank code from the bridged bits, as lo.va reads them
    set segments [join [lmap bit {vt6 vt5 vt4 vt3 vt2 vt1 vt0} {string cat "u(v($bit)-0.5)"}] +]
    set code "(8*($segments)+4*u(v(vb2)-0.5)+2*u(v(vb1)-0.5)+u(v(vb0)-0.5))"
    dict with vco {}
    set x "($code-$ccentre)"
    set bank "1/sqrt($r0+($r1)*$x+($r2)*$x*$x+($rs)*(($segments)-$scentre))"
    set law "$bank+(1+($gcode)*$x)*pwl(v(vctrl),[join $table ,])"
    return [join [list "blo_rate lo_rate 0 v='max($law, [format %.6e [expr {1e-10 * $fnom}]])'" \
                      "alo lo_rate ck lo_bank" \
                      ".model lo_bank d_osc(cntl_array=\[0 10\] freq_array=\[0 10e9\] duty_cycle=0.5" \
                      "+ init_phase=180 rise_delay=$delay fall_delay=$delay)"] \n]
}

# model deck text, writing the divider fragment into workDir; fit is from characterise, settings as for
# model::run. The detector, pump and filter are the behavioural ones (detector model) or the cells
# (detector cells, model::cellsDetector).
proc model::loopDeck {workDir fit settings} {
    variable delays
    set settings [dict merge {detector model oscillator va preset 1 tmax 1e-9 vcd {ref fdiv ck up dn rstb} bypass 0} $settings]
    dict with settings {}
    set vco [dict get $fit vco]
    set pump [dict get $fit pump]
    model::recordSpan $workDir $name $vco

    # oscillator: lo.va, XSPICE's controlled digital oscillator at the preset code, or one that
    # follows the bank code
    switch -- $oscillator {
        va {
            set oscillatorText [join [list \
                "nlo vctrl lo delta vt6 vt5 vt4 vt3 vt2 vt1 vt0 vb2 vb1 vb0 lo_fit" \
                ".model lo_fit lo fnom=[format %.9e $fnom] phase0=$phase0" \
                {*}[model::vaParameters $vco] \
                "alo \[lo\] \[ck\] lo_bridge" \
                ".model lo_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=[dict get $delays bridge] fall_delay=[dict get $delays bridge]"] \n]
            set columns {vctrl node_a delta}
            set preOsdi "pre_osdi $osdi"
        }
        digital {
            if {$phase0 != 0} {
                error "model: the digital oscillator starts at phase 0 only, not $phase0"
            }
            set oscillatorText [model::digitalOscillator $vco [dict get $fit preset] [dict get $delays bridge]]
            set columns {vctrl node_a}
            set preOsdi "* no Verilog-A device in this run"
        }
        bank {
            if {$phase0 != 0} {
                error "model: the digital oscillator starts at phase 0 only, not $phase0"
            }
            set oscillatorText [model::bankOscillator $vco $fnom [dict get $delays bridge]]
            set columns {vctrl node_a}
            set preOsdi "* no Verilog-A device in this run"
        }
        default {
            error "model: no oscillator '$oscillator'"
        }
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
    set channel [open [file join $workDir ${name}_mmd.sp] w]
    puts -nonewline $channel $mmd
    close $channel

    # detector, pump and filter
    set common [dict create TBRIDGE [dict get $delays bridge] TDETECTOR [dict get $delays detector] \
                    TRESET [dict get $delays reset] VDD $vdd VHALF [expr {$vdd / 2.0}]]
    switch -- $detector {
        model {
            foreach key {iup sup hup idn sdn hdn ibleed sbleed hbleed ghold vhold} {
                dict set common [string toupper $key] [format %.6e [dict get $pump $key]]
            }
            # A capacitor that followed node A's voltage (c = {pwl(v(node_a), ...)}) stopped the lock
            # from reset at tt on a time step too small, so the model holds the capacitance at its value
            # at the run's starting vctrl; the linear loop takes it at each code's locked vctrl.
            dict set common CPUMP [format %.6e [model::nodeLoad $pump $vstart]]
            set text [model::fill detector_model.sp $common]
        }
        cells {
            set text [model::fill detector_cells.sp $common]
        }
        default {
            error "model: no detector '$detector'"
        }
    }

    set fields [dict create RUN $name HEADER $header NETLIST $netlist MMD ${name}_mmd.sp \
        OSCILLATOR $oscillatorText COLUMNS $columns SAVES [join [lmap column $columns {string cat v( $column )}]] \
        PRE_OSDI $preOsdi \
        REF_FILE $name.ref RESET_FILE $name.reset SERIAL_FILE $name.serial \
        PRESET [expr {$preset ? {pin_high} : {pin_low}}] COSIM $cosim TLOGIC [dict get $delays logic] \
        TPUMP [dict get $delays pump] DETECTOR $text VCD $vcd \
        OPTIONS [expr {$bypass ? {.options klu bypass=1} : {.options klu}}] \
        VSTART [format %.6f $vstart] TSTEP $tstep TSTOP [format %.6e $tstop] TMAX [format %.4e $tmax]]
    return [model::fill loop.sp $fields]
}

# one model run in workDir. settings: name header netlist osdi cosim vdd fnom vstart phase0
# cycles offset step stepCycle tstep, and optionally detector oscillator preset vcd serial (a level list
# for model::serialFile) xtrtol (ngspice's trtol where XSPICE devices would set it to 1) bypass (1 skips a device's evaluation while its terminal voltages hold still);
# returns dict analog (wave columns) edges (vcd signals) figures
proc model::run {workDir fit settings} {
    return [model::collect [model::start $workDir $fit $settings]]
}

# start a run of model::run in the background; returns a handle for model::collect
proc model::start {workDir fit settings} {
    variable reference
    dict with settings {}
    set period [expr {1.0 / $reference}]
    set begin [expr {$period / 2}]
    set edges [model::referenceEdges $cycles $begin $offset $step $stepCycle]
    model::sourceFile [file join $workDir $name.ref] $edges
    set channel [open [file join $workDir $name.reset] w]
    puts $channel "0 0s\n[format %.6e [expr {$begin / 2}]] 1s"
    close $channel
    model::serialFile [file join $workDir $name.serial] [expr {[info exists serial] ? $serial : {}}]
    dict set settings tstop [expr {$begin + $cycles * $period}]
    set init [expr {[info exists xtrtol] ? [list "set xtrtol=$xtrtol"] : {}}]
    return [model::launch $workDir $name [model::loopDeck $workDir $fit $settings] $init]
}

# wait for a run of model::start; returns as model::run, with the least and greatest vctrl in its figures
# (vctrl_min, vctrl_max). A run whose vctrl leaves the span its deck was characterised over fails.
proc model::collect {handle} {
    set log [model::finish $handle]
    dict with handle {}
    set figures [model::runFigures $log]
    set analog [wave::read [file join $workDir $name.txt]]
    lassign [model::vctrlSpan $workDir $name] vmin vmax
    set range [model::vctrlRange $name $analog]
    dict set figures vctrl_min [lindex $range 0]
    dict set figures vctrl_max [lindex $range 1]
    model::appendFigures $workDir $name $figures
    model::checkVctrl $name $range $vmin $vmax
    return [dict create analog $analog edges [model::readVcd [file join $workDir $name.vcd]] figures $figures]
}

# characterised vctrl span of each deck model::loopDeck wrote, by run folder and name
namespace eval model {
    variable spans {}
}

proc model::recordSpan {workDir name vco} {
    variable spans
    dict set spans [file normalize [file join $workDir $name]] [list [dict get $vco vmin] [dict get $vco vmax]]
}

proc model::vctrlSpan {workDir name} {
    variable spans
    set key [file normalize [file join $workDir $name]]
    if {![dict exists $spans $key]} {
        error "model: the $name run has no characterised vctrl span on record"
    }
    return [dict get $spans $key]
}

# least and greatest vctrl of a run's analog columns, every value a number
proc model::vctrlRange {name analog} {
    if {![dict exists $analog vctrl] || ![llength [dict get $analog vctrl]]} {
        error "model: the $name run recorded no vctrl"
    }
    set vctrl [dict get $analog vctrl]
    foreach v $vctrl {
        if {![wave::isNumber $v]} {
            error "model: the $name run's vctrl holds '$v'"
        }
    }
    return [list [tcl::mathfunc::min {*}$vctrl] [tcl::mathfunc::max {*}$vctrl]]
}

# fail a run whose vctrl range {least greatest} leaves the characterised vmin to vmax
proc model::checkVctrl {name range vmin vmax} {
    lassign $range least greatest
    if {[llength $range] != 2 || ![string is double -strict $least] || ![string is double -strict $greatest]
        || ![string is double -strict $vmin] || ![string is double -strict $vmax] || $vmin >= $vmax} {
        error "model: the $name run's vctrl range '$range' cannot be checked against '$vmin' to '$vmax' V"
    }
    if {$least < $vmin} {
        error [format "model: the %s run took vctrl to %.3f V, below the characterised %.3f V" $name $least $vmin]
    }
    if {$greatest > $vmax} {
        error [format "model: the %s run took vctrl to %.3f V, above the characterised %.3f V" $name $greatest $vmax]
    }
}

# figures of a run

# reference-cycle averages of a waveform, cycle k from k period on; returns {time average ...} with
# the time at the middle of each whole cycle
proc model::cycleAverages {times values period} {
    set result {}
    set edge $period
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $edge} {
            if {$count} {
                lappend result [expr {$edge - 0.5 * $period}] [expr {$sum / $count}]
            }
            set sum 0.0
            set count 0
            set edge [expr {$edge + $period * (1 + floor(($t - $edge) / $period))}]
        }
        set sum [expr {$sum + $v}]
        incr count
    }
    return $result
}

# LO frequency error in Hz against time from the phase integrator delta (cycles less fnom t): the
# least-squares slope of its reference-cycle averages over windows of window seconds, one every
# stride cycles. A slope over the whole window, not the difference of its ends, keeps the modulator's
# phase wander out. Returns {window centre, error ...}.
proc model::frequencyErrors {times delta window {stride 4}} {
    variable reference
    set period [expr {1.0 / $reference}]
    set averages [model::cycleAverages $times $delta $period]
    set span [expr {max(3, round($window / $period))}]
    set cycles [expr {[llength $averages] / 2}]
    if {$cycles < $span} {
        error "model: the run holds $cycles reference cycles, fewer than one window of $span"
    }
    set result {}
    for {set i 0} {$i + $span <= $cycles} {incr i $stride} {
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach {t y} [lrange $averages [expr {2 * $i}] [expr {2 * ($i + $span) - 1}]] {
            set x [expr {$t - [lindex $averages [expr {2 * $i}]]}]
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set slope [expr {($span * $sxy - $sx * $sy) / ($span * $sxx - $sx * $sx)}]
        lappend result [expr {0.5 * ([lindex $averages [expr {2 * $i}]] + [lindex $averages [expr {2 * ($i + $span - 1)}]])}] $slope
    }
    return $result
}

# the LO phase at its rising edges, in cycles less fnom times time, as lo.va's delta: returns {times delta}
proc model::edgePhase {rises fnom} {
    if {[llength $rises] < 2} {
        error "model: fewer than two oscillator edges"
    }
    set delta {}
    set i 0
    foreach t $rises {
        lappend delta [expr {$i - $fnom * $t}]
        incr i
    }
    return [list $rises $delta]
}

# first time of {time error ...} from which every error is within limit, or -1
proc model::settledFrom {errors limit} {
    set from -1
    foreach {t error} $errors {
        if {abs($error) > $limit} {
            set from -1
        } elseif {$from < 0} {
            set from $t
        }
    }
    return $from
}

# settling figures of a run from the LO frequency error of model::frequencyErrors over windows of
# window seconds, taken from lo.va's delta, or from the oscillator's edges and fnom where the run has no
# delta. settled: from settle_time on every window is within limit (Hz), for at least hold
# seconds of window centres before the end (held, the span it did hold). vctrl_mean is over the last window.
proc model::settling {run window limit {hold 0.0} {fnom {}}} {
    set analog [dict get $run analog]
    set times [dict get $analog time]
    set vctrl [dict get $analog vctrl]
    if {[dict exists $analog delta]} {
        set errors [model::frequencyErrors $times [dict get $analog delta] $window]
    } elseif {$fnom ne {} && [dict exists $run edges ck]} {
        lassign [model::edgePhase [model::rises [dict get $run edges ck]] $fnom] edgeTimes delta
        set errors [model::frequencyErrors $edgeTimes $delta $window]
    } else {
        error "model: the run has neither the phase integrator delta nor the oscillator's edges and fnom"
    }
    set from [model::settledFrom $errors $limit]
    set last [lindex $errors end-1]
    set needed [expr {$hold > 0 ? $hold : $window}]
    set settled [expr {$from >= 0 && $last - $from >= $needed}]
    set sum 0.0
    set count 0
    foreach t $times v $vctrl {
        if {$t >= [lindex $times end] - $window} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set result [dict create errors $errors settled $settled settle_time $from \
                    held [expr {$from >= 0 ? $last - $from : 0.0}] \
                    final_error [lindex $errors end] vctrl_final [lindex $vctrl end] \
                    vctrl_mean [expr {$sum / $count}]]

    # divider over the last half of the run
    set end [lindex $times end]
    set edges [dict get $run edges]
    if {![dict exists $edges ck] || ![dict exists $edges fdiv]} {
        return $result
    }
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
                cosim [model::cosimFor $workDir [dict get $fit preset] $nint $frac $icp] \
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

