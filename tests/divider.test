package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib wave.tcl]
source [file join $here .. scripts lib divider.tcl]
set cases [file join $here cases]

# Clock edges every period from start, count of them
proc clockEdges {start period count} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$start + $i * $period}]
    }
    return $edges
}

# Divider edges a fixed delay after the clock edges that end each ratio
proc dividerEdges {start period delay ratios} {
    set edge 0
    set edges [list [expr {$start + $delay}]]
    foreach ratio $ratios {
        incr edge $ratio
        lappend edges [expr {$start + $edge * $period + $delay}]
    }
    return $edges
}

set period 0.67e-9
set ck [clockEdges 1e-9 $period 200]

test divider-counts-known {clock edges in each period of a known sequence} -body {
    divider::counts $ck [dividerEdges 1e-9 $period 0.4e-9 {12 19 15}]
} -result {12 19 15}

test divider-right {every period as asked gives no error} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12 13 19 16}] {12 13 19 16}
} -result 0

test divider-planted {one planted wrong period is caught} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12 13 18 16}] {12 13 19 16}
} -result 1

test divider-order-ab {unequal periods in one order} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12 19}] {19 12}
} -result 2

test divider-order-ba {the same periods in the other order} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {19 12}] {12 19}
} -result 2

test divider-off-by-one {a period one clock long or short is wrong} -body {
    list [divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {15}] {14}] \
        [divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {15}] {16}]
} -result {1 1}

test divider-clock-halved {a clock at half the rate halves the counts} -body {
    set slow [clockEdges 1e-9 [expr {2 * $period}] 100]
    divider::errors $slow [dividerEdges 1e-9 $period 0.4e-9 {12 14 16}] {12 14 16}
} -result 3

test divider-delay-near-edge {a divider delay just short of a clock period still counts right} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.66e-9 {12 17}] {12 17}
} -result 0

test divider-missing-periods {asked periods that never end are wrong} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12}] {12 13 14}
} -result 2

test divider-no-divider-edges {no divider edge leaves every asked period wrong} -body {
    divider::errors $ck {} {12 13}
} -result 2

test divider-extra-periods {periods beyond the asked list are not judged} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12 13 11}] {12 13}
} -result 0

test divider-no-clock {a missing clock record fails} -body {
    divider::errors {} {1e-9 2e-9} {12}
} -returnCodes error -match glob -result {*no clock edges*}

test divider-garbled-edge {a non-number edge fails} -body {
    divider::errors {1e-9 2e-9 x3e-9} {1.5e-9 2.5e-9} {1}
} -returnCodes error -match glob -result {*not a number*}

test divider-unordered {edges out of order fail} -body {
    divider::errors $ck {3e-9 2e-9} {1}
} -returnCodes error -match glob -result {*ascending*}

test divider-no-asked {an empty asked list fails} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12}] {}
} -returnCodes error -match glob -result {*no asked ratios*}

test divider-garbled-asked {a ratio that is not a positive integer fails} -body {
    divider::errors $ck [dividerEdges 1e-9 $period 0.4e-9 {12}] {12.5}
} -returnCodes error -match glob -result {*positive integer*}

test divider-short-clock {a clock record that stops before the divider fails} -body {
    divider::errors [lrange $ck 0 20] [dividerEdges 1e-9 $period 0.4e-9 {12 13}] {12 13}
} -returnCodes error -match glob -result {*does not span*}

test divider-wave-file {a written waveform with periods 3 and 4} -body {
    set data [wave::read [file join $cases divider_wave.txt]]
    set times [dict get $data time]
    set ckRises [wave::crossings $times [dict get $data v(ck)] 0.9 rise]
    set fdivRises [wave::crossings $times [dict get $data v(fdiv)] 0.9 rise]
    list [divider::counts $ckRises $fdivRises] \
        [divider::errors $ckRises $fdivRises {3 4}] \
        [divider::errors $ckRises $fdivRises {4 3}]
} -result {{3 4} 0 2}

test divider-coincident {a clock edge at a divider edge ends that period} -body {
    divider::counts $ck [dividerEdges 1e-9 $period 0 {12 16}]
} -result {12 16}

test divider-wave-garbled {a garbled waveform file fails} -body {
    wave::read [file join $cases divider_garbled.txt]
} -returnCodes error -match glob -result {*non-number*}

test divider-ratio {4m + a from levels, MSB first} -body {
    list [divider::ratio {0 1.8 0 0} {1.8 1.8} 0.9] [divider::ratio {0 0 1.8 1.8} {0 0} 0.9] \
        [divider::ratio {0 0 1.8 1.8} {0 1.8} 0.9] [divider::ratio {0 0 1.8 1.8} {1.8 0} 0.9]
} -result {19 12 13 14}

# A bench record as the mmd deck writes it: ck at 1492 MHz (or rate), fdiv 0.3 ck periods after
# the ck edge that ends each period, and words that change 0.3 ns after each fdiv edge.
# The word seen before fdiv edge k sets period k. Period number wrong, if any, runs one
# ck period long. rstb rises at release; with swapped set, rstb first falls at 0.2 ns and
# fdiv starts high and falls 0.1 ns after the release, so only the rising edges give the answer.
# The prescaler output pre rises lead before each fdiv edge and once more four ck periods
# earlier; with an empty lead the record has no pre column.
proc benchRecord {path ratios {wrong -1} {release 0.5e-9} {swapped 0} {lead 0.2e-9} {rate 1492e6}} {
    set period [expr {1.0 / $rate}]
    set ramp 20e-12
    set first [expr {1e-9 + 0.3 * $period}]
    set fdivEdges [list $first]
    set index 0
    foreach ratio $ratios {
        if {$index == $wrong} {
            incr ratio
        }
        lappend fdivEdges [expr {[lindex $fdivEdges end] + $ratio * $period}]
        incr index
    }
    set stop [expr {[lindex $fdivEdges end] + 5 * $period}]
    set channel [open $path w]
    set header "time v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0)"
    if {$lead ne ""} {
        append header " v(xmmd.pre)"
    }
    puts $channel $header
    set step [expr {$period / 10}]
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        set phase [expr {fmod($time, $period) / $period}]
        set ck [expr {$phase < 0.5 ? 1.8 : 0.0}]
        set fdiv 0.0
        set word [lindex $ratios 0]
        set k 0
        foreach edge $fdivEdges {
            if {$time >= $edge && $time < $edge + 4 * $period} {
                set fdiv [expr {min(1.8, 1.8 * ($time - $edge) / $ramp)}]
            }
            if {$time >= $edge + 0.3e-9 && $k + 1 < [llength $ratios]} {
                set word [lindex $ratios [expr {$k + 1}]]
            }
            incr k
        }
        set pre 0.0
        if {$lead ne ""} {
            foreach edge $fdivEdges {
                foreach rise [list [expr {$edge - $lead}] [expr {$edge - $lead - 4 * $period}]] {
                    if {$time >= $rise && $time < $rise + 2 * $period} {
                        set pre [expr {min(1.8, 1.8 * ($time - $rise) / $ramp)}]
                    }
                }
            }
        }
        set rstb [expr {$time > $release ? 1.8 : 0.0}]
        if {$swapped} {
            if {$time < 0.2e-9} {
                set rstb 1.8
            }
            if {$time < $release + 0.1e-9} {
                set fdiv 1.8
            }
        }
        set m [expr {$word / 4}]
        set a [expr {$word % 4}]
        set bits {}
        foreach shift {3 2 1 0} {
            lappend bits [expr {(($m >> $shift) & 1) ? 1.8 : 0.0}]
        }
        foreach shift {1 0} {
            lappend bits [expr {(($a >> $shift) & 1) ? 1.8 : 0.0}]
        }
        if {$lead ne ""} {
            lappend bits $pre
        }
        puts $channel [join [list [format %.6e $time] $ck $fdiv $rstb {*}$bits]]
    }
    close $channel
}

proc runPost {folder} {
    set script [file join $::here .. scripts mmd_post.tcl]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array unset ::env SIGNOFF_VDD
    return [list $code $output]
}

# The search-top record: each ratio once with ck at 1505.75 MHz (3011.5 MHz at the
# oscillator) and no pre column; period number wrong, if any, runs one ck period long
set topSequence {12 19 13 18 14 17 15 16}
proc topRecord {folder {wrong -1} {sequence {}}} {
    if {$sequence eq ""} {
        set sequence $::topSequence
    }
    benchRecord [file join $folder mmd_top.txt] $sequence $wrong 0.5e-9 0 {} 1505.75e6
}

# Both records of a right run
proc records {folder} {
    benchRecord [file join $folder mmd.txt] $::sequence
    topRecord $folder
}

proc figure {output name} {
    if {[regexp "$name = (\\S+)" $output -> value]} {
        return $value
    }
    return none
}

set sequence {}
foreach ratio {12 19 13 18 14 17 15 16} {
    lappend sequence $ratio $ratio $ratio
}

test divider-post-right {a right record gives no ratio error} -body {
    set folder [makeDirectory post_right]
    benchRecord [file join $folder mmd.txt] $sequence
    topRecord $folder
    lassign [runPost $folder] code output
    list $code [figure $output ratio_errors] [figure $output periods] [figure $output reset_to_fdiv_ck]
} -result {0 0 24 1}

test divider-post-planted {a record with one long period gives one ratio error} -body {
    set folder [makeDirectory post_planted]
    benchRecord [file join $folder mmd.txt] $sequence 7
    topRecord $folder
    lassign [runPost $folder] code output
    list $code [figure $output ratio_errors]
} -result {0 1}

test divider-post-short {a record with too few periods of a ratio counts the shortfall} -body {
    set folder [makeDirectory post_short]
    benchRecord [file join $folder mmd.txt] [lrange $sequence 0 end-2]
    topRecord $folder
    lassign [runPost $folder] code output
    list $code [figure $output ratio_errors]
} -result {0 2}

# rstb crosses half-way between the samples at 469 and 536 ps, fdiv between 1206 and 1273 ps
# on its 20 ps ramp, so the first edge reads 0.725 ns after the release
test divider-post-first-edge {delay from the reset's release to the first fdiv rise} -body {
    set folder [makeDirectory post_first]
    benchRecord [file join $folder mmd.txt] $sequence
    topRecord $folder
    lassign [runPost $folder] code output
    set delay [figure $output first_edge_ns]
    list $code [expr {abs($delay - 0.725) < 0.01}]
} -result {0 1}

test divider-post-first-edge-later {a later release shortens the delay by as much} -body {
    set folder [makeDirectory post_first_later]
    benchRecord [file join $folder mmd.txt] $sequence -1 0.9e-9
    topRecord $folder
    lassign [runPost $folder] code output
    set delay [figure $output first_edge_ns]
    list $code [expr {abs($delay - 0.323) < 0.01}]
} -result {0 1}

test divider-post-first-edge-swapped {a falling rstb and a falling fdiv are not taken for the edges} -body {
    set folder [makeDirectory post_first_swapped]
    benchRecord [file join $folder mmd.txt] $sequence -1 0.5e-9 1
    topRecord $folder
    lassign [runPost $folder] code output
    set delay [figure $output first_edge_ns]
    list $code [expr {abs($delay - 0.725) < 0.01}]
} -result {0 1}

test divider-post-first-edge-none {a release after the last fdiv edge fails} -body {
    set folder [makeDirectory post_first_none]
    benchRecord [file join $folder mmd.txt] $sequence -1 252e-9
    topRecord $folder
    lindex [runPost $folder] 0
} -result 1

test divider-post-missing {a missing record fails} -body {
    set folder [makeDirectory post_missing]
    lindex [runPost $folder] 0
} -result 1

test divider-post-garbled {a garbled record fails} -body {
    set folder [makeDirectory post_garbled]
    file copy -force [file join $cases divider_garbled.txt] [file join $folder mmd.txt]
    topRecord $folder
    lindex [runPost $folder] 0
} -result 1

# Counter load point: ratio 12 is the shortest period, 12 / 1492 MHz = 8.043 ns
test divider-post-load {the load comes lead before the fdiv rise that ends the period} -body {
    set folder [makeDirectory post_load]
    benchRecord [file join $folder mmd.txt] $sequence
    topRecord $folder
    lassign [runPost $folder] code output
    list $code [expr {abs([figure $output load_lead_ns] - 0.2) < 0.02}] \
        [expr {abs([figure $output load_ns] - 7.843) < 0.02}] \
        [expr {abs([figure $output load_period_ns] - 8.043) < 0.02}]
} -result {0 1 1 1}

test divider-post-load-longer {a lead twice as long is read twice as long} -body {
    set folder [makeDirectory post_load_longer]
    benchRecord [file join $folder mmd.txt] $sequence -1 0.5e-9 0 0.4e-9
    topRecord $folder
    lassign [runPost $folder] code output
    list $code [expr {abs([figure $output load_lead_ns] - 0.4) < 0.02}] \
        [expr {abs([figure $output load_ns] - 7.643) < 0.02}]
} -result {0 1 1}

test divider-post-load-far {a prescaler edge more than two ck periods before fdiv fails} -body {
    set folder [makeDirectory post_load_far]
    benchRecord [file join $folder mmd.txt] $sequence -1 0.5e-9 0 1.5e-9
    topRecord $folder
    lindex [runPost $folder] 0
} -result 1

test divider-post-load-missing {a record without pre fails} -body {
    set folder [makeDirectory post_load_missing]
    benchRecord [file join $folder mmd.txt] $sequence -1 0.5e-9 0 {}
    topRecord $folder
    lassign [runPost $folder] code output
    list $code [string match "*no column v(xmmd.pre)*" $output]
} -result {1 1}

test divider-shortfall {judgements missing under the wanted count} -body {
    list [divider::shortfall {12 12 13} {12 13 14} 2] [divider::shortfall {12 13 14} {12 13 14} 1] \
        [divider::shortfall {} {12 13} 3]
} -result {3 0 6}

test divider-shortfall-garbled {a wanted count that is not a positive integer fails} -body {
    divider::shortfall {12} {12} 0.5
} -returnCodes error -match glob -result {*positive integer*}

test divider-rate {mean rate of edges at 1505.75 MHz, and half of it on every other edge} -body {
    set edges [clockEdges 1e-9 [expr {1.0 / 1505.75e6}] 50]
    set every [divider::rate $edges]
    set alternate {}
    foreach {kept skipped} $edges {
        lappend alternate $kept
    }
    list [expr {abs($every / 1e6 - 1505.75) < 1e-6}] [expr {abs([divider::rate $alternate] / 1e6 - 752.875) < 1e-6}]
} -result {1 1}

test divider-rate-short {one edge gives no rate} -body {
    divider::rate {1e-9}
} -returnCodes error -match glob -result {*no rate*}

test divider-rate-garbled {a non-number edge fails} -body {
    divider::rate {1e-9 x2e-9 3e-9}
} -returnCodes error -match glob -result {*not a number*}

test divider-asked {words read from a record just before each divider edge} -body {
    set folder [makeDirectory asked]
    benchRecord [file join $folder mmd.txt] {12 19 13 18} -1 0.5e-9 0 {}
    set data [wave::read [file join $folder mmd.txt]]
    set fdivRises [wave::crossings [dict get $data time] [dict get $data v(fdiv)] 0.9 rise]
    divider::asked $data [lrange $fdivRises 0 end-1] 0.9
} -result {12 19 13 18}

# The record's edges sit on its sample grid, a tenth of a ck period, so its rate
# reads within about 0.1 %
test divider-post-top-right {a right search-top record gives no error at 3011.5 MHz} -body {
    set folder [makeDirectory post_top_right]
    records $folder
    lassign [runPost $folder] code output
    list $code [figure $output search_top_errors] [expr {abs([figure $output search_top_mhz] - 3011.5) < 5}]
} -result {0 0 1}

test divider-post-top-planted {a search-top period one ck long is one error} -body {
    set folder [makeDirectory post_top_planted]
    benchRecord [file join $folder mmd.txt] $sequence
    topRecord $folder 3
    lassign [runPost $folder] code output
    list $code [figure $output search_top_errors] [figure $output ratio_errors]
} -result {0 1 0}

test divider-post-top-short {a search-top record that never asks for 16 counts it missing} -body {
    set folder [makeDirectory post_top_short]
    benchRecord [file join $folder mmd.txt] $sequence
    topRecord $folder -1 [lrange $topSequence 0 end-1]
    lassign [runPost $folder] code output
    list $code [figure $output search_top_errors]
} -result {0 1}

# A divide-by-two that never toggles: ck held high, fdiv low, rstb released at 8 ns
test divider-post-top-dead {a search-top record without clock leaves every ratio wrong} -body {
    set folder [makeDirectory post_top_dead]
    benchRecord [file join $folder mmd.txt] $sequence
    set channel [open [file join $folder mmd_top.txt] w]
    puts $channel "time v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0)"
    for {set step 0} {$step <= 930} {incr step} {
        set time [expr {$step * 1e-10}]
        set rstb [expr {$time > 8e-9 ? 1.8 : 0.0}]
        puts $channel [join [list [format %.6e $time] 1.8 0.0 $rstb 0.0 0.0 1.8 1.8 0.0 0.0]]
    }
    close $channel
    lassign [runPost $folder] code output
    list $code [figure $output search_top_errors] [figure $output search_top_mhz]
} -result {0 8 none}

test divider-post-top-missing {a run without the search-top record fails} -body {
    set folder [makeDirectory post_top_missing]
    benchRecord [file join $folder mmd.txt] $sequence
    lassign [runPost $folder] code output
    list $code [string match "*mmd_top.txt*" $output]
} -result {1 1}

test divider-post-top-garbled {a garbled search-top record fails} -body {
    set folder [makeDirectory post_top_garbled]
    benchRecord [file join $folder mmd.txt] $sequence
    file copy -force [file join $cases divider_garbled.txt] [file join $folder mmd_top.txt]
    lindex [runPost $folder] 0
} -result 1

test divider-post-top-column {a search-top record without a word column fails} -body {
    set folder [makeDirectory post_top_column]
    benchRecord [file join $folder mmd.txt] $sequence
    benchRecord [file join $folder mmd_top.txt] $topSequence -1 0.5e-9 0 {} 1505.75e6
    set channel [open [file join $folder mmd_top.txt]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder mmd_top.txt] w]
    puts -nonewline $channel [string map {v(a0) v(b0)} $text]
    close $channel
    lassign [runPost $folder] code output
    list $code [string match "*no column v(a0)*" $output]
} -result {1 1}

cleanupTests
