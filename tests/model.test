package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a table from known oscillator parameters: ends of the bank at 0.85 V, three codes swept
set known {r0 0.4700 r1 -0.00120 r2 2.0e-6 k10 21e6 k11 -0.05e6 k2 -4e6 k3 1.5e6 ccentre 30 vcentre 0.85 vmin 0.4 vmax 1.3}
proc table {parameters} {
    set table {}
    foreach code {0 63} {
        lappend table $code 0.85 [model::frequency $parameters $code 0.85]
    }
    foreach code {29 30 31} {
        foreach v {0.4 0.5 0.6 0.7 0.85 1.0 1.1 1.2 1.3} {
            lappend table $code $v [model::frequency $parameters $code $v]
        }
    }
    return $table
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

test model-solve {a 2 by 2 system} -body {
    lmap x [model::solve {{2 1} {1 3}} {3 5}] {format %.6f $x}
} -result {0.800000 1.400000}

test model-solve-singular {a singular system fails} -body {
    model::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test model-polyfit {a cubic about a centre is recovered} -body {
    set xs {0.4 0.6 0.8 1.0 1.2}
    set ys [lmap x $xs {expr {1.0 + 2.0 * ($x - 0.85) - 3.0 * pow($x - 0.85, 2) + 0.5 * pow($x - 0.85, 3)}}]
    lmap c [model::polyfit $xs $ys 3 0.85] {format %.6f $c}
} -result {1.000000 2.000000 -3.000000 0.500000}

test model-polyfit-short {too few points for the degree fail} -body {
    model::polyfit {1 2 3} {1 2 3} 3
} -returnCodes error -match glob -result {*cannot fit degree 3*}

test model-frequency-gain {the gain at the centre is k10 at the centre code} -body {
    set f1 [model::frequency $known 30 0.851]
    set f0 [model::frequency $known 30 0.849]
    format %.3f [expr {($f1 - $f0) / 0.002 / 1e6}]
} -result 21.000

test model-frequency-clamped {vctrl beyond the fitted span pins the frequency} -body {
    expr {[model::frequency $known 30 1.6] == [model::frequency $known 30 1.3]}
} -result 1

test model-fit-vco {the oscillator fit recovers known parameters} -body {
    set fit [model::fitVco [table $known] 30]
    set result {}
    foreach key {r0 r1 r2 k10 k11 k2 k3} {
        lappend result $key [near [dict get $fit $key] [dict get $known $key] 1e-6]
    }
    lappend result ccentre [dict get $fit ccentre] vmin [dict get $fit vmin] vmax [dict get $fit vmax]
} -result {r0 1 r1 1 r2 1 k10 1 k11 1 k2 1 k3 1 ccentre 30 vmin 0.4 vmax 1.3}

test model-fit-vco-order {the fit does not depend on the table's order} -body {
    set table [table $known]
    set reversed {}
    foreach {c v f} $table { set reversed [linsert $reversed 0 $c $v $f] }
    set a [model::fitVco $table 30]
    set b [model::fitVco $reversed 30]
    expr {[near [dict get $a r1] [dict get $b r1] 1e-9] && [near [dict get $a k11] [dict get $b k11] 1e-9]}
} -result 1

test model-fit-vco-preset {a preset code without a sweep fails} -body {
    model::fitVco [table $known] 63
} -returnCodes error -match glob -result {*needs at least four vctrl points*}

test model-fit-vco-garbled {a garbled table fails} -body {
    model::fitVco {30 0.85 1.47e9 30 0.9 oops} 30
} -returnCodes error -match glob -result {*holds 'oops'*}

test model-fit-vco-ragged {a table that is not in triples fails} -body {
    model::fitVco {30 0.85 1.47e9 30 0.9} 30
} -returnCodes error -match glob -result {*triples*}

test model-preset-code {the code nearest the target, either way round} -body {
    set table {10 0.85 1.4700e9 11 0.85 1.4660e9 12 0.85 1.4620e9}
    set reversed {12 0.85 1.4620e9 11 0.85 1.4660e9 10 0.85 1.4700e9}
    list [model::presetCode $table 1.4685e9] [model::presetCode $reversed 1.4685e9] \
         [model::presetCode $table 1.4675e9] [model::presetCode $reversed 1.4675e9]
} -result {10 10 11 11}

test model-preset-code-centre {the preset code is judged at 0.85 V, not at the sweep's ends} -body {
    model::presetCode {5 0.5 1.460e9 5 0.85 1.472e9 5 1.2 1.480e9 6 0.5 1.4715e9 6 0.85 1.476e9 6 1.2 1.485e9} 1.472e9
} -result 5

test model-solve-vctrl {the vctrl that gives the target on a linear oscillator} -body {
    set linear {r0 0.461509 r1 0 r2 0 k10 20e6 k11 0 k2 0 k3 0 ccentre 0 vcentre 0.85 vmin 0.4 vmax 1.3}
    set f0 [model::frequency $linear 0 0.85]
    format %.6f [model::solveVctrl $linear 0 [expr {$f0 + 2e6}]]
} -result 0.950000

test model-solve-vctrl-reach {a target beyond the code's span fails} -body {
    set linear {r0 0.461509 r1 0 r2 0 k10 20e6 k11 0 k2 0 k3 0 ccentre 0 vcentre 0.85 vmin 0.4 vmax 1.3}
    model::solveVctrl $linear 0 1.5e9
} -returnCodes error -match glob -result {*does not reach*}

# pump currents out of the pump: up less bleed, down and bleed as sinks
proc pumpTable {vdd} {
    set table [dict create v {} iup {} idn {} ioff {} ihold {}]
    for {set i 0} {$i <= 180} {incr i} {
        set v [expr {$i * 0.01}]
        set up [expr {400e-6 * (1 + 0.05 * ($v - 0.85)) * (1 - exp(-max($vdd - $v, 0) / 0.08))}]
        set down [expr {380e-6 * (1 - 0.04 * ($v - 0.85)) * (1 - exp(-$v / 0.06))}]
        set bleed [expr {70e-6 * (1 - exp(-$v / 0.05))}]
        set hold [expr {2e-3 * (0.86 - $v)}]
        dict lappend table v $v
        dict lappend table iup [expr {$up - $bleed}]
        dict lappend table idn [expr {-$down - $bleed}]
        dict lappend table ioff [expr {-$bleed}]
        dict lappend table ihold [expr {$hold - $bleed}]
    }
    return $table
}

test model-fit-pump {the pump fit recovers currents, slopes, headroom and hold} -body {
    set fit [model::fitPump [pumpTable 1.8] 1.8]
    list [near [dict get $fit iup] 400e-6 0.01] [near [dict get $fit idn] 380e-6 0.01] \
         [near [dict get $fit ibleed] 70e-6 0.01] [near [dict get $fit sup] 0.05 0.1] \
         [near [dict get $fit sdn] -0.04 0.1] [near [dict get $fit hup] 0.08 0.05] \
         [near [dict get $fit hdn] 0.06 0.05] [near [dict get $fit ghold] 2e-3 0.01] \
         [near [dict get $fit vhold] 0.86 0.001]
} -result {1 1 1 1 1 1 1 1 1}

test model-fit-pump-swapped {up and down are not swapped} -body {
    set fit [model::fitPump [pumpTable 1.8] 1.8]
    expr {[dict get $fit iup] > [dict get $fit idn]}
} -result 1

test model-fit-pump-missing {a missing column fails} -body {
    model::fitPump [dict remove [pumpTable 1.8] ihold] 1.8
} -returnCodes error -match glob -result {*no column ihold*}

test model-fit-pump-short {a column shorter than v fails} -body {
    set table [pumpTable 1.8]
    dict set table idn [lrange [dict get $table idn] 1 end]
    model::fitPump $table 1.8
} -returnCodes error -match glob -result {*not as long as v*}

test model-fit-pump-dead {a pump with no up current fails} -body {
    set table [pumpTable 1.8]
    dict set table iup [dict get $table ioff]
    model::fitPump $table 1.8
} -returnCodes error -match glob -result {*not positive*}

test model-vcd {edges read from an eprvcd file} -body {
    set signals [model::readVcd [file join $cases model_edges.vcd]]
    list [lmap t [model::rises [dict get $signals ck]] {format %.2f [expr {$t * 1e9}]}] \
         [lmap t [model::rises [dict get $signals fdiv]] {format %.2f [expr {$t * 1e9}]}]
} -result {{1.00 2.00 3.00 4.00 5.00 6.00 7.00} {2.30 5.30}}

test model-vcd-counts {clock edges in each divider period} -body {
    set signals [model::readVcd [file join $cases model_edges.vcd]]
    model::counts [model::rises [dict get $signals ck]] [model::rises [dict get $signals fdiv]] 30e-12
} -result 3

test model-vcd-delay {delay from the clock edge before each output edge} -body {
    set signals [model::readVcd [file join $cases model_edges.vcd]]
    format %.3e [model::edgeDelay [model::rises [dict get $signals ck]] [model::rises [dict get $signals fdiv]]]
} -result 3.000e-10

test model-vcd-missing {a missing edge file fails} -body {
    model::readVcd [file join $cases model_none.vcd]
} -returnCodes error -match glob -result {*cannot read*}

test model-vcd-garbled {a garbled edge file fails} -body {
    model::readVcd [file join $cases model_garbled.vcd]
} -returnCodes error -match glob -result {*unreadable line*}

test model-counts-uneven {uneven periods are counted each on its own} -body {
    model::counts {1 2 3 4 5 6 7 8 9 10 11 12} {0.5 4.5 9.5 11.5} 0.1
} -result {4 5 2}

test model-window-frequency {the mean frequency of a sine in a window} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 1.472e9 * $t + 0.3)}]
    }
    format %.4f [expr {[lindex [model::windowFrequencies $times $values {2e-9 19e-9}] 0] / 1e9}]
} -result 1.4720

test model-reference-edges {the phase error from cycle 1 and the step from its cycle} -body {
    set edges [model::referenceEdges 5 1e-9 0.5e-9 0.1e-9 3]
    set period [expr {1 / 96e6}]
    lmap t $edges k {0 1 2 3 4} {format %.3f [expr {($t - 1e-9 - $k * $period) * 1e9}]}
} -result {0.000 0.500 0.500 0.600 0.600}

test model-code-bits {thermometer segments from t0 and binary bits} -body {
    model::codeBits 27
} -result {t6 0 t5 0 t4 0 t3 0 t2 1 t1 1 t0 1 b2 0 b1 1 b0 1}

test model-first-cut {blocks missing from the netlist keep their first-cut figures} -body {
    set fit [model::characterise [file join [configure -tmpdir] model_first_cut] none \
                 [file join $cases model_netlist.spice] [model::target 15 349525] 1.8]
    list [dict get $fit sources] [dict get $fit divider] [dict get $fit pump iup] [format %.3f [dict get $fit vstart]]
} -result {{} 300e-12 400e-6 0.850}

test model-has-cell {a subcircuit is found by name only} -body {
    set netlist [file join $cases model_netlist.spice]
    list [model::hasCell $netlist filt] [model::hasCell $netlist fil] [model::hasCell $netlist vco]
} -result {1 0 0}

test model-target {the LO target at reset's channel} -body {
    format %.3f [expr {[model::target 15 349525] / 1e6}]
} -result 1472.000

# a run whose LO phase relaxes to a frequency error of 500 Hz
proc syntheticRun {error} {
    set times {}
    set delta {}
    set vctrl {}
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend delta [expr {2.0 * exp(-$t / 2e-6) + $error * $t}]
        lappend vctrl 0.85
    }
    set ck {}
    set fdiv {}
    return [dict create analog [dict create time $times delta $delta vctrl $vctrl] \
                edges [dict create ck {0 0 1e-9 1} fdiv {0 0 2e-9 1}]]
}

test model-settling {a run within the limit settles after its transient} -body {
    set figures [model::settling [syntheticRun 500.0] 10.667e-6 1e3]
    list [dict get $figures settled] [near [dict get $figures final_error] 500.0 0.01] \
         [expr {[dict get $figures settle_time] > 10e-6 && [dict get $figures settle_time] < 30e-6}]
} -result {1 1 1}

test model-settling-off {a run 2 kHz off never settles} -body {
    dict get [model::settling [syntheticRun -2000.0] 10.667e-6 1e3] settled
} -result 0

cleanupTests
