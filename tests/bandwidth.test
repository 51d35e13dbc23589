package require tcltest 2.5
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib model.tcl]

set cases [file join $root tests cases]
set plan {r1 15e3 c1 100e-12 c2 1e-12 r3 5e3 c3 1e-12}
set pump {iup 400e-6 sup 0.0 cap {0.3 0.0 1.5 0.0}}

# Synthetic bank of 4 MHz codes and 10 MHz/V at the LO, so 1472 MHz is code 32 at 0.85 V. Runs are
# recorded, not simulated, with the runs under way counted.
rename model::startVco model::startVcoSaved
rename model::collectVco model::collectVcoSaved
rename model::startPump model::startPumpSaved
rename model::collectPump model::collectPumpSaved
rename model::filterValues model::filterValuesSaved

proc running {step} {
    incr ::running $step
    set ::most [expr {max($::most, $::running)}]
    if {$::pumpDone} {
        set ::mostWalk [expr {max($::mostWalk, $::running)}]
    } else {
        set ::mostFit [expr {max($::mostFit, $::running)}]
    }
}
proc model::startVco {workDir header netlist vdd code levels args} {
    running 1
    lappend ::visited $code
    lappend ::timing [list $code [llength $levels] {*}$args]
    dict create code $code levels $levels
}
proc model::collectVco {handle} {
    running -1
    set code [dict get $handle code]
    set table {}
    foreach v [dict get $handle levels] {
        lappend table $code $v [expr {1600e6 + $::offset - 4e6 * $code + 10e6 * ($v - 0.85)}]
    }
    dict create table $table figures [dict create vco_$code {points 1 cpu_s 1}]
}
proc model::startPump {workDir header netlist vdd} {
    running 1
    dict create workDir $workDir
}
proc model::collectPump {handle vdd} {
    running -1
    set ::pumpDone 1
    return $::pump
}
proc model::filterValues {workDir header netlist loads} {
    set load {}
    foreach {code vctrl} $loads {
        dict set load $code 0.0
    }
    dict merge $::plan [dict create load $load figures {cpu_s 1}]
}
proc scratch {} {
    set folder [file join $::root build tests bandwidth]
    file mkdir $folder
    return $folder
}
proc reset {} {
    set ::running 0
    set ::most 0
    set ::mostWalk 0
    set ::mostFit 0
    set ::pumpDone 0
    set ::visited {}
    set ::timing {}
    set ::offset 0.0
}

# Codes 7 and 56 (1572 and 1376 MHz) predict code 30 on the line of 1 / f^2, two codes from the
# preset 32 that a fit would give; the walk still measures codes 27 to 37, and stops at 26 and 38,
# the codes that end each direction.
test bandwidth-figures-start {the figures from the ends' start equal those from the preset} -body {
    reset
    set short [model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8]
    set walk [lsort -integer -unique [lrange $::visited 2 end]]
    reset
    set fitted [model::loopFigures [scratch] header netlist 1.8 [dict create preset 32 pump $pump sources {vco pump}]]
    list [dict get $short start] $walk [expr {[dict get $short served] eq [dict get $fitted served]}] \
        [lsort -integer [dict keys [dict get $short codes]]] \
        [expr {[dict get $short bw_max_mhz] == [dict get $fitted bw_max_mhz]}] \
        [expr {[dict get $short served bw_min_mhz] > 0}] [dict exists $short runs vco_56] [dict exists $short runs vco_63]
} -result {30 {26 27 28 29 30 31 32 33 34 35 36 37 38} 1 {27 28 29 30 31 32 33 34 35 36 37} 1 1 1 0}

test bandwidth-figures-processes {three runs at most with the pump, four in the walk} -body {
    reset
    model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8
    list $::mostFit $::mostWalk $::most $::running [lrange $::visited 0 1]
} -result {3 4 4 0 {7 56}}

test bandwidth-figures-timing {the ends read 5 ns after their start, the walk's codes as the model bench's} -body {
    reset
    model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8
    set ends [lrange $::timing 0 1]
    set walk [lsort -unique [lmap entry [lrange $::timing 2 end] {lrange $entry 1 end}]]
    reset
    model::loopFigures [scratch] header netlist 1.8 [dict create preset 32 pump $pump sources {vco pump}]
    list $ends $walk [expr {[lsort -unique [lmap entry $::timing {lrange $entry 1 end}]] eq $walk}]
} -result {{{7 1 0 4e-9 1e-9 5e-9} {56 1 0 4e-9 1e-9 5e-9}} {{5 0 5e-9 2.5e-9 20e-9}} 1}

test bandwidth-figures-pump {the pump's measured current reaches the loop: twice the current, a wider loop} -body {
    reset
    set single [dict get [model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8] served]
    reset
    set saved $::pump
    dict set ::pump iup 800e-6
    set double [dict get [model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8] served]
    set fitted [dict get [model::loopFigures [scratch] header netlist 1.8 [dict create preset 32 pump $::pump sources {vco pump}]] served]
    set ::pump $saved
    list [expr {$double eq $fitted}] [expr {[dict get $double bw_max_mhz] / [dict get $single bw_max_mhz] > 1.4}] \
        [expr {[dict get $double bw_min_mhz] / [dict get $single bw_min_mhz] > 1.4}]
} -result {1 1 1}

# With the bank 104 MHz higher, code 56 is at 1480 MHz, above the target, so codes 0 and 63 run too
# and codes 56 and 63 predict code 58.
test bandwidth-figures-outer {the outer ends run when the inner pair does not bracket the target} -body {
    reset
    set ::offset 104e6
    set short [model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8]
    list [dict get $short start] [lrange $::visited 0 3] [lsort -integer [dict keys [dict get $short codes]]] \
        [dict get $short served channels 1472 code] [dict get $short served channels 1472 vctrl] [dict exists $short runs vco_63]
} -result {58 {7 56 0 63} {53 54 55 56 57 58 59 60 61 62 63} 58 0.8500 1}

test bandwidth-figures-cell {a netlist without the oscillator fails before any run} -body {
    reset
    list [catch {model::bandwidthFigures [scratch] header [file join $cases model_cells.spice] 1.8} message] \
        $message $::visited $::most
} -result {1 {model: the netlist has no ldo for the bandwidth figures} {} 0}

test bandwidth-figures-unbracketed {a channel beyond the bank fails} -body {
    reset
    model::bandwidthFigures [scratch] header [file join $cases bandwidth_cells.spice] 1.8 17 0
} -returnCodes error -match glob -result {*does not bracket 1632.000 MHz*}

rename model::startVco {}
rename model::collectVco {}
rename model::startPump {}
rename model::collectPump {}
rename model::filterValues {}
rename model::startVcoSaved model::startVco
rename model::collectVcoSaved model::collectVco
rename model::startPumpSaved model::startPump
rename model::collectPumpSaved model::collectPump
rename model::filterValuesSaved model::filterValues

# channel lines

test bandwidth-channel-lines {a channel alone and one with the neighbour that rounding up gives} -body {
    model::channelLines {channels {1452 {code 35 vctrl 1.1500 bw_mhz 1.21} 1474 {code 31 vctrl 0.6500 bw_mhz 1.52
        neighbour {code 32 vctrl 1.0500 bw_mhz 1.33}}}}
} -result {{channel 1452: code 35 at 1.1500 V, 1.21 MHz} {channel 1474: code 31 at 0.6500 V, 1.52 MHz, code 32 at 1.0500 V, 1.33 MHz}}

test bandwidth-channel-lines-none {figures without channels fail} -body {
    model::channelLines {bw_min_mhz 1.2}
} -returnCodes error -match glob -result {*channels*}

# the bench itself

proc bench {args} {
    set code [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_VDD {*}$args \
                         [info nameofexecutable] [file join $::root scripts bandwidth_bench.tcl] 2>@1} message]
    list $code $message
}

test bandwidth-bench-header {the bench refuses to run without SIGNOFF_HEADER} -body {
    bench SIGNOFF_NETLIST=[file join $cases bandwidth_cells.spice] SIGNOFF_DIR=[scratch] SIGNOFF_VDD=1.8
} -match glob -result {1 {bandwidth_bench: SIGNOFF_HEADER is not set*}}

test bandwidth-bench-cells {the bench exits non-zero on a netlist without the oscillator} -body {
    bench SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=[file join $cases model_cells.spice] \
        SIGNOFF_DIR=[scratch] SIGNOFF_VDD=1.8
} -match glob -result {1 {bandwidth_bench: model: the netlist has no ldo*}}

file delete -force [scratch]
cleanupTests
