package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib loopdeck.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test loopdeck-edges-step {edges from the step cycle on come late by the step} -body {
    lmap t [loopdeck::referenceEdges 10.0 4 0.0 0.0 0 0.5 2] {format %.2f $t}
} -result {0.00 10.00 20.50 30.50}

test loopdeck-edges-advance {edges from the advance cycle on come early, and the step adds to it} -body {
    lmap t [loopdeck::referenceEdges 10.0 5 5.0 1.2 2 0.1 3] {format %.2f $t}
} -result {5.00 15.00 23.80 33.90 43.90}

test loopdeck-edges-negative-step {an early step moves edges the other way} -body {
    lmap t [loopdeck::referenceEdges 10.0 2 0.0 0.0 0 -0.5 1] {format %.2f $t}
} -result {0.00 9.50}

test loopdeck-edges-shifts {a shifted cycle moves alone, on top of the advance and the step} -body {
    lmap t [loopdeck::referenceEdges 10.0 5 5.0 1.2 2 0.1 3 {2 0.4 4 -0.3}] {format %.2f $t}
} -result {5.00 15.00 24.20 33.90 43.60}

test loopdeck-edges-shift-outside {a shift of a cycle past the last edge fails} -body {
    loopdeck::referenceEdges 10.0 3 0.0 0.0 0 0.0 0 {3 0.4}
} -returnCodes error -match glob -result {*not a cycle*}

test loopdeck-edges-shift-garbled {a shift that is not a number fails} -body {
    loopdeck::referenceEdges 10.0 3 0.0 0.0 0 0.0 0 {1 x}
} -returnCodes error -match glob -result {*not a cycle*}

test loopdeck-pwl {the clock rises at each edge and falls half a period later} -body {
    set points [loopdeck::edgesPwl {5.0 14.0} 10.0 1.0 1.8]
    lmap {time value} $points {format "%.1f %.1f" $time $value}
} -result {{0.0 0.0} {5.0 0.0} {6.0 1.8} {10.0 1.8} {11.0 0.0} {14.0 0.0} {15.0 1.8} {19.0 1.8} {20.0 0.0}}

test loopdeck-pwl-overlap {an edge before the last fall fails} -body {
    loopdeck::edgesPwl {5.0 10.5} 10.0 1.0 1.8
} -returnCodes error -match glob -result {*does not follow*}

test loopdeck-drift {a known step in the samples shows in the running mean} -body {
    # four samples at 0.90, then 0.94: the last mean is 40 mV above the first
    format %.4f [loopdeck::drift {0.90 0.90 0.90 0.90 0.94 0.94 0.94 0.94} 4]
} -result 0.0400

test loopdeck-drift-partial {a move inside the windows counts by its share of the window} -body {
    format %.4f [loopdeck::drift {0.90 0.90 0.90 0.90 0.98 0.90 0.90} 4]
} -result 0.0200

test loopdeck-drift-up-first {the larger offset wins when it comes first} -body {
    format %.4f [loopdeck::drift {0.9 0.9 0.9 0.9 1.02 0.9 0.9 0.9 0.86 0.9 0.9 0.9} 4]
} -result 0.0300

test loopdeck-drift-down-first {the larger offset wins when it comes last, whatever its sign} -body {
    format %.4f [loopdeck::drift {0.9 0.9 0.9 0.9 0.86 0.9 0.9 0.9 1.02 0.9 0.9 0.9} 4]
} -result 0.0300

test loopdeck-drift-ripple {a ripple of four cycles averages out} -body {
    format %.4f [loopdeck::drift {0.9 0.95 0.9 0.85 0.9 0.95 0.9 0.85 0.9 0.95} 4]
} -result 0.0000

test loopdeck-drift-short {fewer samples than a window fail} -body {
    loopdeck::drift {0.9 0.9 0.9} 4
} -returnCodes error -match glob -result {*fewer than a window*}

test loopdeck-drift-garbled {a non-number sample fails} -body {
    loopdeck::drift {0.9 0.9 nan 0.9 0.9} 4
} -returnCodes error -match glob -result {*not a number*}

test loopdeck-lags {each divider edge against the reference edge before it} -body {
    lmap t [loopdeck::lags {0 10 20 30} {-1 1.8 12.5 20.4 31.1}] {format %.1f $t}
} -result {1.8 2.5 0.4 1.1}

test loopdeck-lags-garbled {divider edges out of order fail} -body {
    loopdeck::lags {0 10 20} {1.8 1.2}
} -returnCodes error -match glob -result {*not a number after*}

test loopdeck-lags-none {no divider edge after a reference edge fails} -body {
    loopdeck::lags {10 20} {1 2}
} -returnCodes error -match glob -result {*no divider edge*}

test loopdeck-mean {a known offset comes back with its sign} -body {
    format %.3f [loopdeck::mean {0 1 2 3 4} {-0.5 -0.5 -0.5 -0.5 -0.5} 0 4]
} -result -0.500

test loopdeck-mean-ramp {a ramp averages to its middle, between grid points too} -body {
    format %.3f [loopdeck::mean {0 2 4} {0 2 4} 1 3]
} -result 2.000

test loopdeck-mean-difference-sign {a step run below its base gives a negative mean} -body {
    set difference [compare::difference {0 1 2 3} {1 0.9 0.8 0.8} {0 1.5 3} {1 1 1}]
    expr {[loopdeck::mean [dict get $difference times] [dict get $difference values] 1 3] < 0}
} -result 1

test loopdeck-mean-difference-swapped {the other order flips the sign} -body {
    set difference [compare::difference {0 1.5 3} {1 1 1} {0 1 2 3} {1 0.9 0.8 0.8}]
    expr {[loopdeck::mean [dict get $difference times] [dict get $difference values] 1 3] > 0}
} -result 1

test loopdeck-mean-window {a window outside the data fails} -body {
    loopdeck::mean {0 1} {0 0} 0 5
} -returnCodes error -match glob -result {*outside*}

test loopdeck-mean-garbled {a non-number fails} -body {
    loopdeck::mean {0 1 2} {0 x 0} 0 1
} -returnCodes error -match glob -result {*non-number*}

test loopdeck-levels {levels against half of vdd} -body {
    loopdeck::levels {0 1 2 3} {0 1.8 1.8 0} {0.6 1.5 2.9} 1.8
} -result {1 1 0}

test loopdeck-wander-none {ratios at the average give no wander} -body {
    format %.3f [loopdeck::wander {15 15 15 15} 1.5 10.0 2 5]
} -result 0.000

test loopdeck-wander-known {one long period delays every later edge} -body {
    # period 1 is one clock (2/3) long: edges 2 to 4 lag by 2/3, edge 5 after a short period by 0
    format %.4f [loopdeck::wander {16 15 15 14} 1.5 10.0 2 5]
} -result 0.5000

test loopdeck-wander-sign {a short period leads, with the opposite sign} -body {
    format %.4f [loopdeck::wander {14 15 15 16} 1.5 10.0 2 5]
} -result -0.5000

test loopdeck-wander-window {only the edges in the window count} -body {
    format %.4f [loopdeck::wander {16 15 15 14} 1.5 10.0 5 5]
} -result 0.0000

test loopdeck-wander-short {too few ratios fail} -body {
    loopdeck::wander {15 15} 1.5 10.0 2 5
} -returnCodes error -match glob -result {*fewer than*}

test loopdeck-wander-garbled {a ratio that is not an integer fails} -body {
    loopdeck::wander {15 x 15 15} 1.5 10.0 2 5
} -returnCodes error -match glob -result {*not a positive integer*}

# walk: a clock of 1.5 (2/3 a cycle), a reference period of 10, so a ratio of 15 is the average;
# settled edges 6 to 9 hold no wander
test loopdeck-walk-early {a start of short periods delays the edges up to its return} -body {
    # wander at edges 1 to 9: 0, -2/3, -2/3, 0, 0, 0, 0, 0, 0
    lmap {k d} [loopdeck::walk {14 15 16 15 15 15 15 15} 1.5 10.0 2 6 9] {format "%d %.4f" $k $d}
} -result {{2 -0.6667} {3 -0.6667}}

test loopdeck-walk-late {a start of long periods gives delays of the other sign} -body {
    # wander 0, 2/3, 4/3, 2/3, 0, ...: the walk ends at edge 5
    lmap {k d} [loopdeck::walk {16 16 14 14 15 15 15 15} 1.5 10.0 2 6 9] {format "%d %.4f" $k $d}
} -result {{2 0.6667} {3 1.3333} {4 0.6667}}

test loopdeck-walk-mean {the delays are taken from the settled mean, not from zero} -body {
    # wander 0, 4/3, 2/3, 0, 2/3, then 2/3, 0, 2/3, 0 at the settled edges (mean 1/3): edge 4 crosses
    lmap {k d} [loopdeck::walk {17 14 14 16 15 14 16 14} 1.5 10.0 2 6 9] {format "%d %.4f" $k $d}
} -result {{2 1.0000} {3 0.3333}}

test loopdeck-walk-cross {the walk ends where the wander crosses its mean} -body {
    # wander 0, -2/3, +2/3, 0, ...: edge 3 lies beyond the mean on the other side
    lmap {k d} [loopdeck::walk {14 17 14 15 15 15 15 15} 1.5 10.0 2 6 9] {format "%d %.4f" $k $d}
} -result {{2 -0.6667}}

test loopdeck-walk-none {a start at the mean walks no edge} -body {
    loopdeck::walk {15 15 15 15 15 15 15 15} 1.5 10.0 2 6 9
} -result {}

test loopdeck-walk-short {too few ratios fail} -body {
    loopdeck::walk {14 15 16} 1.5 10.0 2 6 9
} -returnCodes error -match glob -result {*fewer than*}

test loopdeck-walk-garbled {a ratio that is not an integer fails} -body {
    loopdeck::walk {14 15 x 15 15 15 15 15} 1.5 10.0 2 6 9
} -returnCodes error -match glob -result {*not a positive integer*}

test loopdeck-walk-range {a settled range that starts before the walk fails} -body {
    loopdeck::walk {14 15 16 15 15 15 15 15} 1.5 10.0 6 2 9
} -returnCodes error -match glob -result {*settled range*}

test loopdeck-trap-known {a longer step runs the tank slower, as trap's atan law gives} -body {
    # 2947.4 MHz, 12 ps against 6.8 ps: 1 - x^2 / 3 at x = pi f h gives 0.99723
    format %.5f [loopdeck::trapRatio 2947.4e6 12e-12 6.8e-12]
} -result 0.99722

test loopdeck-trap-inverse {the ratio back to the first step is the inverse} -body {
    set there [loopdeck::trapRatio 2947.4e6 12e-12 6.8e-12]
    set back [loopdeck::trapRatio [expr {2947.4e6 * $there}] 6.8e-12 12e-12]
    format %.9f [expr {$there * $back}]
} -result 1.000000000

test loopdeck-trap-same {the same step keeps the frequency} -body {
    format %.9f [loopdeck::trapRatio 2947.4e6 6.8e-12 6.8e-12]
} -result 1.000000000

test loopdeck-trap-coarse {a step of fewer than 2 pi points a cycle fails} -body {
    loopdeck::trapRatio 3e9 60e-12 6.8e-12
} -returnCodes error -match glob -result {*fewer than 2 pi points*}

test loopdeck-trap-garbled {a step that is not a number fails} -body {
    loopdeck::trapRatio 3e9 12ps 6.8e-12
} -returnCodes error -match glob -result {*positive number*}

test loopdeck-symbol-pins {pins come in the symbol's order, boxes of other layers left out} -body {
    loopdeck::symbolPins [file join $cases loopdeck_ctrl.sym]
} -result {vdd ref lock clrb}

test loopdeck-symbol-none {a symbol without pins fails} -body {
    loopdeck::symbolPins [file join $cases loopdeck_nopins.sym]
} -returnCodes error -match glob -result {*has no pins*}

test loopdeck-symbol-missing {a missing symbol fails} -body {
    loopdeck::symbolPins [file join $cases loopdeck_none.sym]
} -returnCodes error -match glob -result {*cannot read*}

test loopdeck-top {ports go to the nets of their names, vss to ground} -body {
    loopdeck::topInstance "* top\n.subckt skilo vdd vss ref lock sdo\nx1 a b c\n.ends" {vdd ref sdo lock}
} -result {xtop vdd 0 ref lock sdo skilo}

test loopdeck-top-unknown {a port the deck does not connect fails} -body {
    loopdeck::topInstance ".subckt skilo vdd vss ref extra\n.ends" {vdd ref}
} -returnCodes error -match glob -result {*port extra*}

test loopdeck-top-none {a netlist without the top fails} -body {
    loopdeck::topInstance ".subckt other vdd vss\n.ends" {vdd}
} -returnCodes error -match glob -result {*no .subckt skilo*}

cleanupTests
