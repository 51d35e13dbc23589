package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib model.tcl]

# Synthetic bank: 1 / f^2 linear in the code, so code 30 is exactly 1472 MHz at 0.85 V, and a
# 20 MHz/V gain at every code. Runs are recorded, not simulated.
proc bankFrequency {code v} {
    expr {1e9 / sqrt(1.0 / (1.472 ** 2) + 0.004 * ($code - 30)) + 20e6 * ($v - 0.85)}
}

rename model::startVco model::startVcoSaved
rename model::collectVco model::collectVcoSaved
proc model::startVco {workDir header netlist vdd code levels {withDivider 0} args} {
    lappend ::started [list $code [llength $levels] $withDivider]
    dict create code $code levels $levels divider $withDivider
}
proc model::collectVco {run} {
    set table {}
    foreach v [dict get $run levels] {
        lappend table [dict get $run code] $v [bankFrequency [dict get $run code] $v]
    }
    set result [dict create table $table figures [dict create vco_[dict get $run code] {points 1 cpu_s 1}]]
    if {[dict get $run divider]} {
        dict set result delay 1.3e-9
    }
    return $result
}

proc swept {table} {
    set codes {}
    foreach {code v f} $table {
        if {abs($v - 0.85) > 1e-9} {
            dict set codes $code 1
        }
    }
    lsort -integer [dict keys $codes]
}

test characterise-parallel {ends, then the nearest code and both neighbours swept beside the divider} -body {
    set ::started {}
    set result [model::characteriseVco scratch header netlist 1.8 1472e6]
    list [dict get $result preset] [swept [dict get $result table]] [dict get $result delay] \
        [lrange $::started 0 3] [lsort [lrange $::started 4 end]]
} -result {30 {29 30 31} 1.3e-9 {{0 1 0} {7 1 0} {56 1 0} {63 1 0}} {{29 7 0} {30 1 1} {30 7 0} {31 7 0}}}

test characterise-narrow {neighbours 0 sweeps the nearest code alone and takes its neighbours at 0.85 V} -body {
    set ::started {}
    set result [model::characteriseVco scratch header netlist 1.8 1472e6 {} 0]
    list [dict get $result preset] [swept [dict get $result table]] [lsort [lrange $::started 4 end]]
} -result {30 30 {{29 1 0} {30 1 1} {30 7 0} {31 1 0}}}

# The ends predict code 30 where a bend in the bank law puts the target nearest code 29:
# the preset is the nearest of the swept codes, and no further code is swept.
test characterise-bend {a prediction one code off keeps the sweeps and takes the nearest swept code} -body {
    set ::started {}
    rename bankFrequency bankStraight
    proc bankFrequency {code v} {
        set f [bankStraight $code $v]
        expr {$code >= 29 && $code <= 33 ? $f - 4.6e6 : $f}
    }
    set result [model::characteriseVco scratch header netlist 1.8 1472e6]
    rename bankFrequency {}
    rename bankStraight bankFrequency
    list [dict get $result preset] [swept [dict get $result table]] [lsort [lrange $::started 4 end]]
} -result {29 {29 30 31} {{29 7 0} {30 1 1} {30 7 0} {31 7 0}}}

test characterise-unbracketed {a target beyond the bank fails} -body {
    model::characteriseVco scratch header netlist 1.8 1800e6
} -returnCodes error -match glob -result {*does not bracket 1800.000 MHz*}

test characterise-ends-pairs {the ends two at a time, each pair collected before the next starts} -setup {
    rename model::collectVco model::collectVcoPlain
    proc model::collectVco {run} {
        lappend ::started [list collect [dict get $run code]]
        model::collectVcoPlain $run
    }
} -body {
    set ::started {}
    set ends [model::bankEnds scratch header netlist 1.8 2]
    list $::started [format %.3f [expr {[dict get $ends centres 56] / 1e6}]] [dict size [dict get $ends runs]]
} -cleanup {
    rename model::collectVco {}
    rename model::collectVcoPlain model::collectVco
} -result {{{0 1 0} {7 1 0} {collect 0} {collect 7} {56 1 0} {63 1 0} {collect 56} {collect 63}} 1329.776 4}

test characterise-ends-three {the fit's ends three at a time, so four runs with the pump's} -setup {
    rename model::collectVco model::collectVcoPlain
    proc model::collectVco {run} {
        lappend ::started [list collect [dict get $run code]]
        model::collectVcoPlain $run
    }
} -body {
    set ::started {}
    model::characteriseVco scratch header netlist 1.8 1472e6
    lrange $::started 0 7
} -cleanup {
    rename model::collectVco {}
    rename model::collectVcoPlain model::collectVco
} -result {{0 1 0} {7 1 0} {56 1 0} {collect 0} {collect 7} {collect 56} {63 1 0} {collect 63}}

# the pump's decks: four pumps on the current ramp, and the fifth alone for its capacitance
proc pumps {text} {
    llength [regexp -all -inline -line {^x\S+ .* pump$} $text]
}

test characterise-pump-decks {the ramp holds four pumps and no ac run, the capacitance deck one pump at 13 levels} -body {
    set ramp [model::fill pump_char.sp {HEADER h.spice NETLIST n.spice OUTPUT pump.txt RAMP_END 1.9e-6}]
    set cap [model::fill pump_cap.sp {HEADER h.spice NETLIST n.spice}]
    regexp -line {^foreach level (.*)$} $cap -> levels
    list [pumps $ramp] [regexp -line {^\s*ac } $ramp] [regexp -line {^\.tran 1n 1.9e-6 0 2n$} $ramp] \
        [pumps $cap] [llength $levels] [regexp {echo "pump_cap \$level \$&cout"} $cap]
} -result {4 0 1 1 13 1}

test characterise-pump-cap-field {the capacitance deck without a netlist fails} -body {
    model::fill pump_cap.sp {HEADER h.spice}
} -returnCodes error -match glob -result {*still holds @NETLIST@*}

# the ends of the synthetic bank, whose line of 1 / f^2 is exact
proc ends {{order {0 7 56 63}}} {
    set centres {}
    foreach code $order {
        dict set centres $code [bankFrequency $code 0.85]
    }
    return $centres
}

test characterise-nearest {the code of the target, and a target between codes rounds to the nearer} -body {
    list [model::nearestCode [ends] 1472e6] [model::nearestCode [ends] [bankFrequency 30.4 0.85]] \
        [model::nearestCode [ends] [bankFrequency 30.6 0.85]] [model::nearestCode [ends] [bankFrequency 3 0.85]]
} -result {30 30 31 3}

test characterise-nearest-order {the ends given in the other order} -body {
    list [model::nearestCode [ends {63 56 7 0}] [bankFrequency 30.6 0.85]] [model::nearestCode [ends {56 0 63 7}] 1472e6]
} -result {31 30}

test characterise-nearest-unbracketed {a target above code 0 or below code 63 fails} -body {
    list [catch {model::nearestCode [ends] [bankFrequency -1 0.85]} message] $message \
        [catch {model::nearestCode [ends] [bankFrequency 64 0.85]} message] $message
} -match glob -result {1 {*does not bracket*} 1 {*does not bracket*}}

test characterise-nearest-garbled {a frequency that is not a number fails} -body {
    model::nearestCode {0 1700e6 7 fast 56 1300e6 63 1280e6} 1472e6
} -returnCodes error -match glob -result {*code '7' at 'fast'*}

test characterise-nearest-empty {no ends fail} -body {
    model::nearestCode {} 1472e6
} -returnCodes error -match glob -result {*does not bracket*}

rename model::startVco {}
rename model::collectVco {}
rename model::startVcoSaved model::startVco
rename model::collectVcoSaved model::collectVco

cleanupTests
