package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib wave.tcl]
source [file join $here .. scripts lib vco.tcl]
set cases [file join $here cases]
set post [file join $here .. scripts vco_post.tcl]

# A sine of frequency f (Hz) sampled 20 times a cycle for the given number of cycles
proc sine {frequency cycles {phase 0.3}} {
    set times {}
    set values {}
    set step [expr {1.0 / $frequency / 20}]
    for {set k 0} {$k <= 20 * $cycles} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

# A band of 64 codes: 3000 MHz at code 0 and the low tune, 8 MHz a code, gain as given
proc band {gain} {
    set table {}
    for {set code 0} {$code < 64} {incr code} {
        set low [expr {3000.0 - 8 * $code}]
        dict set table $code [list $low [expr {$low + 0.7 * [apply $gain $code]}]]
    }
    return $table
}

# The bench's run files for a band, with a constant current
proc write_runs {folder gain {skip {}}} {
    file mkdir $folder
    foreach {code millivolts} [concat [runs] {32 750 32 950}] {
        if {"$code $millivolts" eq $skip} {
            continue
        }
        set megahertz [expr {3000.0 - 8 * $code + ($millivolts / 1000.0 - 0.5) * [apply $gain $code]}]
        lassign [sine [expr {$megahertz * 1e6}] 20] times values
        set channel [open [file join $folder vco_${code}_$millivolts.txt] w]
        puts $channel "time tank current"
        foreach time $times value $values {
            puts $channel "$time $value 0.004"
        }
        close $channel
    }
}

proc runs {} {
    set result {}
    for {set code 0} {$code < 64} {incr code} {
        lappend result $code 500 $code 1200
    }
    return $result
}

proc run_post {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

set flat {{code} {expr {40.0}}}
set uneven {{code} {expr {$code == 10 ? 44.0 : ($code == 50 ? 38.0 : 40.0)}}}

# Frequency

test vco-frequency-sine {a 3 GHz sine reads 3 GHz} -body {
    lassign [sine 3e9 20] times values
    format %.3f [expr {[vco::frequency $times $values] / 1e6}]
} -result 3000.000

test vco-frequency-inverted {an inverted sine has the same frequency} -body {
    lassign [sine 2.5e9 20] times values
    set inverted {}
    foreach value $values {
        lappend inverted [expr {-$value}]
    }
    format %.3f [expr {[vco::frequency $times $inverted] / 1e6}]
} -result 2500.000

test vco-frequency-too-short {two crossings give no frequency} -body {
    lassign [sine 1e9 1.5] times values
    vco::frequency $times $values
} -returnCodes error -match glob -result {*too few*}

test vco-frequency-nan {a NaN in the signal fails} -body {
    vco::frequency {0 1 2 3 4 5 6} {-1 1 nan -1 1 -1 1}
} -returnCodes error -match glob -result {*NaN*}

# A ring whose swing grows from 0.1 to 1 over the first rise seconds at 2.9 GHz and runs at
# 3 GHz from 0.8 of rise on, 50 samples a cycle up to length seconds
proc growing {rise length} {
    set times {}
    set values {}
    set step [expr {1.0 / 3e9 / 50}]
    set phase 0.0
    for {set k 0} {$k * $step <= $length} {incr k} {
        set time [expr {$k * $step}]
        set frequency [expr {$time < 0.8 * $rise ? 2.9e9 : 3e9}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $step}]
        set swing [expr {$time < $rise ? 0.1 + 0.9 * $time / $rise : 1.0}]
        lappend times $time
        lappend values [expr {$swing * sin($phase)}]
    }
    return [list $times $values]
}

test vco-settled-frequency {the frequency is read once the swing has settled} -body {
    lassign [growing 3e-9 8e-9] times values
    lassign [vco::settledFrequency $times $values] frequency settle
    list [format %.1f [expr {$frequency / 1e6}]] [expr {$settle > 2.8e-9 && $settle < 3.0e-9}] \
        [expr {[vco::frequency $times $values] < 2995e6}]
} -result {3000.0 1 1}

test vco-settled-growing {a swing still growing at the end of the run fails} -body {
    lassign [growing 8e-9 7.5e-9] times values
    vco::settledFrequency $times $values
} -returnCodes error -match glob -result {*not settled*}

test vco-settled-short {a swing settled for less than 2 ns fails} -body {
    lassign [growing 1e-9 8e-9] times values
    set dipped {}
    foreach time $times value $values {
        lappend dipped [expr {$time > 6.4e-9 && $time < 6.6e-9 ? 0.93 * $value : $value}]
    }
    vco::settledFrequency $times $dipped
} -returnCodes error -match glob -result {*of settled swing*}

# Overlap of two codes

test vco-overlap-known {20 MHz shared by two 30 MHz spans is two thirds} -body {
    format %.2f [vco::overlap {2900 2930} {2890 2920}]
} -result 66.67

test vco-overlap-smaller-span {the share is of the smaller span, in either order} -body {
    list [format %.2f [vco::overlap {2900 2940} {2890 2920}]] \
         [format %.2f [vco::overlap {2890 2920} {2900 2940}]]
} -result {66.67 66.67}

test vco-overlap-gap {a gap between codes is a negative overlap} -body {
    format %.2f [vco::overlap {2900 2930} {2860 2890}]
} -result -33.33

test vco-overlap-swapped-endpoint {a range with its endpoints swapped shows as no overlap} -body {
    list [format %.2f [vco::overlap {2900 2930} {2920 2890}]] \
         [format %.2f [vco::overlap {2920 2890} {2900 2930}]]
} -result {-100.00 -100.00}

test vco-overlap-garbled {a range of one frequency fails} -body {
    vco::overlap {2900} {2890 2920}
} -returnCodes error -match glob -result {*two frequencies*}

# Over the band

test vco-overlap-min-flat {8 MHz steps under 28 MHz spans overlap by 20 of 28} -body {
    format %.2f [vco::overlap_min [band $flat]]
} -result 71.43

test vco-overlap-min-worst {the least pair is found wherever it is} -body {
    set table [band $flat]
    dict set table 40 {2685 2713}
    set first [vco::overlap_min $table]
    set table [band $flat]
    dict set table 41 {2666 2694}
    list [format %.2f $first] [format %.2f [vco::overlap_min $table]]
} -result {53.57 50.00}

test vco-overlap-min-missing {a missing code fails} -body {
    set table [band $flat]
    dict unset table 17
    vco::overlap_min $table
} -returnCodes error -match glob -result {*code 17 is missing*}

test vco-overlap-min-garbled {a code with a non-number fails} -body {
    set table [band $flat]
    dict set table 5 {2960 nan?}
    vco::overlap_min $table
} -returnCodes error -match glob -result {*non-number*}

# Gain and its spread

test vco-gains {gains come back per code in MHz/V} -body {
    set gains [vco::gains [band $uneven]]
    list [llength $gains] [format %.1f [lindex $gains 0]] [format %.1f [lindex $gains 10]] [format %.1f [lindex $gains 50]]
} -result {64 40.0 44.0 38.0}

test vco-spread-known {30, 40 and 50 spread by half of 20 over 40} -body {
    format %.2f [vco::spread {30 40 50}]
} -result 25.00

test vco-spread-orders {the extremes are found in either order} -body {
    list [format %.2f [vco::spread {50 30 34}]] [format %.2f [vco::spread {34 30 50}]]
} -result {26.32 26.32}

test vco-spread-negative {a negative mean gain fails} -body {
    vco::spread {-30 -40}
} -returnCodes error -match glob -result {*not positive*}

test vco-code-step {a higher code is lower by 8 MHz} -body {
    format %.3f [vco::code_step [band $flat]]
} -result 8.000

# The post script on written runs

test vco-post-figures {every figure of a known band} -setup {
    set folder [makeDirectory vco_known]
    write_runs $folder $uneven
} -body {
    lassign [run_post $folder] code output
    list $code \
        [format %.2f [figure $output f_low_mhz]] \
        [format %.2f [figure $output f_high_mhz]] \
        [format %.2f [figure $output overlap_min_pct]] \
        [format %.2f [figure $output kvco_spread_pct]] \
        [format %.2f [figure $output kvco_mid_mhz_per_v]] \
        [format %.3f [figure $output code_step_mhz]] \
        [format %.2f [figure $output supply_ma]]
} -cleanup {
    removeDirectory vco_known
} -result {0 2496.00 3028.00 69.92 7.49 40.00 8.000 4.00}

test vco-post-missing {a missing run fails} -setup {
    set folder [makeDirectory vco_missing]
    write_runs $folder $flat {40 1200}
} -body {
    lassign [run_post $folder] code output
    list $code [string match {*vco_40_1200.txt*} $output]
} -cleanup {
    removeDirectory vco_missing
} -result {1 1}

test vco-post-garbled {a garbled run fails} -setup {
    set folder [makeDirectory vco_garbled]
    write_runs $folder $flat
    file copy -force [file join $cases vco_garbled.txt] [file join $folder vco_7_500.txt]
} -body {
    lassign [run_post $folder] code output
    list $code [string match {*non-number*} $output]
} -cleanup {
    removeDirectory vco_garbled
} -result {1 1}

test vco-post-nan {a run with a NaN in it fails} -setup {
    set folder [makeDirectory vco_nan]
    write_runs $folder $flat
    file copy -force [file join $cases vco_nan.txt] [file join $folder vco_63_500.txt]
} -body {
    lassign [run_post $folder] code output
    list $code [string match {*vco_63_500*} $output]
} -cleanup {
    removeDirectory vco_nan
} -result {1 1}

test vco-post-unsettled {a run whose swing has not settled fails} -setup {
    set folder [makeDirectory vco_unsettled]
    write_runs $folder $flat
    lassign [growing 8e-9 7.5e-9] times values
    set channel [open [file join $folder vco_63_500.txt] w]
    puts $channel "time tank current"
    foreach time $times value $values {
        puts $channel "$time $value 0.004"
    }
    close $channel
} -body {
    lassign [run_post $folder] code output
    list $code [string match {*vco_63_500*not settled*} $output]
} -cleanup {
    removeDirectory vco_unsettled
} -result {1 1}

test vco-post-no-folder {no run folder fails} -body {
    lindex [run_post [file join [temporaryDirectory] vco_nowhere]] 0
} -result 1

# deck of a code range

set deckText "vco bench title\n.csparam high={vdd}\n.csparam first=0\n.csparam final=63\n.end"

test vco-part-deck {a range sets first and final and includes the models and cells after the title} -body {
    split [vco::partDeck $deckText /h/header.spice /h/cells.spice 16 31] \n
} -result {{vco bench title} {.include /h/header.spice} {.include /h/cells.spice} {.csparam high={vdd}} {.csparam first=16} {.csparam final=31} .end}

test vco-part-deck-reversed {a range given high to low fails} -body {
    vco::partDeck $deckText h n 31 16
} -returnCodes error -match glob -result {*is empty*}

test vco-part-deck-outside {a code beyond the bank fails} -body {
    vco::partDeck $deckText h n 0 64
} -returnCodes error -match glob -result {*not '64'*}

test vco-part-deck-no-default {a deck without the default range fails} -body {
    vco::partDeck "title\n.csparam first=0\n.end" h n 0 15
} -returnCodes error -match glob -result {*no default .csparam final*}

test vco-part-deck-nodesets {the nodesets follow the models and cells} -body {
    lrange [split [vco::partDeck $deckText h n 0 15 {{.nodeset v(a)=1} {.nodeset v(b)=2}}] \n] 0 4
} -result {{vco bench title} {.include h} {.include n} {.nodeset v(a)=1} {.nodeset v(b)=2}}

# seed operating point

set benchText "vco bench title\nV1 a 0 1\n.control\ntran 6p 30n\n.endc\n.end\n"

test vco-seed-deck {the control block becomes one operating point printed between marks} -body {
    split [vco::seedDeck $benchText h n] \n
} -result {{vco bench title} {.include h} {.include n} {V1 a 0 1} .control {option klu} op {echo seed begin} {print all} {echo seed end} .endc .end}

test vco-seed-deck-no-control {a deck without a control block fails} -body {
    vco::seedDeck "title\nV1 a 0 1\n.end\n" h n
} -returnCodes error -match glob -result {*no .control block*}

set seedLog "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
seed begin
b0 = 0.0000000000e+00
ct = 7.0720697072e-01
vdd#branch = -5.9186800000e-03
xvco.gp = 1.4964273851e+00
xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt#body = 1.2e-03
seed end
"

test vco-nodesets {node voltages become nodesets, branch currents and internal nodes are left out} -body {
    vco::nodesets $seedLog
} -result {{.nodeset v(b0)=0.0000000000e+00} {.nodeset v(ct)=7.0720697072e-01} {.nodeset v(xvco.gp)=1.4964273851e+00}}

test vco-nodesets-missing {a log without the marks fails} -body {
    vco::nodesets "Error: no such vector\n"
} -returnCodes error -match glob -result {*no node voltages*}

test vco-nodesets-empty {marks with nothing between fail} -body {
    vco::nodesets "seed begin\nvdd#branch = 1e-3\nseed end\n"
} -returnCodes error -match glob -result {*no node voltages*}

test vco-nodesets-garbled {a line that is no node voltage fails} -body {
    vco::nodesets "seed begin\nct = 0.7\nvreg = nan\nseed end\n"
} -returnCodes error -match glob -result {*'vreg = nan'*}

# Runs at most a few at once

namespace eval model {}

# Stand-ins for the ngspice runs: a launch writes its exit code at once and counts the
# runs under way, and a finish fails for a run named bad
proc model::launch {workDir name text} {
    incr ::started
    incr ::underway
    set ::most [expr {max($::most, $::underway)}]
    set channel [open [file join $workDir $name.rc] w]
    puts $channel 0
    close $channel
    return [dict create workDir $workDir name $name pid 0]
}

proc model::finish {handle} {
    incr ::underway -1
    lappend ::finished [dict get $handle name]
    if {[dict get $handle name] eq "bad"} {
        error "ngspice failed on bad"
    }
}

proc pool {jobs limit} {
    set ::started 0
    set ::underway 0
    set ::most 0
    set ::finished {}
    set folder [makeDirectory vco_pool]
    set code [catch {vco::runAll $folder $jobs $limit} message]
    removeDirectory vco_pool
    return [list $code $message $::started $::most [lsort $::finished]]
}

test vco-run-all-limit {five runs under a limit of two run two at a time and all end} -body {
    pool {a 1 b 2 c 3 d 4 e 5} 2
} -result {0 {} 5 2 {a b c d e}}

test vco-run-all-failure {a failed run stops the launches and fails} -body {
    lrange [pool {a 1 bad 2 c 3 d 4} 1] 0 2
} -result {1 {ngspice failed on bad} 2}

test vco-run-all-no-limit {a limit under one fails} -body {
    vco::runAll [temporaryDirectory] {a 1} 0
} -returnCodes error -match glob -result {*no limit*}

test vco-run-all-odd {a name without a deck fails} -body {
    vco::runAll [temporaryDirectory] {a 1 b} 2
} -returnCodes error -match glob -result {*deck for every name*}

cleanupTests
