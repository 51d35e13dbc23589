# Loop bench: the transistor pair at one corner and its comparison with the model, sourced by loop.tcl

# Reference edges: cycle 0 arms the detector, cycle 1 releases hold and the divider,
# edges from cycle 2 on come early by the advance, the first of them also late by the
# modulator's start (walk, below), and from the warm-up on the stepped run's come late by
# the step. A sample of vctrl is its mean over width, ending lead before
# an edge, where no pump current flows; the width spans several cycles of the oscillator's
# own ripple on vctrl.
set releaseCycle 1
set edgeCount [expr {$warmup + $cycles + 1}]
set lead 0.5e-9
set lockCycles 10
set lockWindow 4
set driftLimit 25e-3
set width 2e-9
set lagCycles 256
set lagAverage 64
set trim 0.5e-9

# The edges of a run whose reference period is period times scale, its walk scaled with it
set walk {}
proc referenceEdges {advance stepSize {scale 1.0}} {
    global period edgeCount releaseCycle warmup walk
    set length [expr {$period * $scale}]
    set shifts [concat {*}[lmap {cycle delay} $walk {list $cycle [expr {$delay * $scale}]}]]
    return [loopdeck::referenceEdges $length $edgeCount [expr {$length / 2}] $advance \
                [expr {$releaseCycle + 1}] $stepSize $warmup $shifts]
}

# One model run from the preset with the given reference edges: model::start's steps,
# since model::start places its own edges.
proc modelRun {name edges} {
    global work fit shared period
    set folder [file join $work model]
    model::sourceFile [file join $folder $name.ref] $edges
    set channel [open [file join $folder $name.reset] w]
    puts $channel "0 0s\n[format %.6e [expr {$period / 4}]] 1s"
    close $channel
    model::serialFile [file join $folder $name.serial] {}
    set settings [dict merge $shared [dict create name $name tstep 0.1e-9 \
                                          tstop [expr {($period / 2) + [llength $edges] * $period}]]]
    set run [model::collect [model::launch $folder $name [model::loopDeck $folder $fit $settings]]]
    return [dict create analog [dict get $run analog] figures [dict get $run figures] \
                ref [model::rises [dict get $run edges ref]] fdiv [model::rises [dict get $run edges fdiv]] \
                ck [model::rises [dict get $run edges ck]]]
}

# mean divider lag behind the reference edges first to last (indices), one period apart
proc meanLag {refEdges fdivEdges first last period} {
    set from [lindex $refEdges $first]
    set to [expr {[lindex $refEdges $last] + $period}]
    set window [lmap t $fdivEdges {expr {$t > $from && $t < $to ? $t : [continue]}}]
    set lags [loopdeck::lags [lrange $refEdges $first $last] $window]
    if {[llength $lags] != $last - $first + 1} {
        error "loop: [llength $lags] divider edges behind [expr {$last - $first + 1}] reference edges"
    }
    return [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
}

# Start phase. The settled offset is that of a long model run from the preset state:
# over its last cycles, the mean divider lag less the modulator's phase wander since
# the release (its ratios over the LO frequency, less the reference periods). In a run
# that starts at that offset, edge k lags by the divider's release lag at edge 1, plus
# the wander, plus the advance of the edges from cycle 2 on, so the advance is the
# offset less the release lag. The modulator starts from the same state in every run,
# so one run's ratios serve all.
set run [modelRun lag [loopdeck::referenceEdges $period $lagCycles [expr {$period / 2}]]]
set ref [dict get $run ref]
set fdiv [dict get $run fdiv]
set released [lmap t $fdiv {expr {$t > [lindex $ref $releaseCycle] ? $t : [continue]}}]
set ratios [model::counts [dict get $run ck] [lrange $released 0 [expr {$lagCycles - 2}]] 30e-12]
set settledFrom [expr {$lagCycles - $lagAverage}]
set settledLag [meanLag $ref $fdiv $settledFrom [expr {$lagCycles - 2}] $period]
set settledOffset [expr {$settledLag - [loopdeck::wander $ratios [dict get $shared fnom] $period $settledFrom [expr {$lagCycles - 2}]]}]
# The modulator's pipeline start: the first edges after the release follow the divider's
# wander down to its mean (loopdeck::walk), so the detector sees the settled mean lag from
# the first cycle instead of the three or four long up pulses that lifted vctrl by 100 to
# 180 mV before it settled back (run ci13). The edges are the same in every run, model and
# transistors, base and stepped.
set walk [loopdeck::walk $ratios [dict get $shared fnom] $period [expr {$releaseCycle + 1}] $settledFrom [expr {$lagCycles - 2}]]
report walk_edges [expr {[llength $walk] / 2}]
puts "walk: [join [lmap {k delay} $walk {format {edge %d %.4f ns} $k [expr {1e9 * $delay}]}] {, }]"
set modelRelease [lindex [loopdeck::lags [lrange $ref $releaseCycle $releaseCycle] $fdiv] 0]
report model_settled_lag_ns [format %.4f [expr {1e9 * $settledLag}]]
report model_settled_offset_ns [format %.4f [expr {1e9 * $settledOffset}]]
report model_release_lag_ns [format %.4f [expr {1e9 * $modelRelease}]]

# drift of a model base run's vctrl over the lock cycles
proc modelDrift {name edges} {
    global warmup lockCycles lead width lockWindow
    set run [modelRun $name $edges]
    set instants [lmap t [lrange $edges $warmup [expr {$warmup + $lockCycles}]] {expr {$t - $lead}}]
    return [loopdeck::drift [compare::samples [dict get $run analog time] [dict get $run analog vctrl] $instants model $width] $lockWindow]
}

# The filter starts at its mean voltages and hold pulls node A for two cycles, neither of
# which a settled loop has, so the advance is then trimmed within trim of the settled
# offset to the one at which the model holds its vctrl steadiest over the lock cycles
# (golden section on the model's drift).
set settledAdvance [expr {$settledOffset - $modelRelease}]
set low [expr {$settledAdvance - $trim}]
set high [expr {$settledAdvance + $trim}]
set ratio [expr {(sqrt(5.0) - 1) / 2}]
set a [expr {$high - $ratio * ($high - $low)}]
set b [expr {$low + $ratio * ($high - $low)}]
set driftA [modelDrift trim [referenceEdges $a 0.0]]
set driftB [modelDrift trim [referenceEdges $b 0.0]]
for {set i 0} {$i < 12} {incr i} {
    if {$driftA <= $driftB} {
        set high $b
        set b $a
        set driftB $driftA
        set a [expr {$high - $ratio * ($high - $low)}]
        set driftA [modelDrift trim [referenceEdges $a 0.0]]
    } else {
        set low $a
        set a $b
        set driftA $driftB
        set b [expr {$low + $ratio * ($high - $low)}]
        set driftB [modelDrift trim [referenceEdges $b 0.0]]
    }
}
set advance [expr {$driftA <= $driftB ? $a : $b}]
report model_settled_advance_ns [format %.4f [expr {1e9 * $settledAdvance}]]
report model_settled_drift_mv [format %.2f [expr {1e3 * [modelDrift trim [referenceEdges $settledAdvance 0.0]]}]]
report model_advance_ns [format %.4f [expr {1e9 * $advance}]]

# model pair for the agreement
set baseEdges [referenceEdges $advance 0.0]
set steppedEdges [referenceEdges $advance $step]
set stepTime [lindex $baseEdges $warmup]
set modelBase [modelRun base $baseEdges]
set modelStepped [modelRun stepped $steppedEdges]
set modelDifference [compare::difference \
    [dict get $modelStepped analog time] [dict get $modelStepped analog vctrl] \
    [dict get $modelBase analog time] [dict get $modelBase analog vctrl]]
set modelLockInstants [lmap t [lrange $baseEdges $warmup [expr {$warmup + $lockCycles}]] {expr {$t - $lead}}]
set modelStepTime $stepTime
set first [expr {$releaseCycle + 1}]
set last [expr {$warmup + $lockCycles}]
report model_lag_ns [format %.4f [expr {1e9 * [meanLag [dict get $modelBase ref] [dict get $modelBase fdiv] $first $last $period]}]]
set modelDrift [loopdeck::drift [compare::samples [dict get $modelBase analog time] \
    [dict get $modelBase analog vctrl] $modelLockInstants model $width] $lockWindow]
report model_vctrl_drift_mv [format %.2f [expr {1e3 * $modelDrift}]]

# Trapezoidal integration runs the tank slower the longer the step: 9.12 MHz lower at the LO at
# 16 ps than at 6 ps (runs warp/l6 and warp/l16, tt, vctrl held), which loopdeck::trapRatio gives
# within 0.05 MHz, about 3 mV of vctrl. The transistor runs' reference period is stretched by the
# ratio of the tank's frequency at their max step to that at the fine pair's, so that their loop
# runs as at the fine step and locks where it would.
set trapScale [expr {1.0 / [loopdeck::trapRatio [expr {2 * [dict get $shared fnom]}] $maxStep $fineStep]}]
set transistorPeriod [expr {$period * $trapScale}]
report transistor_max_step_ps [format %.2f [expr {1e12 * $maxStep}]]
report transistor_period_ns [format %.6f [expr {1e9 * $transistorPeriod}]]

# top netlist and logic library for the transistor runs
set top [file join $work skilo.spice]
exec tclsh [file join $here netlist.tcl] [file join $root xschem skilo.sch] $top >@ stdout 2>@ stderr
set cosimDir [file join $work cosim_transistor]
exec bash [file join $here build_cosim.sh] $cosimDir CTRL_RESET=15 BAND_RESET=$code \
    NINT_RESET=$nint FRAC_RESET=$frac ICP_RESET=$icp >@ stdout 2>@ stderr
set cosim [file join $cosimDir skilo_ctrl_cosim.so]
set channel [open $top]
set topText [read $channel]
close $channel

# Logic behind its bridges, with its ports in the symbol's order; the kit buffers in the top
# stand between it and the blocks. d_cosim gives 0 on every output until its first evaluation,
# a few hundred ps in, which would glitch the regulator enable, the bank, the detector clear
# and the pump code. Each output is held at its preset value for the first 1 ns, as the
# logic's reset holds it on silicon.
proc controlSubckt {cosim vdd levels pins} {
    set inputs {ref fdiv rst_n sclk sen sdi preset vlo vhi}
    set outputs {sdo lock en rstb hold clrb m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0}
    foreach pin $pins {
        if {$pin ni [concat vdd vss $inputs $outputs]} {
            error "loop: the logic symbol has a pin $pin that the logic does not drive or read"
        }
    }
    foreach name [concat $inputs {en rstb hold clrb m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0}] {
        if {$name ni $pins} {
            error "loop: the logic symbol has no pin $name"
        }
    }
    set half [expr {$vdd / 2.0}]
    set text ".subckt skilo_ctrl [join $pins]\n"
    append text "ain \[[join $inputs]\] \[[join [lmap n $inputs {string cat d_$n}]]\] ctrl_in\n"
    append text ".model ctrl_in adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12\n"
    append text "acore \[[join [lmap n $inputs {string cat d_$n}]]\] \[[join [lmap n $outputs {string cat q_$n}]]\] ctrl_core\n"
    append text ".model ctrl_core d_cosim simulation=\"$cosim\" delay=300e-12\n"
    append text "vready ready_source 0 pwl(0 0 1e-9 0 1.01e-9 1)\n"
    append text "aready \[ready_source\] \[ready\] ready_bridge\n"
    append text ".model ready_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12\n"
    append text "anotready ready not_ready ready_inverter\n"
    append text ".model ready_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12\n"
    foreach name $outputs {
        if {[dict exists $levels $name] && [dict get $levels $name]} {
            append text "a_hold_$name \[q_$name not_ready\] l_$name preset_high\n"
        } else {
            append text "a_hold_$name \[q_$name ready\] l_$name preset_low\n"
        }
    }
    append text ".model preset_high d_or rise_delay=1e-12 fall_delay=1e-12\n"
    append text ".model preset_low d_and rise_delay=1e-12 fall_delay=1e-12\n"
    append text "aout \[[join [lmap n $outputs {string cat l_$n}]]\] \[[join $outputs]\] ctrl_out\n"
    append text ".model ctrl_out dac_bridge out_low=0 out_high=$vdd t_rise=60e-12 t_fall=60e-12\n"
    append text ".ends skilo_ctrl\n"
    return $text
}

# The logic's outputs read 0 at the operating point, before its first evaluation, so the
# operating point is taken with them at their preset values. Otherwise the regulator would
# start disabled and run its soft start, the bank would start at code 0, and the detector's
# latches would come out in any state. The clear starts low, as hold starts high.
proc presetLevels {code} {
    global nint icp
    set ones [expr {$code >> 3}]
    set levels [dict create en 1 rstb 0 hold 1 clrb 0]
    foreach bit {6 5 4 3 2 1 0} {
        dict set levels t$bit [expr {$bit < $ones}]
    }
    foreach bit {2 1 0} {
        dict set levels b$bit [expr {($code >> $bit) & 1}]
        dict set levels icp$bit [expr {($icp >> $bit) & 1}]
    }
    foreach bit {3 2 1 0} {
        dict set levels m$bit [expr {(($nint >> 2) >> $bit) & 1}]
    }
    foreach bit {1 0} {
        dict set levels a$bit [expr {($nint >> $bit) & 1}]
    }
    return $levels
}

# the logic outputs and their buffered copies in the top
proc presetIc {levels topText} {
    global vdd
    set text ".ic"
    dict for {name level} $levels {
        foreach net [list $name ${name}_b] {
            if {![regexp "\\s$net\\s" $topText]} {
                error "loop: the top has no net $net"
            }
            append text " v(xtop.$net)=[expr {$level ? $vdd : 0}]"
        }
    }
    return $text
}

# Saved columns. Only these are kept in memory: with every node saved, a run of the
# whole top holds thousands of vectors at each point.
set columns {xtop.vctrl xtop.node_a xtop.fdiv xtop.ck xtop.ref_b xtop.hold_b xtop.m3_b xtop.m2_b xtop.m1_b xtop.m0_b xtop.a1_b xtop.a0_b xtop.vreg}

# one transistor run from its reference edges
proc transistorDeck {name edges stop} {
    global header netlist top topText cosim vdd period transistorPeriod warmup vstart corner code reltol maxStep columns root
    set levels [presetLevels $code]
    set text "skilo closed loop on transistors, $name at $corner\n"
    append text ".include $header\n.include $netlist\n.include $top\n"
    append text [controlSubckt $cosim $vdd $levels [loopdeck::symbolPins [file join $root xschem skilo_ctrl.sym]]]
    append text "
* supply, bandgap and reference with real source impedance
vsupply vdd 0 {vdd}
vbandgap vref_source 0 {vref}
rbandgap vref_source vref 2k
vreference ref_source 0 pwl([loopdeck::edgesPwl $edges $transistorPeriod 80e-12 $vdd])
rreference ref_source ref 50
vreset rst_source 0 pwl(0 0 [expr {$period / 4}] 0 [expr {$period / 4 + 100e-12}] {vdd})
rreset rst_source rst_n 1k
vpreset preset_source 0 {vdd}
rpreset preset_source preset 1k
rsclk sclk 0 1k
rsen sen 0 1k
rsdi sdi 0 1k

* mixer loads
clo_ip lo_ip 0 200f
clo_in lo_in 0 200f
clo_qp lo_qp 0 200f
clo_qn lo_qn 0 200f

[loopdeck::topInstance $topText {vdd vref ref rst_n sclk sen sdi preset sdo lock lo_ip lo_in lo_qp lo_qn}]

* start in lock: the filter at the fitted vctrl, the tank kicked
.ic v(xtop.vctrl)=$vstart v(xtop.node_a)=$vstart v(xtop.xfilt.n1)=$vstart v(xtop.tp)=0.85 v(xtop.tn)=0.65
[presetIc $levels $topText]
.options method=trap reltol=$reltol klu
.save [join [lmap c $columns {string cat v( $c )}]] i(vsupply)
.tran 1e-12 $stop 0 $maxStep

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let points = length(time)
echo \"points = \$&points\"
let supply = -i(vsupply)
let supply_current = -1
meas tran supply_current avg supply from=[lindex $edges [expr {min($warmup, [llength $edges] - 1)}]] to=$stop
echo \"supply_current = \$&supply_current\"
wrdata $name.txt [join $columns]
.endc
.end
"
    return $text
}

# transistor runs, one ngspice thread each, side by side. They run at trtol 7, SPICE's default, where
# ngspice would set 1 because the logic's XSPICE devices are present: at tt that gave the same locked,
# correction, drift and agreement figures as trtol 1 in about two thirds of the time.
set deckDir [file join $work transistor]
file mkdir $deckDir

proc transistorRuns {runs} {
    global deckDir log
    set handles {}
    foreach {name edges stop} $runs {
        lappend handles $name [model::launch $deckDir $name [transistorDeck $name $edges $stop] \
                                   {{set norefvalue} {set xtrtol=7}}]
    }
    set failures {}
    foreach {name handle} $handles {
        if {[catch {model::finish $handle} message]} {
            lappend failures $message
        } else {
            set log($name) $message
        }
    }
    if {[llength $failures]} {
        error "loop: [join $failures {; }]"
    }
    foreach {name edges stop} $runs {
        set figures [model::runFigures $log($name)]
        foreach key {points cpu_s} {
            if {![dict exists $figures $key]} {
                error "loop: the $name run's log gives no $key"
            }
            report transistor_${name}_$key [dict get $figures $key]
        }
    }
}

# The transistors' divider leaves its reset at its own delay after the releasing edge,
# which the model does not quite share. A short run to the first divider edge measures
# it for the transistors' advance.
set probeEdges [lrange [referenceEdges 0.0 0.0 $trapScale] 0 $releaseCycle]
transistorRuns [list probe $probeEdges [expr {[lindex $probeEdges end] + 4e-9}]]
set probe [wave::read [file join $deckDir probe.txt]]
set refEdges [wave::crossings [dict get $probe time] [dict get $probe xtop.ref_b] [expr {$vdd / 2}] rise]
set fdivEdges [wave::crossings [dict get $probe time] [dict get $probe xtop.fdiv] [expr {$vdd / 2}] rise]
if {[llength $refEdges] != $releaseCycle + 1} {
    error "loop: [llength $refEdges] reference edges at the detector in the short run"
}
set transistorRelease [lindex [loopdeck::lags [lrange $refEdges $releaseCycle end] $fdivEdges] 0]
report transistor_release_lag_ns [format %.4f [expr {1e9 * $transistorRelease}]]
set transistorAdvance [expr {$advance + $modelRelease - $transistorRelease}]
report transistor_advance_ns [format %.4f [expr {1e9 * $transistorAdvance}]]

# the pair
set baseEdges [referenceEdges $transistorAdvance 0.0 $trapScale]
set steppedEdges [referenceEdges $transistorAdvance $step $trapScale]
set stepTime [lindex $baseEdges $warmup]
set stop [expr {[lindex $baseEdges end] + 0.1e-9}]
transistorRuns [list base $baseEdges $stop stepped $steppedEdges $stop]
report transistor_cycles [expr {$edgeCount - 1}]
report transistor_reltol $reltol

set base [wave::read [file join $deckDir base.txt]]
set stepped [wave::read [file join $deckDir stepped.txt]]
set times [dict get $base time]
set half [expr {$vdd / 2}]

# start: node A from the operating point to the release of hold
set holdFalls [wave::crossings $times [dict get $base xtop.hold_b] $half fall]
if {[llength $holdFalls] != 1} {
    error "loop: hold fell [llength $holdFalls] times in the base run"
}
set index 0
set release [compare::sample $times [dict get $base xtop.node_a] [lindex $holdFalls 0] index]
report node_a_release_mv [format %.2f [expr {1e3 * ($release - [lindex [dict get $base xtop.node_a] 0])}]]

# divider lag at the detector's inputs over the same cycles as the model's
set refEdges [wave::crossings $times [dict get $base xtop.ref_b] $half rise]
set fdivEdges [wave::crossings $times [dict get $base xtop.fdiv] $half rise]
if {[llength $refEdges] < $last + 2} {
    error "loop: [llength $refEdges] reference edges at the detector, fewer than [expr {$last + 2}]"
}
report transistor_lag_ns [format %.4f [expr {1e9 * [meanLag $refEdges $fdivEdges $first $last $transistorPeriod]}]]

# divider periods against the ratios the modulator asked, ten cycles from the step
set ckEdges [wave::crossings $times [dict get $base xtop.ck] $half rise]
set window [lmap t $fdivEdges {expr {$t >= $stepTime - $transistorPeriod && $t <= $stepTime + ($lockCycles + 1) * $transistorPeriod ? $t : [continue]}}]
if {[llength $window] < $lockCycles + 1} {
    report divider_edges [llength $window]
    report locked 0
    error "loop: only [llength $window] divider edges in the $lockCycles cycles"
}
# a ratio set just after fdiv rise k applies to the period that starts at rise k + 1
set asked {}
foreach edge [lrange $window 0 end-1] {
    set instant [expr {$edge + 3e-9}]
    set bits {}
    foreach column {xtop.m3_b xtop.m2_b xtop.m1_b xtop.m0_b xtop.a1_b xtop.a0_b} {
        lappend bits [lindex [loopdeck::levels $times [dict get $base $column] [list $instant] $vdd] 0]
    }
    lappend asked [divider::ratio [lrange $bits 0 3] [lrange $bits 4 5] 0.5]
}
set judged [lrange $window 1 end]
set wrong [divider::errors $ckEdges $judged [lrange $asked 0 end-1]]
report divider_periods [expr {[llength $judged] - 1}]
report divider_errors $wrong

# correction: the step run less the base run, over the ten cycles after the step
set transistorDifference [compare::difference [dict get $stepped time] [dict get $stepped xtop.vctrl] $times [dict get $base xtop.vctrl]]
set differenceTimes [dict get $transistorDifference times]
set differenceValues [dict get $transistorDifference values]
set before [loopdeck::mean $differenceTimes [lmap v $differenceValues {expr {abs($v)}}] $transistorPeriod $stepTime]
set after [loopdeck::mean $differenceTimes $differenceValues $stepTime [expr {$stepTime + $lockCycles * $transistorPeriod}]]
report correction_mv [format %.4f [expr {1e3 * $after}]]
report correction_floor_mv [format %.4f [expr {1e3 * $before}]]

# drift: the base run's vctrl once a cycle, as a running mean of four cycles, from the
# sample before the step edge to the end of the ten cycles
set lockInstants [lmap t [lrange $baseEdges $warmup [expr {$warmup + $lockCycles}]] {expr {$t - $lead}}]
set drift [loopdeck::drift [compare::samples $times [dict get $base xtop.vctrl] $lockInstants transistor $width] $lockWindow]
report vctrl_drift_mv [format %.2f [expr {1e3 * $drift}]]

# a late reference must pull vctrl down, beyond the runs' own difference before the step,
# and the base run must hold its vctrl
set locked [expr {$wrong == 0 && $after < 0 && abs($after) > 3 * $before && $drift <= $driftLimit}]
report locked $locked

# power over the measured cycles
if {![regexp -line {^supply_current = (\S+)} $log(base) -> current] || $current <= 0} {
    error "loop: the base run gave no supply current"
}
report power_mw [format %.3f [expr {1e3 * $vdd * $current}]]

# agreement of the model's step response with the transistors', once a cycle
set agreement [compare::agreement [dict get $modelDifference times] [dict get $modelDifference values] $modelStepTime \
                   $differenceTimes $differenceValues $stepTime $period $cycles $lead $width $transistorPeriod]
report agreement_pct [format %.2f $agreement]

# CPU of the bench and every run it waited for
report bench_cpu_s [format %.1f [model::cpuSeconds]]
