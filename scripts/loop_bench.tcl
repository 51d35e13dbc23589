# Loop bench: the transistor pair at one corner and its comparison with the model, sourced by loop.tcl

# model pair for the agreement
set pair [model::stepPair [file join $work model] $fit $shared $warmup $cycles $step]
set modelDifference [dict get $pair difference]
set modelStep [dict get $pair stepTime]

# top netlist and logic library for the transistor runs
set top [file join $work skilo.spice]
exec tclsh [file join $here netlist.tcl] [file join $root xschem skilo.sch] $top >@ stdout 2>@ stderr
set cosimDir [file join $work cosim_transistor]
exec bash [file join $here build_cosim.sh] $cosimDir CTRL_RESET=15 BAND_RESET=$code \
    NINT_RESET=$nint FRAC_RESET=$frac ICP_RESET=$icp >@ stdout 2>@ stderr
set cosim [file join $cosimDir skilo_ctrl_cosim.so]

# Logic behind its bridges; the kit buffers in the top stand between it and the blocks.
# d_cosim gives 0 on every output until its first evaluation, a few hundred ps in, which
# would glitch the regulator enable, the bank and the pump code. Each output is held at its
# preset value for the first 1 ns, as the logic's reset holds it on silicon.
proc controlSubckt {cosim vdd levels} {
    set inputs {ref fdiv rst_n sclk sen sdi preset vlo vhi}
    set outputs {sdo en rstb hold m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0}
    set half [expr {$vdd / 2.0}]
    set text ".subckt skilo_ctrl vdd vss [join $inputs] [join $outputs]\n"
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
# start disabled and run its soft start, and the bank would start at code 0.
proc presetLevels {code} {
    global nint icp
    set ones [expr {$code >> 3}]
    set levels [dict create en 1 rstb 0 hold 1]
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

proc presetIc {levels} {
    global vdd
    set text ".ic"
    dict for {name level} $levels {
        append text " v(xtop.$name)=[expr {$level ? $vdd : 0}] v(xtop.${name}_b)=[expr {$level ? $vdd : 0}]"
    }
    return $text
}

# one transistor run; the step moves every reference edge from cycle warmup on
proc transistorDeck {name stepSize} {
    global header netlist top cosim vdd period warmup cycles vstart corner code
    set total [expr {$warmup + $cycles + 1}]
    set stop [expr {($total + 0.5) * $period}]
    set refPoints [loopdeck::clockPwl $period 80e-12 $vdd $total [expr {$period / 2}] $stepSize $warmup]
    set text "skilo closed loop on transistors, $name at $corner\n"
    append text ".include $header\n.include $netlist\n.include $top\n"
    append text [controlSubckt $cosim $vdd [presetLevels $code]]
    append text "
* supply, bandgap and reference with real source impedance
vsupply vdd 0 {vdd}
vbandgap vref_source 0 {vref}
rbandgap vref_source vref 2k
vreference ref_source 0 pwl($refPoints)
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

xtop vdd 0 vref ref rst_n sclk sen sdi preset sdo lo_ip lo_in lo_qp lo_qn skilo

* start in lock at the fitted vctrl, tank kicked
.ic v(xtop.vctrl)=$vstart v(xtop.node_a)=$vstart v(xtop.xfilt.n1)=$vstart v(xtop.tp)=0.85 v(xtop.tn)=0.65
[presetIc [presetLevels $code]]
.options method=trap reltol=1e-4 klu
.tran 1e-12 $stop 0 6e-12

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let points = length(time)
echo \"points = \$&points\"
let supply = -i(vsupply)
let supply_current = -1
meas tran supply_current avg supply from=[expr {$warmup * $period + $period / 2}] to=$stop
echo \"supply_current = \$&supply_current\"
wrdata $name.txt xtop.vctrl xtop.fdiv xtop.ck xtop.m3_b xtop.m2_b xtop.m1_b xtop.m0_b xtop.a1_b xtop.a0_b xtop.vreg
.endc
.end
"
    return $text
}

# both transistor runs at once, one ngspice thread each
set deckDir [file join $work transistor]
file mkdir $deckDir
set channel [open [file join $deckDir .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\nset norefvalue"
close $channel
foreach {name size} [list base 0 stepped $step] {
    set channel [open [file join $deckDir $name.sp] w]
    puts -nonewline $channel [transistorDeck $name $size]
    close $channel
}
set started [clock milliseconds]
cd $deckDir
set code [catch {exec sh -c {ngspice -b base.sp > base.log 2>&1 & a=$!; ngspice -b stepped.sp > stepped.log 2>&1; b=$?; wait $a; c=$?; exit $((b || c))}} message]
cd $root
foreach name {base stepped} {
    set channel [open [file join $deckDir $name.log]]
    set log($name) [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR)|simulation\(s\) aborted|[Tt]imestep too small|singular matrix} $log($name)]} {
        set code 1
    }
}
if {$code} {
    error "loop: a transistor run failed, see $deckDir/base.log and stepped.log"
}
foreach name {base stepped} {
    set figures [model::runFigures $log($name)]
    report transistor_${name}_points [dict get $figures points]
    report transistor_${name}_cpu_s [dict get $figures cpu_s]
}

set base [wave::read [file join $deckDir base.txt]]
set stepped [wave::read [file join $deckDir stepped.txt]]
set times [dict get $base time]
set stepTime [expr {$period / 2 + $warmup * $period}]

# divider periods against the ratios the modulator asked, ten cycles from the step
set fdivEdges [wave::crossings $times [dict get $base xtop.fdiv] [expr {$vdd / 2}] rise]
set ckEdges [wave::crossings $times [dict get $base xtop.ck] [expr {$vdd / 2}] rise]
set window [lmap t $fdivEdges {expr {$t >= $stepTime - $period && $t <= $stepTime + 11 * $period ? $t : [continue]}}]
if {[llength $window] < 11} {
    report divider_edges [llength $window]
    report locked 0
    error "loop: only [llength $window] divider edges in the ten cycles"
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
set before [loopdeck::mean $differenceTimes [lmap v $differenceValues {expr {abs($v)}}] [expr {$period}] $stepTime]
set after [loopdeck::mean $differenceTimes $differenceValues $stepTime [expr {$stepTime + 10 * $period}]]
report correction_mv [format %.4f [expr {1e3 * $after}]]
report correction_floor_mv [format %.4f [expr {1e3 * $before}]]

# a late reference must pull vctrl down, beyond the runs' own difference before the step
set locked [expr {$wrong == 0 && $after < 0 && abs($after) > 3 * $before}]
report locked $locked

# power over the measured cycles
if {![regexp -line {^supply_current = (\S+)} $log(base) -> current] || $current <= 0} {
    error "loop: the base run gave no supply current"
}
report power_mw [format %.3f [expr {1e3 * $vdd * $current}]]

# agreement of the model's step response with the transistors'
set agreement [compare::agreement [dict get $modelDifference times] [dict get $modelDifference values] $modelStep \
                   $differenceTimes $differenceValues $stepTime [expr {$cycles * $period}]]
report agreement_pct [format %.2f $agreement]
