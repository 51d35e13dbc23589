package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set post [file join $here .. scripts ripple_post.tcl]
source $post
set cases [file join $here cases]
set pi [expr {acos(-1)}]

# Sample times, 16 a cycle of a 2944 MHz oscillator
proc samples {stop} {
    set step [expr {1.0 / (16 * 2944e6)}]
    set times {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        lappend times [expr {$k * $step}]
    }
    return $times
}

# A carrier with a 10 MHz phase modulation of the given index in radians and a slow chirp in Hz/s
proc carrier {times frequency index {chirp 0.0}} {
    global pi
    set values {}
    foreach time $times {
        set phase [expr {2 * $pi * ($frequency * $time + 0.5 * $chirp * $time * $time) \
            + $index * cos(2 * $pi * 10e6 * $time + 0.7)}]
        lappend values [expr {0.25 * sin($phase)}]
    }
    return $values
}

# Index of a phase modulation whose first sidebands sit at the given level
proc index {dbc} {
    return [expr {2 * pow(10, $dbc / 20.0)}]
}

# A bench folder: the LO ports' sidebands as given, the oscillator at the given frequency,
# 10 mV on the rail and 2 mV on vreg, and a run log whose pushing run reads the given MHz/V
# (12.5 mV more on vreg than the last tuning run)
proc bench {folder iDbc qDbc pushing {log {}} {frequency 2944e6}} {
    global pi cases
    file mkdir $folder
    set times [samples 250e-9]
    set channel [open [file join $folder ripple.txt] w]
    puts $channel "time tank lo_i lo_q rail regulated"
    set iIndex [index $iDbc]
    set qIndex [index $qDbc]
    foreach time $times {
        set angle [expr {2 * $pi * 10e6 * $time}]
        set tank [expr {sin(2 * $pi * $frequency * $time)}]
        set loI [expr {sin($pi * $frequency * $time + $iIndex * cos($angle + 0.7))}]
        set loQ [expr {sin($pi * $frequency * $time - $pi / 2 + $qIndex * cos($angle - 0.2))}]
        set rail [expr {1.8 + 10e-3 * cos($angle)}]
        set regulated [expr {1.5 + 2e-3 * cos($angle + 0.4)}]
        puts $channel "$time $tank $loI $loQ $rail $regulated"
    }
    close $channel
    if {$log eq ""} {
        set log [file join $cases ripple_run.log]
    }
    set source [open $log]
    set text [read $source]
    close $source
    regsub -line {^pushing f_mhz \S+ vreg \S+$} $text \
        [format "pushing f_mhz %.6f vreg 1.51250" [expr {2944 + $pushing * 0.0125}]] text
    set target [open [file join $folder run.log] w]
    puts -nonewline $target $text
    close $target
}

# The post script's figures, or an error with its message
proc post {folder} {
    global post env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $post} output]
    unset env(SIGNOFF_DIR)
    array set env $saved
    if {$code} {
        error $output
    }
    set figures {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

set times [samples 200e-9]

test ripple-1.1 {a sideband at -40 dBc reads within 0.5 dB under a drifting carrier} -body {
    set level [ripple::sideband $times [carrier $times 1472e6 [index -40] 2e13]]
    expr {abs($level + 40) < 0.5}
} -result 1

test ripple-1.2 {a sideband at -50 dBc reads within 0.5 dB} -body {
    set level [ripple::sideband $times [carrier $times 1472e6 [index -50]]]
    expr {abs($level + 50) < 0.5}
} -result 1

test ripple-1.3 {a carrier without modulation reads below -80 dBc} -body {
    expr {[ripple::sideband $times [carrier $times 1472e6 0.0 2e13]] < -80}
} -result 1

test ripple-1.4 {a carrier that stops for a while fails} -body {
    set values [carrier $times 1472e6 0.0]
    set values [lreplace $values 3000 3200 {*}[lrepeat 201 -0.1]]
    ripple::sideband $times $values
} -returnCodes error -match glob -result {*carrier period*}

test ripple-1.5 {a record without a carrier fails} -body {
    ripple::sideband $times [lrepeat [llength $times] 0.1]
} -returnCodes error -match glob -result {*too few*}

test ripple-2.1 {the window is the last two whole periods of a 250 ns record} -body {
    set long [samples 250e-9]
    lassign [ripple::window $long] first periods
    list $periods [expr {abs([lindex $long $first] - 50e-9) < 25e-12}]
} -result {2 1}

test ripple-2.2 {a record under two periods fails} -body {
    ripple::window [samples 150e-9]
} -returnCodes error -match glob -result {*1 whole periods*}

test ripple-3.1 {rejection of 10 mV to 2 mV is 14.0 dB, and negative the other way} -body {
    set rail {}
    set regulated {}
    foreach time $times {
        lappend rail [expr {1.8 + 10e-3 * cos(2 * $pi * 10e6 * $time)}]
        lappend regulated [expr {1.5 + 2e-3 * sin(2 * $pi * 10e6 * $time) + 1e-3 * sin(2 * $pi * 2944e6 * $time)}]
    }
    list [format %.2f [ripple::rejection $times $rail $regulated]] \
        [format %.2f [ripple::rejection $times $regulated $rail]]
} -result {13.98 -13.98}

test ripple-4.1 {pushing of -120 MHz/V and of +60 MHz/V at vreg read with their signs from the run log} -setup {
    set folder [makeDirectory ripple_push]
} -body {
    bench $folder/down -40 -40 -120
    bench $folder/up -40 -40 60
    list [format %.0f [dict get [post $folder/down] pushing_mhz_per_v]] \
        [format %.0f [dict get [post $folder/up] pushing_mhz_per_v]]
} -cleanup {
    removeDirectory ripple_push
} -result {-120 60}

test ripple-4.2 {a run log without the pushing run fails} -setup {
    set folder [makeDirectory ripple_nopush]
} -body {
    bench $folder -40 -40 -100
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    regsub -line {^pushing .*$} $text {} text
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    post $folder
} -cleanup {
    removeDirectory ripple_nopush
} -returnCodes error -match glob -result {*0 pushing runs, not one*}

test ripple-4.3 {a pushing run whose vreg did not move fails, and so does a garbled one} -setup {
    set folder [makeDirectory ripple_still]
} -body {
    foreach {name line} {still {pushing f_mhz 2943 vreg 1.50010} garbled {pushing f_mhz 2943 vreg 1.5x}} {
        bench $folder/$name -40 -40 -100
        set channel [open [file join $folder $name run.log]]
        set text [read $channel]
        close $channel
        regsub -line {^pushing .*$} $text $line text
        set channel [open [file join $folder $name run.log] w]
        puts -nonewline $channel $text
        close $channel
        lappend result [expr {[catch {post $folder/$name} message] ? $message : "passed"}]
    }
    list [string match {*moved 0.10 mV*} [lindex $result 0]] [string match {*unreadable*1.5x*} [lindex $result 1]]
} -cleanup {
    removeDirectory ripple_still
} -result {1 1}

test ripple-5.1 {the larger sideband is taken, I at -40 and Q at -50 dBc, then swapped} -setup {
    set folder [makeDirectory ripple_worst]
} -body {
    bench $folder/i -40 -50 -100
    bench $folder/q -50 -40 -100
    set first [post $folder/i]
    set second [post $folder/q]
    list [format %.1f [dict get $first spur_dbc]] [format %.1f [dict get $first spur_q_dbc]] \
        [format %.1f [dict get $second spur_dbc]] [format %.1f [dict get $second spur_i_dbc]] \
        [format %.2f [dict get $first psrr_10mhz_db]] [dict get $first window_periods]
} -cleanup {
    removeDirectory ripple_worst
} -result {-40.0 -50.0 -40.0 -50.0 13.98 2}

test ripple-5.2 {points and CPU seconds are the sums over both parts, and the short runs' alone} -setup {
    set folder [makeDirectory ripple_effort]
} -body {
    bench $folder -40 -40 -100
    set figures [post $folder]
    list [dict get $figures ripple_points] [dict get $figures ripple_cpu_s] \
        [dict get $figures search_points] [dict get $figures search_cpu_s]
} -cleanup {
    removeDirectory ripple_effort
} -result {140010 262.25 40000 62}

test ripple-6.1 {a garbled record fails} -setup {
    set folder [makeDirectory ripple_garbled]
    file copy [file join $cases ripple_garbled.txt] [file join $folder ripple.txt]
    file copy [file join $cases ripple_run.log] [file join $folder run.log]
} -body {
    post $folder
} -cleanup {
    removeDirectory ripple_garbled
} -returnCodes error -match glob -result {*non-number*}

test ripple-6.2 {a missing record fails} -setup {
    set folder [makeDirectory ripple_missing]
    file copy [file join $cases ripple_run.log] [file join $folder run.log]
} -body {
    post $folder
} -cleanup {
    removeDirectory ripple_missing
} -returnCodes error -match glob -result {*cannot read*}

test ripple-6.3 {a record without the rail column fails} -setup {
    set folder [makeDirectory ripple_column]
    file copy [file join $cases ripple_nocolumn.txt] [file join $folder ripple.txt]
    file copy [file join $cases ripple_run.log] [file join $folder run.log]
} -body {
    post $folder
} -cleanup {
    removeDirectory ripple_column
} -returnCodes error -match glob -result {*no column rail*}

test ripple-6.4 {a run log missing an analysis time fails} -setup {
    set folder [makeDirectory ripple_nocpu]
} -body {
    bench $folder -40 -40 -100 [file join $cases ripple_short.log]
    post $folder
} -cleanup {
    removeDirectory ripple_nocpu
} -returnCodes error -match glob -result {*1 analysis times, not 2*}

test ripple-7.1 {an oscillator at 2906 or 2982 MHz passes} -setup {
    set folder [makeDirectory ripple_band]
} -body {
    bench $folder/low -50 -50 -100 {} 2906e6
    bench $folder/high -50 -50 -100 {} 2982e6
    list [format %.1f [dict get [post $folder/low] oscillator_mhz]] \
        [format %.1f [dict get [post $folder/high] oscillator_mhz]]
} -cleanup {
    removeDirectory ripple_band
} -result {2906.0 2982.0}

test ripple-7.2 {an oscillator at 2900 MHz fails} -setup {
    set folder [makeDirectory ripple_below]
} -body {
    bench $folder -50 -50 -100 {} 2900e6
    post $folder
} -cleanup {
    removeDirectory ripple_below
} -returnCodes error -match glob -result {*2900.0 MHz in the sideband run, outside 2904 to 2984*}

test ripple-7.3 {an oscillator at 2990 MHz fails} -setup {
    set folder [makeDirectory ripple_above]
} -body {
    bench $folder -50 -50 -100 {} 2990e6
    post $folder
} -cleanup {
    removeDirectory ripple_above
} -returnCodes error -match glob -result {*2990.0 MHz in the sideband run, outside 2904 to 2984*}

test ripple-7.4 {a run log without ripple_code fails} -setup {
    set folder [makeDirectory ripple_nocode]
} -body {
    bench $folder -50 -50 -100 [file join $cases ripple_nocode.log]
    post $folder
} -cleanup {
    removeDirectory ripple_nocode
} -returnCodes error -match glob -result {*prints ripple_code 0 times, not once*}

test ripple-7.5 {a run at another code than the search found fails} -setup {
    set folder [makeDirectory ripple_othercode]
} -body {
    bench $folder -50 -50 -100 [file join $cases ripple_othercode.log]
    post $folder
} -cleanup {
    removeDirectory ripple_othercode
} -returnCodes error -match glob -result {*ran at code 25, the band search found 24*}

test ripple-8.1 {the middle channel keeps a bit from 1046 edges, not from 1045} -body {
    list [ripple::keep 1046 15 349525] [ripple::keep 1045 15 349525]
} -result {1 0}

test ripple-8.2 {nint 15 and frac 0 keep a bit from 1023 edges, not from 1022} -body {
    list [ripple::keep 1023 15 0] [ripple::keep 1022 15 0]
} -result {1 0}

test ripple-8.3 {a count that is not a whole number fails} -body {
    ripple::keep 1046.5 15 349525
} -returnCodes error -match glob -result {*'1046.5' is not a count*}

# The band search of a run at tt: code, edges counted, bit kept
set tt {{32 1027 0} {16 1069 1} {24 1047 1} {28 1037 0} {26 1042 0} {25 1045 0} {24 1047 1}}

test ripple-9.1 {a recorded search replays to its code} -body {
    ripple::search $tt 15 349525
} -result 24

test ripple-9.2 {a step that keeps a bit the rule clears fails} -body {
    ripple::search [lreplace $tt 3 3 {28 1037 1}] 15 349525
} -returnCodes error -match glob -result {*step 3 at code 28 read 1037 edges and kept '1'*}

test ripple-9.3 {a step at a code off the rule's path fails} -body {
    ripple::search [lreplace $tt 4 4 {30 1042 0}] 15 349525
} -returnCodes error -match glob -result {*step 4 is at code 30 where the rule leads to 26*}

test ripple-9.4 {a final count outside the pull-in fails} -body {
    ripple::search {{32 1000 0} {16 1010 0} {8 1015 0} {4 1017 0} {2 1018 0} {1 1019 0} {0 1019 0}} 15 349525
} -returnCodes error -match glob -result {*search fails, 1019 edges at code 0*}

test ripple-9.5 {a search of six steps fails} -body {
    ripple::search [lrange $tt 0 5] 15 349525
} -returnCodes error -match glob -result {*6 steps, not 7*}

cleanupTests
