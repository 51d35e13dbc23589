# Reference spur from the transistor detector, pump and filter

namespace eval model {
    # C1's node inside the filter cell, from which the drift is read
    variable spurC1Node xfilt.n1
    # lock window of the pump's comparators
    variable spurWindow {0.45 1.25}

    # Time points a cycle: the waveform is written at 200, the solver may step over 100. Steps of
    # twice the length moved the ripple at lock by 0.003 mV at tt (runs osc/spur_lock200 and
    # osc/spur_lock100).
    variable spurWrittenPoints 200
    variable spurStepPoints 100

    # The runs either side of lock only place the run at lock: with 12 cycles of warm-up and 8
    # measured, the run at lock drifted as 0.8 ps from lock would at tt, well inside its check of
    # 25 ps (run osc/spur_code1).
    variable spurSideCycles {12 8}
}

# pump code bits {icp2 icp1 icp0} of code 0 to 7
proc model::pumpBits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "model: the pump code must be 0 to 7, not '$code'"
    }
    return [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# the pump's up, down and bleed currents at code with its output at vctrl, from an operating point of
# three pumps (up, down, between pulses); returns dict iup idn ibleed in A
proc model::spurPumpCurrents {workDir header netlist vdd code vctrl} {
    set fields [dict create CODE $code HEADER $header NETLIST $netlist VCTRL [format %.6f $vctrl]]
    foreach name {ICP2 ICP1 ICP0} bit [model::pumpBits $code] {
        dict set fields $name [expr {$bit ? "high" : "low"}]
    }
    set log [model::ngspice $workDir pump_code$code [model::fill spur_pump.sp $fields]]
    foreach name {up down off} {
        if {![regexp -line "^pump_$name = (\\S+)\$" $log -> value] || ![wave::isNumber $value]} {
            error "model: the pump's currents at code $code gave no pump_$name"
        }
        set $name $value
    }
    set currents [dict create iup [expr {$up - $off}] idn [expr {$off - $down}] ibleed [expr {-$off}]]
    dict for {name value} $currents {
        if {$value <= 0} {
            error "model: the pump at code $code reads $name = $value A"
        }
    }
    return $currents
}

# d_source file of ref, fdiv, clrb, hold and the code bits: ref rises at begin + k period, fdiv offset
# later, both at half duty, over cycles reference cycles. The detector is cleared at the operating
# point and armed half way to the first reference edge; hold stays low, as in lock.
proc model::spurStimulus {path begin offset cycles code} {
    model::edgeStimulus $path $begin [lrepeat $cycles $offset] $code
}

# the same with fdiv lagging ref by its own offset in each cycle, one offset a cycle
proc model::edgeStimulus {path begin offsets code} {
    variable reference
    set period [expr {1.0 / $reference}]
    set events [list [expr {$begin / 2}] clrb 1]
    set k 0
    foreach offset $offsets {
        if {![wave::isNumber $offset] || $offset <= 0 || $offset >= $period / 2} {
            error "model: an fdiv lag of '$offset' s lies outside the first half period"
        }
        set t [expr {$begin + $k * $period}]
        lappend events $t ref 1 [expr {$t + $period / 2}] ref 0 \
            [expr {$t + $offset}] fdiv 1 [expr {$t + $offset + $period / 2}] fdiv 0
        incr k
    }
    set state [dict create ref 0 fdiv 0 clrb 0 hold 0]
    lassign [model::pumpBits $code] icp2 icp1 icp0
    set channel [open $path w]
    puts $channel "0 0s 0s 0s 0s ${icp2}s ${icp1}s ${icp0}s"
    set times {}
    set changes {}
    foreach {t name level} $events {
        set key [format %.6e $t]
        if {![dict exists $changes $key]} {
            lappend times $key
        }
        dict lappend changes $key $name $level
    }
    foreach key [lsort -real $times] {
        set state [dict merge $state [dict get $changes $key]]
        puts $channel [format "%s %ss %ss %ss %ss %ss %ss %ss" $key [dict get $state ref] [dict get $state fdiv] \
                           [dict get $state clrb] [dict get $state hold] $icp2 $icp1 $icp0]
    }
    close $channel
}

# start one run at offset in the background; returns the model::launch handle
proc model::spurRun {workDir name header netlist vdd code vctrl offset cycles} {
    variable reference
    variable delays
    variable spurC1Node
    variable spurWrittenPoints
    variable spurStepPoints
    set period [expr {1.0 / $reference}]
    set begin [expr {$period / 2}]
    model::spurStimulus [file join $workDir $name.stimulus] $begin $offset $cycles $code
    set detector [model::fill detector_cells.sp [dict create TBRIDGE [dict get $delays bridge] VDD $vdd \
                                                     VHALF [expr {$vdd / 2.0}]]]
    set deck [model::fill spur.sp [dict create RUN $name HEADER $header NETLIST $netlist \
                                        STIMULUS_FILE $name.stimulus DETECTOR $detector C1NODE $spurC1Node \
                                        VSTART [format %.6f $vctrl] TSTEP [format %.6e [expr {$period / $spurWrittenPoints}]] \
                                        TMAX [format %.6e [expr {$period / $spurStepPoints}]] \
                                        TSTOP [format %.6e [expr {$begin + $cycles * $period}]]]]
    return [model::launch $workDir $name $deck]
}

# Start the reference spur's runs at pump code with the filter at vctrl; returns a handle for
# model::refSpurLock and model::refSpurCollect. The lock offset is found from two runs, then measured at:
# fdiv lags ref by the bleed's charge over the up current, less and more a step of 40 fC over the up
# current, and C1's drift is interpolated to zero between them. The step moves node A's mean by about
# 60 mV at any code. The run at lock warms up for warmup cycles and is measured over cycles more, the
# two either side of it as spurSideCycles has it.
proc model::refSpurStart {workDir header netlist vdd code vctrl {warmup 10} {cycles 16}} {
    variable reference
    variable spurC1Node
    variable spurWindow
    variable spurSideCycles
    file mkdir $workDir
    set period [expr {1.0 / $reference}]
    if {![string is double -strict $vctrl] || $vctrl < [lindex $spurWindow 0] || $vctrl > [lindex $spurWindow 1]} {
        error "model: the reference spur starts at a vctrl inside $spurWindow V, not '$vctrl'"
    }
    lassign $spurSideCycles sideWarmup sideCycles
    foreach count [list $cycles $sideCycles] {
        if {![string is integer -strict $count] || $count < 4 || $count % 2} {
            error "model: the reference spur measures an even number of cycles, 4 or more, not $count"
        }
    }
    lassign [split $spurC1Node .] instance node
    if {![regexp -nocase "(^|\\s)${node}(\\s|\$)" [join [model::cellText $netlist filt] \n]]} {
        error "model: the filter cell has no C1 node $node"
    }

    set start [model::cpuSeconds]
    set currents [model::spurPumpCurrents $workDir $header $netlist $vdd $code $vctrl]
    set centre [expr {[dict get $currents ibleed] * $period / [dict get $currents iup]}]
    set step [expr {40e-15 / [dict get $currents iup]}]
    set runs {}
    foreach side {low high} offset [list [expr {$centre - $step}] [expr {$centre + $step}]] {
        if {$offset <= 0 || $offset >= $period / 2} {
            error [format "model: a lock offset of %.3f ns at code %d lies outside the half period" [expr {1e9 * $offset}] $code]
        }
        set name spur_code${code}_$side
        lappend runs [dict create offset $offset warmup $sideWarmup cycles $sideCycles \
                          run [model::spurRun $workDir $name $header $netlist $vdd $code $vctrl $offset [expr {$sideWarmup + $sideCycles}]]]
    }
    return [dict create workDir $workDir header $header netlist $netlist vdd $vdd code $code vctrl $vctrl \
                warmup $warmup cycles $cycles currents $currents estimate $centre runs $runs \
                cpu_pump [expr {[model::cpuSeconds] - $start}]]
}

# lines of a subcircuit's body in a netlist, continuation lines joined
proc model::cellText {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "model: the netlist has no whole $cell"
}

# Fourier components of a waveform over from to to, which must hold whole periods of the reference:
# the line through the reference-cycle means is taken out first, so a linear drift neither leaks into
# the components nor depends on the phase. Integrals are trapezoidal over the samples with the window's
# and every cycle's ends interpolated. Returns dict mean (V, over the window) slope (V/s) amplitudes
# (harmonic -> peak V) cycle_means
proc model::rippleFourier {times values from to {harmonics {1 2}}} {
    variable reference
    set period [expr {1.0 / $reference}]
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "model: a ripple needs matching times and values, not [llength $times] and [llength $values]"
    }
    foreach t $times v $values {
        if {![wave::isNumber $t] || ![wave::isNumber $v]} {
            error "model: the ripple's waveform holds '$t $v'"
        }
    }
    set span [expr {($to - $from) / $period}]
    set count [expr {int(round($span))}]
    if {$count < 2 || abs($span - $count) > 1e-6} {
        error [format "model: the ripple window holds %.6f reference periods, not a whole number of 2 or more" $span]
    }
    # wrdata's ten digits may end the waveform a few fs short
    set slack [expr {1e-4 * $period}]
    if {$from < [lindex $times 0] - $slack || $to > [lindex $times end] + $slack} {
        error "model: the ripple window $from to $to s lies outside the waveform's [lindex $times 0] to [lindex $times end] s"
    }

    # samples in the window, with every cycle boundary interpolated in
    set ts {}
    set vs {}
    set boundary 0
    set previousT {}
    set previousV {}
    foreach t $times v $values {
        if {$previousT ne {} && $t <= $previousT} {
            error "model: the ripple's times do not rise at $t s"
        }
        while {$boundary <= $count && $previousT ne {} && [set edge [expr {$from + $boundary * $period}]] <= $t} {
            if {$edge >= $previousT} {
                set w [expr {($edge - $previousT) / ($t - $previousT)}]
                lappend ts $edge
                lappend vs [expr {$previousV + $w * ($v - $previousV)}]
            }
            incr boundary
        }
        if {$t > $from && $t < $to && ($ts eq {} || $t > [lindex $ts end])} {
            lappend ts $t
            lappend vs $v
        }
        set previousT $t
        set previousV $v
    }
    if {$boundary <= $count} {
        # the last boundary lies on the last sample within rounding
        lappend ts $to
        lappend vs [lindex $values end]
    }

    # cycle means, and the line through them
    set means {}
    set sum 0.0
    set cycle 0
    set edge [expr {$from + $period}]
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t0 [lindex $ts $i-1]
        set t1 [lindex $ts $i]
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ([lindex $vs $i-1] + [lindex $vs $i])}]
        if {$t1 >= $edge - 1e-6 * $period} {
            lappend means [expr {$sum / $period}]
            set sum 0.0
            incr cycle
            set edge [expr {$from + ($cycle + 1) * $period}]
        }
    }
    if {[llength $means] != $count} {
        error "model: the ripple window gave [llength $means] cycle means for $count periods"
    }
    set centre [expr {0.5 * ($count - 1)}]
    set sxx 0.0
    set sxy 0.0
    set mean [expr {[tcl::mathop::+ {*}$means] / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set sxx [expr {$sxx + ($k - $centre) ** 2}]
        set sxy [expr {$sxy + ($k - $centre) * ([lindex $means $k] - $mean)}]
    }
    set perCycle [expr {$sxy / $sxx}]
    set middle [expr {0.5 * ($from + $to)}]
    set slope [expr {$perCycle / $period}]

    # components of the waveform less the line
    set omega [expr {2 * acos(-1) / $period}]
    set width [expr {$to - $from}]
    set amplitudes {}
    foreach h $harmonics {
        set a 0.0
        set b 0.0
        set previous {}
        foreach t $ts v $vs {
            set x [expr {$t - $from}]
            set y [expr {$v - $mean - $slope * ($t - $middle)}]
            set c [expr {$y * cos($h * $omega * $x)}]
            set s [expr {$y * sin($h * $omega * $x)}]
            if {$previous ne {}} {
                lassign $previous px pc ps
                set a [expr {$a + 0.5 * ($x - $px) * ($c + $pc)}]
                set b [expr {$b + 0.5 * ($x - $px) * ($s + $ps)}]
            }
            set previous [list $x $c $s]
        }
        dict set amplitudes $h [expr {2.0 / $width * hypot($a, $b)}]
    }
    return [dict create mean $mean slope $slope amplitudes $amplitudes cycle_means $means]
}

# level in dBc of each first FM sideband of a sine of peak amplitude (V) at offset (Hz) on an
# oscillator of gain kvco (Hz/V): the index kvco amplitude / offset, halved, in dB
proc model::sidebandDbc {kvco amplitude offset} {
    foreach {name value} [list kvco $kvco amplitude $amplitude offset $offset] {
        if {![wave::isNumber $value] || $value <= 0} {
            error "model: a sideband needs a positive $name, not '$value'"
        }
    }
    return [expr {20 * log10($kvco * $amplitude / $offset / 2)}]
}

# figures of one spur run from its waveform: dict ripple (V at the reference) ripple2 (V at twice it)
# drift_c1 and drift_vctrl (V a cycle) vctrl_mean vctrl_min vctrl_max halves (ripple over each half of
# the window). A run whose vctrl leaves window {low high} fails.
proc model::spurFigures {analog begin warmup cycles window} {
    variable reference
    set period [expr {1.0 / $reference}]
    foreach column {time vctrl c1} {
        if {![dict exists $analog $column] || [llength [dict get $analog $column]] < 2} {
            error "model: the spur run recorded no $column"
        }
    }
    set times [dict get $analog time]
    set from [expr {$begin + $warmup * $period}]
    set to [expr {$from + $cycles * $period}]
    set vctrl [model::rippleFourier $times [dict get $analog vctrl] $from $to]
    set c1 [model::rippleFourier $times [dict get $analog c1] $from $to {1}]
    set middle [expr {$from + $cycles / 2 * $period}]
    set halves [list [dict get [model::rippleFourier $times [dict get $analog vctrl] $from $middle {1}] amplitudes 1] \
                    [dict get [model::rippleFourier $times [dict get $analog vctrl] $middle $to {1}] amplitudes 1]]
    set least Inf
    set greatest -Inf
    foreach t $times v [dict get $analog vctrl] {
        if {$t >= $begin} {
            set least [expr {min($least, $v)}]
            set greatest [expr {max($greatest, $v)}]
        }
    }
    lassign $window low high
    if {$least < $low || $greatest > $high} {
        error [format "model: the spur run took vctrl over %.3f to %.3f V, outside the lock window %s V" $least $greatest $window]
    }
    return [dict create ripple [dict get $vctrl amplitudes 1] ripple2 [dict get $vctrl amplitudes 2] \
                drift_c1 [expr {[dict get $c1 slope] * $period}] drift_vctrl [expr {[dict get $vctrl slope] * $period}] \
                vctrl_mean [dict get $vctrl mean] vctrl_min $least vctrl_max $greatest halves $halves]
}

# the lock offset and the figures there from two runs {offset figures ...}: C1's drift interpolated to
# zero, and each figure interpolated to that offset. The drift must rise with the offset, and the zero
# may lie at most reach spacings beyond the two offsets, or the runs are too far from lock to read.
proc model::lockInterpolate {first second {reach 4}} {
    lassign $first offset1 figures1
    lassign $second offset2 figures2
    set drift1 [dict get $figures1 drift_c1]
    set drift2 [dict get $figures2 drift_c1]
    set spacing [expr {$offset2 - $offset1}]
    if {$spacing <= 0} {
        error "model: the lock offset needs two rising offsets, not $offset1 and $offset2"
    }
    if {$drift2 <= $drift1} {
        error [format "model: C1's drift falls from %.4f to %.4f mV a cycle as fdiv lags more" \
                   [expr {1e3 * $drift1}] [expr {1e3 * $drift2}]]
    }
    set lock [expr {$offset1 - $drift1 * $spacing / ($drift2 - $drift1)}]
    if {$lock < $offset1 - $reach * $spacing || $lock > $offset2 + $reach * $spacing} {
        error [format "model: the drift is zero at %.3f ns, more than %g spacings beyond the runs' %.3f and %.3f ns, so no run is near lock" \
                   [expr {1e9 * $lock}] $reach [expr {1e9 * $offset1}] [expr {1e9 * $offset2}]]
    }
    set share [expr {($lock - $offset1) / $spacing}]
    set result [dict create offset $lock sensitivity [expr {($drift2 - $drift1) / $spacing}]]
    foreach key {ripple ripple2 vctrl_mean drift_vctrl} {
        set a [dict get $figures1 $key]
        dict set result $key [expr {$a + $share * ([dict get $figures2 $key] - $a)}]
    }
    return $result
}

# figures of a run of model::spurRun: dict as model::spurFigures with points and cpu_s; lockWindow 0
# leaves out the check of vctrl against the lock window
proc model::spurCollectRun {run warmup cycles {lockWindow 1}} {
    variable reference
    variable spurWindow
    lassign [model::finishWave $run "the [dict get $run name] run"] usage analog
    set window {-Inf Inf}
    if {$lockWindow} {
        set window $spurWindow
    }
    return [dict merge [model::spurFigures $analog [expr {0.5 / $reference}] $warmup $cycles $window] $usage]
}

# Wait for the two runs of model::refSpurStart, find the lock offset between them, and start the run at
# it; returns the handle for model::refSpurCollect. The runs either side of lock may leave the lock
# window, as their offset moves node A's mean, so only the run at lock is held to it.
proc model::refSpurLock {handle} {
    if {[dict exists $handle lock]} {
        return $handle
    }
    dict with handle {}
    set problems {}
    set measured {}
    foreach entry $runs {
        if {[catch {
            lappend measured [dict get $entry offset] [model::spurCollectRun [dict get $entry run] \
                                                           [dict get $entry warmup] [dict get $entry cycles] 0]
        } message]} {
            lappend problems $message
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    set found [model::lockInterpolate [lrange $measured 0 1] [lrange $measured 2 3]]
    set offset [dict get $found offset]
    set run [model::spurRun $workDir spur_code${code}_lock $header $netlist $vdd $code $vctrl $offset [expr {$warmup + $cycles}]]
    return [dict merge $handle [dict create measured $measured found $found lock [dict create offset $offset run $run]]]
}

# wait for the run at the lock offset and judge it with the oscillator's gain kvco (Hz/V at the
# oscillator). The row reads the spur at the LO, the I/Q outputs after the divide-by-two, where the
# phase deviation and so each sideband's index are halved: 6 dB below the oscillator's, which is
# returned as spur_osc_dbc. The lock run's C1 drift, over the drift's slope against the offset, must
# leave less than limit seconds of offset error, and the ripple over the two halves of the window must
# agree within periodic dB. Returns dict figures (ripple_mv ripple2_mv offset_ns drift_mv_per_cycle
# offset_error_ps spur_dbc spur2_dbc spur_osc_dbc vctrl_v ripple_between_mv points cpu_s) runs (offset
# -> figures, the lock run's last) currents
proc model::refSpurCollect {handle kvco {limit 25e-12} {periodic 0.2} {corrections 1}} {
    variable reference
    if {![wave::isNumber $kvco] || $kvco <= 0} {
        error "model: the reference spur needs the oscillator's gain in Hz/V, not '$kvco'"
    }
    set handle [model::refSpurLock $handle]
    dict with handle {}

    # A lock offset extrapolated from runs far from lock may miss; one more run, moved by the drift over
    # its slope against the offset, may correct it.
    set offset [dict get $lock offset]
    set run [dict get $lock run]
    for {set attempt 0} {1} {incr attempt} {
        set figures [model::spurCollectRun $run $warmup $cycles]
        set error [expr {[dict get $figures drift_c1] / [dict get $found sensitivity]}]
        if {abs($error) <= $limit} {
            break
        }
        if {$attempt == $corrections} {
            error [format "model: at code %d the run at %.4f ns still drifts %.4f mV a cycle, %.1f ps from lock" \
                       $code [expr {1e9 * $offset}] [expr {1e3 * [dict get $figures drift_c1]}] [expr {1e12 * $error}]]
        }
        lappend measured $offset $figures
        set offset [expr {$offset - $error}]
        set run [model::spurRun $workDir spur_code${code}_lock[expr {$attempt + 1}] $header $netlist $vdd $code $vctrl \
                     $offset [expr {$warmup + $cycles}]]
    }
    lassign [dict get $figures halves] first second
    if {abs(20 * log10($second / $first)) > $periodic} {
        error [format "model: at code %d the ripple reads %.4f and %.4f mV over the two halves of the window, not yet periodic" \
                   $code [expr {1e3 * $first}] [expr {1e3 * $second}]]
    }

    set points [dict get $figures points]
    set seconds [expr {$cpu_pump + [dict get $figures cpu_s]}]
    foreach {other entry} $measured {
        incr points [dict get $entry points]
        set seconds [expr {$seconds + [dict get $entry cpu_s]}]
    }
    set ripple [dict get $figures ripple]
    set oscillator [model::sidebandDbc $kvco $ripple $reference]
    set result [dict create \
        ripple_mv [format %.4f [expr {1e3 * $ripple}]] \
        ripple2_mv [format %.4f [expr {1e3 * [dict get $figures ripple2]}]] \
        offset_ns [format %.4f [expr {1e9 * $offset}]] \
        drift_mv_per_cycle [format %.5f [expr {1e3 * [dict get $figures drift_c1]}]] \
        offset_error_ps [format %.2f [expr {1e12 * $error}]] \
        spur_dbc [format %.2f [expr {$oscillator - 20 * log10(2)}]] \
        spur2_dbc [format %.2f [expr {[model::sidebandDbc $kvco [dict get $figures ripple2] [expr {2 * $reference}]] - 20 * log10(2)}]] \
        spur_osc_dbc [format %.2f $oscillator] \
        vctrl_v [format %.4f [dict get $figures vctrl_mean]] \
        ripple_between_mv [format %.4f [expr {1e3 * [dict get $found ripple]}]] \
        points $points cpu_s [format %.1f $seconds]]
    return [dict create figures $result runs [concat $measured [list $offset $figures]] currents $currents]
}

# Charge law of the transistor detector, pump and filter: the charge a reference cycle that the pump
# puts into node A, bleed included, against fdiv's lag behind ref over the modulator's span about the
# lock offset.
namespace eval model {
    # lags either side of the lock offset and their spacing: 17 lags over +-1.6 ns, which hold the
    # modulator's +-1.37 ns at every in-band word with some room for the offset's estimate
    variable lawSteps 8
    variable lawSpacing 0.2e-9

    # cycles at the lock offset before the lags, while the pump's bias settles from the operating point
    variable lawWarmup 4

    # Node A's clamp closes this share of a period after a reference edge and opens this share
    # before the next: 5.7 ns after the edge, when the longest pulse, about 4 ns, has settled.
    variable lawClampClose 0.55
    variable lawClampOpen 0.15

    # A bend of 0.2 % is about 1.5 fC a cycle, which the default tolerance does not resolve.
    variable lawReltol 1e-4
}

# the run's lag a cycle and the cycles measured at each lag: dict lags (one a cycle) measured (lag ->
# cycle indices). After the warm-up at the lock offset come the lock offset and then pairs of lags
# above and below it by the same step, the steps growing out to the last and then shrinking back, so
# each lag is measured twice at times about even on the run's middle and a slow drift of the pump's
# bias adds the same to every lag. A lag below lock always follows its mirror above, as the
# modulator's alternating error mostly makes it, because the shortest pulses carry a little of the
# cycle before.
proc model::lawSequence {centre spacing steps warmup} {
    if {$steps < 2 || $warmup < 1} {
        error "model: the charge law needs 2 or more steps and a warm-up cycle"
    }
    set order {}
    for {set step 1} {$step <= $steps} {incr step} {
        lappend order $step
    }
    set lags [lrepeat $warmup $centre]
    set measured [dict create $centre [llength $lags]]
    lappend lags $centre
    foreach step [concat $order [lreverse $order]] {
        foreach lag [list [expr {$centre + $step * $spacing}] [expr {$centre - $step * $spacing}]] {
            dict lappend measured $lag [llength $lags]
            lappend lags $lag
        }
    }
    dict lappend measured $centre [llength $lags]
    lappend lags $centre
    return [dict create lags $lags measured $measured]
}

# Start the charge law's run at pump code with the filter at vctrl, about the lock offset of the
# pump's currents iup and ibleed (A). Node A's clamp level is its level just before a locked pulse:
# the bleed's charge a cycle over capacitance (F, C2 and the pump's output) sets node A's sawtooth,
# whose foot lies half of it below vctrl, and the bleed pulls node A down once the clamp opens.
# Returns a handle for model::chargeLawCollect.
proc model::chargeLawStart {workDir header netlist vdd code vctrl iup ibleed capacitance} {
    variable reference
    variable delays
    variable spurC1Node
    variable spurWindow
    variable lawSteps
    variable lawSpacing
    variable lawWarmup
    variable lawClampClose
    variable lawClampOpen
    variable lawReltol
    file mkdir $workDir
    if {![wave::isNumber $vctrl] || $vctrl < [lindex $spurWindow 0] || $vctrl > [lindex $spurWindow 1]} {
        error "model: the charge law starts at a vctrl inside $spurWindow V, not '$vctrl'"
    }
    foreach {name value} [list iup $iup ibleed $ibleed capacitance $capacitance] {
        if {![wave::isNumber $value] || $value <= 0} {
            error "model: the charge law needs a positive $name, not '$value'"
        }
    }
    set period [expr {1.0 / $reference}]
    set centre [expr {$ibleed * $period / $iup}]
    set clamp [expr {$vctrl - $ibleed * $period * (0.5 - $lawClampOpen) / $capacitance}]
    set sequence [model::lawSequence $centre $lawSpacing $lawSteps $lawWarmup]
    set lags [dict get $sequence lags]
    set begin [expr {$period / 2}]
    set name charge_law_code$code
    model::edgeStimulus [file join $workDir $name.stimulus] $begin $lags $code

    # the pump drives node A through the sense source
    set detector [model::fill detector_cells.sp [dict create TBRIDGE [dict get $delays bridge] VDD $vdd \
                                                     VHALF [expr {$vdd / 2.0}]]]
    if {[regsub -all -line {^(xpump .* hold_b) node_a (vlo_a vhi_a pump)$} $detector {\1 pump_out \2} detector] != 1} {
        error "model: the detector cells hold no single pump driving node_a"
    }
    set tstep [expr {$period / 200}]
    set deck [model::fill charge_law.sp [dict create RUN $name HEADER $header NETLIST $netlist \
        STIMULUS_FILE $name.stimulus DETECTOR $detector C1NODE $spurC1Node \
        VSTART [format %.6f $vctrl] VCLAMP [format %.6f $clamp] PERIOD [format %.6e $period] \
        CLAMP_DELAY [format %.6e [expr {$begin + $lawClampClose * $period}]] \
        CLAMP_WIDTH [format %.6e [expr {(1 - $lawClampClose - $lawClampOpen) * $period}]] \
        TSTEP [format %.6e $tstep] TMAX [format %.6e $tstep] RELTOL $lawReltol \
        TSTOP [format %.6e [expr {$begin + [llength $lags] * $period}]]]]
    return [dict create run [model::launch $workDir $name $deck] begin $begin sequence $sequence \
                code $code vctrl $vctrl centre $centre clamp $clamp]
}

# Charges a cycle from the run's integrated charge. Cycle k runs from a fifth of a period before
# ref's k-th edge to as much before the next, both ends inside the clamp, where node A stands at
# the clamp level and only the bleed flows; the bleed's current is read over the clamp before each
# measured edge. Returns dict lag charge (C, the mean over a lag's cycles; lists, the lags rising)
# spread (C, the widest spread of one lag's cycles) bleed (A) node_a (least and greatest V over the
# measured cycles) c1 (V at the first and last measured cycle's start)
proc model::lawCharges {analog begin sequence} {
    variable reference
    variable spurWindow
    variable lawClampOpen
    set period [expr {1.0 / $reference}]
    foreach column {time charge node_a c1} {
        if {![dict exists $analog $column] || [llength [dict get $analog $column]] < 2} {
            error "model: the charge law's run recorded no $column"
        }
    }
    set times [dict get $analog time]
    set charge [dict get $analog charge]
    set lead [expr {$lawClampOpen + 0.05}]
    set cycles [llength [dict get $sequence lags]]
    if {[lindex $times end] < $begin + ($cycles - $lead) * $period * (1 - 1e-6)} {
        error [format "model: the charge law's run ends at %.3f ns, before its last cycle" [expr {1e9 * [lindex $times end]}]]
    }

    set lags {}
    set charges {}
    set spread 0.0
    set bleed {}
    set first Inf
    set last -Inf
    foreach lag [lsort -real [dict keys [dict get $sequence measured]]] {
        set values {}
        foreach k [dict get $sequence measured $lag] {
            if {$k < 1} {
                error "model: the charge law measures from the second cycle, after the first clamp"
            }
            set edge [expr {$begin + $k * $period}]
            set start [wave::at $times $charge [expr {$edge - $lead * $period}]]
            set held [wave::at $times $charge [expr {$edge - ($lead + 0.2) * $period}]]
            set end [wave::at $times $charge [expr {$edge + (1 - $lead) * $period}]]
            lappend values [expr {$end - $start}]
            lappend bleed [expr {-($start - $held) / (0.2 * $period)}]
            set first [expr {min($first, $k)}]
            set last [expr {max($last, $k)}]
        }
        lappend lags $lag
        lappend charges [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set sorted [lsort -real $values]
        set spread [expr {max($spread, [lindex $sorted end] - [lindex $sorted 0])}]
    }

    # node A over the measured cycles, and C1 inside the lock window
    set from [expr {$begin + ($first - $lead) * $period}]
    set to [expr {$begin + ($last + 1 - $lead) * $period}]
    set least Inf
    set greatest -Inf
    lassign $spurWindow low high
    foreach t $times v [dict get $analog node_a] c [dict get $analog c1] {
        if {$t >= $from && $t <= $to} {
            set least [expr {min($least, $v)}]
            set greatest [expr {max($greatest, $v)}]
            if {$c < $low || $c > $high} {
                error [format "model: the charge law's run took C1 to %.3f V, outside the lock window %s V" $c $spurWindow]
            }
        }
    }
    set c1 [dict get $analog c1]
    return [dict create lag $lags charge $charges spread $spread \
                bleed [expr {[tcl::mathop::+ {*}$bleed] / [llength $bleed]}] node_a [list $least $greatest] \
                c1 [list [wave::at $times $c1 $from] [wave::at $times $c1 $to]]]
}

# the largest departure of a law from its least-squares line, signed (a law that bends below its line
# at the ends reads negative), over reference: the charge a cycle at the lock offset
proc model::chargeBend {lags charges reference} {
    set count [llength $lags]
    if {$count < 3 || [llength $charges] != $count} {
        error "model: a charge law needs three or more lags and a charge for each, not $count and [llength $charges]"
    }
    foreach value [concat $lags $charges] {
        if {![wave::isNumber $value]} {
            error "model: a charge law holds '$value'"
        }
    }
    if {![wave::isNumber $reference] || $reference <= 0} {
        error "model: the charge law's bend needs a positive charge a cycle, not '$reference'"
    }
    set meanX [expr {[tcl::mathop::+ {*}$lags] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$charges] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $lags y $charges {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 0} {
        error "model: a charge law needs more than one lag"
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $lags y $charges {
        set residual [expr {$y - $meanY - $slope * ($x - $meanX)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return [expr {100.0 * $worst / $reference}]
}

# Wait for the charge law's run; returns dict lag charge (lists, C a cycle) figures. The bend's
# reference, the charge a cycle at the lock offset, is the bleed's, which the up pulse returns there.
proc model::chargeLawCollect {handle} {
    variable reference
    set period [expr {1.0 / $reference}]
    lassign [model::finishWave [dict get $handle run] "the charge law"] usage analog
    set law [model::lawCharges $analog [dict get $handle begin] [dict get $handle sequence]]
    set lags [dict get $law lag]
    set charges [dict get $law charge]
    foreach a [lrange $charges 0 end-1] b [lrange $charges 1 end] {
        if {!($b > $a)} {
            error "model: the charge law does not rise with the lag: [join [lmap q $charges {format %.4g $q}]] C"
        }
    }
    set bleed [dict get $law bleed]
    if {!($bleed > 0)} {
        error "model: the charge law's run read a bleed of $bleed A"
    }
    set bend [model::chargeBend $lags $charges [expr {$bleed * $period}]]

    # the lag at which the law's charge crosses zero, which must lie inside its lags
    set offset {}
    foreach x0 [lrange $lags 0 end-1] x1 [lrange $lags 1 end] q0 [lrange $charges 0 end-1] q1 [lrange $charges 1 end] {
        if {$q0 <= 0 && $q1 > 0} {
            set offset [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
        }
    }
    if {$offset eq ""} {
        error "model: the charge law does not cross zero over its lags, so its span misses the lock"
    }
    set slope [expr {([lindex $charges end] - [lindex $charges 0]) / ([lindex $lags end] - [lindex $lags 0])}]
    lassign [dict get $law node_a] least greatest
    lassign [dict get $law c1] c1first c1last
    set figures [dict create charge_bend_pct [format %.4f $bend] \
                     law_slope_ua [format %.2f [expr {1e6 * $slope}]] \
                     law_bleed_ua [format %.3f [expr {1e6 * $bleed}]] \
                     law_offset_ns [format %.4f [expr {1e9 * $offset}]] \
                     law_estimate_ns [format %.4f [expr {1e9 * [dict get $handle centre]}]] \
                     law_repeat_fc [format %.3f [expr {1e15 * [dict get $law spread]}]] \
                     law_clamp_v [format %.4f [dict get $handle clamp]] \
                     law_node_a_min_v [format %.4f $least] law_node_a_max_v [format %.4f $greatest] \
                     law_c1_drift_mv [format %.3f [expr {1e3 * ($c1last - $c1first)}]] \
                     law_points [dict get $usage points] law_cpu_s [format %.1f [dict get $usage cpu_s]]]
    return [dict create lag $lags charge $charges figures $figures]
}
