package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# second-order loop R1 C1: natural frequency (Hz), damping, -3 dB point (Hz), peaking (dB), margin (deg)
proc textbook {icp kvco n r1 c1} {
    set pi [expr {acos(-1)}]
    set wn [expr {sqrt($icp * 2 * $pi * $kvco / (2 * $pi * $n * $c1))}]
    set zeta [expr {$r1 * $c1 * $wn / 2}]
    set a [expr {1 + 2 * $zeta * $zeta}]
    set w3 [expr {$wn * sqrt($a + sqrt($a * $a + 1))}]
    set x [expr {(sqrt(1 + 8 * $zeta * $zeta) - 1) / (4 * $zeta * $zeta)}]
    set d [expr {4 * $zeta * $zeta}]
    set peak [expr {(1 + $d * $x) / ((1 - $x) ** 2 + $d * $x)}]
    set y [expr {2 * $zeta ** 2 + sqrt(4 * $zeta ** 4 + 1)}]
    return [dict create fn [expr {$wn / (2 * $pi)}] zeta $zeta bw [expr {$w3 / (2 * $pi)}] \
                peaking [expr {10 * log10($peak)}] margin [expr {atan(2 * $zeta * sqrt($y)) * 180 / $pi}]]
}

set plan {r1 12e3 c1 150e-12 c2 6e-12 r3 5e3 c3 1.2e-12}

# input in the test's own folder from a gain list, on the first-cut filter
proc planInput {name icp kvcos} {
    global plan
    set codes {}
    set code 30
    foreach kvco $kvcos {
        lappend codes [dict create code $code kvco $kvco]
        incr code
    }
    set path [file join [temporaryDirectory] linear_$name.json]
    linear::write $path $icp 30.6667 $plan $codes
    return $path
}

# textbook loop

test linear-textbook {damping 0.70: -3 dB point, peaking and margin as the second-order formulas} -body {
    set expected [textbook 400e-6 40e6 30.6667 5000 150e-12]
    set code [dict get [linear::run [file join $cases linear_textbook.json]] codes 20]
    list [format %.2f [dict get $expected zeta]] \
        [near [dict get $code bw_mhz] [expr {[dict get $expected bw] / 1e6}] 0.01] \
        [near [dict get $code peaking_db] [dict get $expected peaking] 0.01] \
        [near [dict get $code phase_margin_deg] [dict get $expected margin] 0.01]
} -result {0.70 1 1 1}

test linear-textbook-light {damping 0.35 at a quarter of the gain, same formulas} -body {
    set expected [textbook 400e-6 10e6 30.6667 5000 150e-12]
    set code [dict get [linear::run [file join $cases linear_textbook.json]] codes 21]
    list [format %.2f [dict get $expected zeta]] \
        [near [dict get $code bw_mhz] [expr {[dict get $expected bw] / 1e6}] 0.01] \
        [near [dict get $code peaking_db] [dict get $expected peaking] 0.01] \
        [near [dict get $code phase_margin_deg] [dict get $expected margin] 0.01]
} -result {0.35 1 1 1}

test linear-textbook-worst {the worst peaking and margin come from the lightly damped code} -body {
    set result [linear::run [file join $cases linear_textbook.json]]
    set light [dict get $result codes 21]
    list [expr {[dict get $result peaking_db] == [dict get $light peaking_db]}] \
        [expr {[dict get $result phase_margin_deg] == [dict get $light phase_margin_deg]}] \
        [expr {[dict get $result bw_min_mhz] == [dict get $light bw_mhz]}]
} -result {1 1 1}

# first-cut loop

test linear-plan {the first cut gives 1.09 to 1.75 MHz with about 1 dB of peaking} -body {
    set result [linear::run [file join $cases linear_plan.json]]
    list [format %.2f [dict get $result bw_min_mhz]] [format %.2f [dict get $result bw_max_mhz]] \
        [expr {abs([dict get $result peaking_db] - 1.0) < 0.2}] \
        [expr {[dict get $result phase_margin_deg] > 50}] [dict get $result unstable_codes]
} -result {1.09 1.75 1 1 0}

test linear-order {least and greatest are the same with the codes in either order} -body {
    set forward [linear::run [file join $cases linear_plan.json]]
    set reverse [linear::run [file join $cases linear_plan_reversed.json]]
    set result {}
    foreach key {bw_min_mhz bw_max_mhz peaking_db phase_margin_deg} {
        lappend result [expr {[dict get $forward $key] == [dict get $reverse $key]}]
    }
    lappend result [expr {[dict get $forward bw_min_mhz] == [dict get $forward codes 30 bw_mhz]}]
    lappend result [expr {[dict get $forward bw_max_mhz] == [dict get $forward codes 32 bw_mhz]}]
} -result {1 1 1 1 1 1}

test linear-order-peaking {the worst peaking is found first or last} -body {
    set first [linear::run [planInput first 400e-6 {10e6 40e6}]]
    set last [linear::run [planInput last 400e-6 {40e6 10e6}]]
    list [expr {[dict get $first peaking_db] == [dict get $first codes 30 peaking_db]}] \
        [expr {[dict get $last peaking_db] == [dict get $last codes 31 peaking_db]}] \
        [expr {[dict get $first peaking_db] == [dict get $last peaking_db]}] \
        [expr {[dict get $first peaking_db] > [dict get $first codes 31 peaking_db] + 0.5}]
} -result {1 1 1 1}

# factor of 2

test linear-double-icp {twice the pump current widens the loop by more than a quarter} -body {
    set single [linear::run [planInput single 400e-6 {40e6}]]
    set double [linear::run [planInput double 800e-6 {40e6}]]
    set ratio [expr {[dict get $double bw_max_mhz] / [dict get $single bw_max_mhz]}]
    expr {$ratio > 1.25 && $ratio < 2.5}
} -result 1

test linear-half-kvco {half the gain narrows the loop by more than a fifth} -body {
    set single [linear::run [planInput full 400e-6 {40e6}]]
    set half [linear::run [planInput half 400e-6 {20e6}]]
    set ratio [expr {[dict get $half bw_max_mhz] / [dict get $single bw_max_mhz]}]
    expr {$ratio > 0.4 && $ratio < 0.8}
} -result 1

test linear-load {varactor load on vctrl costs phase margin} -body {
    set path [file join [temporaryDirectory] linear_load.json]
    linear::write $path 400e-6 30.6667 $plan [list {code 30 kvco 40e6} {code 31 kvco 40e6 cload 1e-12}]
    set result [linear::run $path]
    expr {[dict get $result codes 31 phase_margin_deg] < [dict get $result codes 30 phase_margin_deg] - 3}
} -result 1


# filter values from port admittances

# admittance g b of R1 C1 in parallel with C2 at f
proc admittance {f r1 c1 c2} {
    set w [expr {2 * acos(-1) * $f}]
    set x [expr {$w * $r1 * $c1}]
    list $f [expr {$w * $x * $c1 / (1 + $x * $x)}] [expr {$w * $c2 + $w * $c1 / (1 + $x * $x)}]
}

test linear-filter-values {R1 C1 C2 come back from the admittance at two frequencies} -body {
    set values [model::solveFilter [admittance 1e3 12e3 150e-12 6e-12] [admittance 1e5 12e3 150e-12 6e-12]]
    list [near [dict get $values r1] 12e3 1e-6] [near [dict get $values c1] 150e-12 1e-6] \
        [near [dict get $values c2] 6e-12 1e-6]
} -result {1 1 1}

test linear-filter-corner {values 14 % and 11.5 % high come back as such} -body {
    set values [model::solveFilter [admittance 1e3 13680 167.25e-12 6.69e-12] [admittance 1e5 13680 167.25e-12 6.69e-12]]
    list [format %.0f [dict get $values r1]] [format %.2f [expr {1e12 * [dict get $values c1]}]] \
        [format %.3f [expr {1e12 * [dict get $values c2]}]]
} -result {13680 167.25 6.690}

test linear-filter-garbled {an admittance with no real part fails} -body {
    model::solveFilter {1e3 0 1e-6} {1e5 0 1e-4}
} -returnCodes error -match glob -result {*the filter gives no capacitance*}

# gain where a code locks

# LO points of a quadratic curve over the window levels
proc curve {f0 slope curvature} {
    set points {}
    foreach v {0.5 0.675 0.85 1.025 1.2} {
        lappend points $v [expr {$f0 + $slope * ($v - 0.85) + $curvature * ($v - 0.85) ** 2}]
    }
    return $points
}

test linear-code-gain {vctrl and gain where a code meets the target} -body {
    set gain [model::codeGain [curve 1470e6 19e6 2e6] 1472e6]
    set v [dict get $gain vctrl]
    list [near [expr {19e6 * ($v - 0.85) + 2e6 * ($v - 0.85) ** 2}] 2e6 1e-6] \
        [near [dict get $gain gain] [expr {19e6 + 4e6 * ($v - 0.85)}] 1e-6] \
        [format %.3f [expr {[dict get $gain low] / 1e6}]] [format %.3f [expr {[dict get $gain high] / 1e6}]]
} -result {1 1 1463.595 1476.895}

test linear-code-gain-ends {a code short of the target takes the window end nearest it} -body {
    set high [model::codeGain [curve 1470e6 19e6 2e6] 1490e6]
    set low [model::codeGain [curve 1470e6 19e6 2e6] 1450e6]
    list [dict get $high vctrl] [format %.3f [expr {[dict get $high gain] / 1e6}]] \
        [dict get $low vctrl] [format %.3f [expr {[dict get $low gain] / 1e6}]]
} -result {1.2 20.400 0.5 17.600}

test linear-code-gain-short {two points give no gain curve} -body {
    model::codeGain {0.5 1460e6 1.2 1480e6} 1472e6
} -returnCodes error -match glob -result {*give no gain curve*}

# the band search's keep rule, on a bank of 4 MHz codes at the hold point (1600 - 4 code MHz)

proc centres {codes} {
    set result {}
    foreach code $codes {
        dict set result $code [expr {1600e6 - 4e6 * $code}]
    }
    return $result
}

test linear-channel-word {1452 and 1472 MHz give the reset word and its neighbour} -body {
    list [model::channelWord 1452e6] [model::channelWord 1472e6] [model::channelWord 1536e6]
} -result {{15 131072} {15 349525} {16 0}}

test linear-search-nearest {1472 MHz ends on code 32 whichever way the count rounds} -body {
    model::searchCodes [centres {28 29 30 31 32 33 34 35 36}] 15 349525
} -result {32 32}

# 1473.9 MHz: code 32 is nearest at the hold point (1.9 MHz low against 2.1 high), but its count
# 1046.76 rounds down to 1046, below the target 1048.11 less 1.5, so the search keeps 31; a window
# whose count rounds up to 1047 keeps 32.
test linear-search-not-nearest {a channel where the search's code is not the nearest} -body {
    lassign [model::channelWord 1473.9e6] nint frac
    model::searchCodes [centres {28 29 30 31 32 33 34 35 36}] $nint $frac
} -result {31 32}

test linear-search-not-nearest-order {the same channel with the codes given in the other order} -body {
    lassign [model::channelWord 1473.9e6] nint frac
    model::searchCodes [centres {36 35 34 33 32 31 30 29 28}] $nint $frac
} -result {31 32}

test linear-search-rounding {rounding each count down keeps fewer bits than rounding up} -body {
    set centres [centres {28 29 30 31 32 33 34 35 36}]
    list [model::searchKeeps $centres 32 15 [lindex [model::channelWord 1473.9e6] 1] floor] \
        [model::searchKeeps $centres 32 15 [lindex [model::channelWord 1473.9e6] 1] ceil] \
        [model::searchKeeps $centres 20 15 0 floor] [model::searchKeeps $centres 50 15 0 ceil]
} -result {0 1 1 0}

test linear-search-gap {a visited code inside the measured ones without a frequency fails} -body {
    model::searchCodes [centres {28 29 30 31 33 34 35 36}] 15 349525
} -returnCodes error -match glob -result {*visits code 32*}

test linear-search-garbled {a frequency that is not a number fails} -body {
    model::searchCodes {31 1476e6 32 fast} 15 349525
} -returnCodes error -match glob -result {*code '32' at 'fast'*}

test linear-search-word {a frac of 2^20 is no word} -body {
    model::searchCodes [centres {31 32}] 15 [expr {1 << 20}]
} -returnCodes error -match glob -result {*needs a word*}

# walk over the bank, on a synthetic bank of 4 MHz codes and 10 MHz/V at the LO

rename model::startVco model::startVcoSaved
rename model::collectVco model::collectVcoSaved
proc model::startVco {workDir header netlist vdd code levels args} {
    lappend ::visited $code
    dict create code $code levels $levels
}
proc model::collectVco {handle} {
    set code [dict get $handle code]
    set table {}
    foreach v [dict get $handle levels] {
        lappend table $code $v [expr {1600e6 - 4e6 * $code + 10e6 * ($v - 0.85)}]
    }
    dict create table $table figures [dict create vco_$code {points 1 cpu_s 1}]
}

test linear-band {codes 27 to 37 overlap the channels, and each walk stops at the code beyond} -body {
    set ::visited {}
    set band [model::bandGains [temporaryDirectory] header netlist 1.8 {preset 32} 1472e6]
    list [dict keys [dict get $band codes]] [lsort -integer $::visited] \
        [format %.4f [dict get $band codes 30 vctrl]] [format %.1f [expr {[dict get $band codes 30 gain] / 1e6}]]
} -result {{32 31 30 29 28 27 33 34 35 36 37} {26 27 28 29 30 31 32 33 34 35 36 37 38} 0.5000 10.0}

test linear-band-edge {a preset at code 62 walks up to 63 and stops there} -setup {
    rename model::collectVco model::collectVcoPlain
    proc model::collectVco {handle} {
        set code [dict get $handle code]
        set table {}
        foreach v [dict get $handle levels] {
            lappend table $code $v [expr {1600e6 - 4e6 * ($code - 30) + 10e6 * ($v - 0.85)}]
        }
        dict create table $table figures [dict create vco_$code {points 1 cpu_s 1}]
    }
} -body {
    set ::visited {}
    set band [model::bandGains [temporaryDirectory] header netlist 1.8 {preset 62} 1472e6]
    list [lsort -integer [dict keys [dict get $band codes]]] [lsort -integer $::visited]
} -cleanup {
    rename model::collectVco {}
    rename model::collectVcoPlain model::collectVco
} -result {{57 58 59 60 61 62 63} {56 57 58 59 60 61 62 63}}

# Codes 26 and 38 are the first wholly above and below the channels (26 from 1489 to 1496 MHz).
test linear-predict-beyond {the line through two measured codes finds the codes beyond} -body {
    set points {}
    foreach code {30 31} {
        dict set points $code [list 0.5 [expr {1600e6 - 4e6 * $code - 3.5e6}] 0.85 [expr {1600e6 - 4e6 * $code}] \
                                   1.2 [expr {1600e6 - 4e6 * $code + 3.5e6}]]
    }
    lmap {code direction} {27 -1 26 -1 25 -1 37 1 38 1 29 1} {
        model::predictBeyond $points $code $direction 1472e6
    }
} -result {0 1 1 0 1 0}

# The same bank 2.5 MHz higher: code 27 reaches 1491 MHz, inside the channels by a quarter of a step.
test linear-predict-beyond-near {a code inside by less than half a step counts as beyond} -body {
    set points {}
    foreach code {30 31} {
        dict set points $code [list 0.5 [expr {1602.5e6 - 4e6 * $code - 3.5e6}] 0.85 [expr {1602.5e6 - 4e6 * $code}] \
                                   1.2 [expr {1602.5e6 - 4e6 * $code + 3.5e6}]]
    }
    lmap {code direction} {28 -1 27 -1 37 1 39 1} {
        model::predictBeyond $points $code $direction 1472e6
    }
} -result {0 1 0 1}

test linear-predict-beyond-one {one measured code gives no guess} -body {
    model::predictBeyond {30 {0.5 1476.5e6 0.85 1480e6 1.2 1483.5e6}} 20 -1 1472e6
} -result 0

# Codes 28 and below jump 8 MHz up, so the line from 29 and 30 takes 28 for a code inside the
# channels and the round runs on to 27. Codes 38 and above jump 4 MHz up, so the line from 36 and 37
# takes 38 for the code beyond, the walk needs one more round, and the level line from 37 and 38
# then runs it past 39 to 40.
test linear-band-wrong-guess {a wrong guess costs a code or a round, never a missed code} -setup {
    rename model::collectVco model::collectVcoPlain
    proc model::collectVco {handle} {
        set code [dict get $handle code]
        set shift [expr {$code <= 28 ? 8e6 : ($code >= 38 ? 4e6 : 0.0)}]
        set table {}
        foreach v [dict get $handle levels] {
            lappend table $code $v [expr {1600e6 + $shift - 4e6 * $code + 10e6 * ($v - 0.85)}]
        }
        dict create table $table figures [dict create vco_$code {points 1 cpu_s 1}]
    }
} -body {
    set ::visited {}
    set band [model::bandGains [temporaryDirectory] header netlist 1.8 {preset 32} 1472e6]
    list [lsort -integer [dict keys [dict get $band codes]]] $::visited
} -cleanup {
    rename model::collectVco {}
    rename model::collectVcoPlain model::collectVco
} -result {{29 30 31 32 33 34 35 36 37 38} {32 31 33 34 30 29 35 36 28 27 37 38 39 40}}

rename model::filterValues model::filterValuesSaved
proc model::filterValues {workDir header netlist loads} {
    set load {}
    foreach {code vctrl} $loads {
        dict set load $code 0.0
    }
    dict merge $::plan [dict create load $load figures {cpu_s 1}]
}

test linear-loop-figures {a bank of equal gains gives one bandwidth at every code and channel} -body {
    set fit {preset 32 sources {vco pump divider} pump {iup 400e-6 sup 0.0 cap {0.3 0.0 1.5 0.0}}}
    set result [model::loopFigures [temporaryDirectory] header netlist 1.8 $fit]
    set single [linear::run [planInput single 400e-6 {20e6}]]
    set served [dict get $result served]
    list [expr {[dict get $result bw_min_mhz] == [dict get $single bw_min_mhz]}] \
        [expr {[dict get $result bw_max_mhz] == [dict get $single bw_max_mhz]}] \
        [expr {[dict get $served bw_min_mhz] == [dict get $single bw_min_mhz]}] \
        [dict size [dict get $served channels]] [dict get $served channels 1472 code] \
        [dict get $served channels 1472 vctrl] [dict get $served channels 1492 code] [dict get $served channels 1452 code]
} -result {1 1 1 41 32 0.8500 27 37}

# 1474 MHz: code 31 at 0.65 V, and code 32 at 1.05 V where the window's count rounds up. The
# extremes are 1469 MHz on code 32 (0.55 V) and 1463 MHz on code 35 (1.15 V), both neighbours.
test linear-loop-neighbour {a channel judged at the search's code and its neighbour} -body {
    set fit {preset 32 sources {vco pump divider} pump {iup 400e-6 sup 0.0 cap {0.3 0.0 1.5 0.0}}}
    set served [dict get [model::loopFigures [temporaryDirectory] header netlist 1.8 $fit] served]
    list [dict get $served channels 1474 code] [dict get $served channels 1474 vctrl] \
        [dict get $served channels 1474 neighbour code] [dict get $served channels 1474 neighbour vctrl] \
        [dict exists $served channels 1472 neighbour] [dict get $served vctrl_min_v] [dict get $served vctrl_max_v]
} -result {31 0.6500 32 1.0500 0 0.5500 1.1500}

test linear-loop-first-cut {a fit without a measured pump is refused} -body {
    model::loopFigures [temporaryDirectory] header netlist 1.8 {preset 32 sources {vco divider}}
} -returnCodes error -match glob -result {*first-cut pump*}

rename model::filterValues {}
rename model::filterValuesSaved model::filterValues
rename model::startVco {}
rename model::startVcoSaved model::startVco
rename model::collectVco {}
rename model::collectVcoSaved model::collectVco

# bad inputs

test linear-missing {a missing input fails} -body {
    linear::run [file join $cases linear_nothing_here.json]
} -returnCodes error -match glob -result {*cannot read*}

test linear-garbled {a garbled input fails} -body {
    linear::run [file join $cases linear_garbled.json]
} -returnCodes error -match glob -result {*cannot read*}

test linear-no-filter {an input without the filter fails} -body {
    linear::run [file join $cases linear_no_filter.json]
} -returnCodes error -match glob -result {*has no filter*}

test linear-bad-gain {a negative gain fails} -body {
    linear::run [file join $cases linear_bad_gain.json]
} -returnCodes error -match glob -result {*kvco of code 31*}

test linear-write-nan {a value that is not a number is refused when the input is written} -body {
    linear::write [file join [temporaryDirectory] linear_nan.json] 400e-6 30.6667 $plan [list {code 30 kvco NaN}]
} -returnCodes error -match glob -result {*kvco is 'NaN'*}

test linear-write-filter {a filter without R3 is refused when the input is written} -body {
    linear::write [file join [temporaryDirectory] linear_short.json] 400e-6 30.6667 {r1 1 c1 1 c2 1 c3 1} [list {code 30 kvco 1e6}]
} -returnCodes error -match glob -result {*no r3*}

file delete {*}[glob -nocomplain -directory [temporaryDirectory] linear_*.json] [file join [temporaryDirectory] linear.json]
test linear-node-load {2 pF of pump capacitance on node A reads as 2 pF more C2, and moves the bandwidth} -body {
    set path [file join [temporaryDirectory] linear_node.json]
    linear::write $path 400e-6 30.6667 $plan [list [dict create code 30 kvco 30e6 cnode 2e-12]]
    set loaded [linear::run $path]
    set wider [dict merge $plan [dict create c2 [expr {[dict get $plan c2] + 2e-12}]]]
    set path [file join [temporaryDirectory] linear_c2.json]
    linear::write $path 400e-6 30.6667 $wider [list [dict create code 30 kvco 30e6]]
    set direct [linear::run $path]
    set bare [linear::run [planInput bare 400e-6 {30e6}]]
    list [expr {[dict get $loaded bw_min_mhz] == [dict get $direct bw_min_mhz]}] \
        [expr {[dict get $loaded peaking_db] == [dict get $direct peaking_db]}] \
        [expr {[dict get $loaded bw_min_mhz] != [dict get $bare bw_min_mhz]}]
} -cleanup {
    foreach name {linear_node.json linear_c2.json linear_bare.json} {
        file delete [file join [temporaryDirectory] $name]
    }
} -result {1 1 1}

test linear-node-load-missing {a pump fit without its capacitance fails} -body {
    model::nodeLoad {iup 400e-6} 0.85
} -returnCodes error -result {model: the pump's fit has no output capacitance}

cleanupTests
