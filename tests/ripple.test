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
# 10 mV on the rail, 2 mV on vreg and 1 mV on vctrl, a search log from the given one's short
# runs whose pushing run reads the given MHz/V (12.5 mV more on vreg than the last tuning run)
# and whose gain run reads 40 MHz/V (400 kHz for 10 mV more on vctrl), a lock log at the
# search's tuning whose lock runs give 1.93 ns in 5000 points and 20.5 s, and a sideband log
# at the search's code and tuning and that lock offset
proc bench {folder iDbc qDbc pushing {log {}} {frequency 2944e6}} {
    global cases
    file mkdir $folder
    record $folder $iDbc $qDbc 1e-3 $frequency
    if {$log eq ""} {
        set log [file join $cases ripple_run.log]
    }
    set source [open $log]
    set text [read $source]
    close $source
    regexp {^.*?Total analysis time \(seconds\) = \S+\n} $text text
    regsub -line {^pushing f_mhz \S+ vreg \S+$} $text \
        [format "pushing f_mhz %.6f vreg 1.51250\ngain f_mhz 2944.4 vctrl 0.772882 shift_khz 400" [expr {2944 + $pushing * 0.0125}]] text
    set target [open [file join $folder search.log] w]
    puts -nonewline $target $text
    close $target
    set target [open [file join $folder lock.log] w]
    puts $target [join {
        {lock tune 0.759175}
        {lock offset_ns 1.85 charge_fc -32}
        {lock offset_ns 2.05 charge_fc 48}
        {lock_offset_ns = 1.93}
        {Transient timepoints = 5000}
        {Total analysis time (seconds) = 20.5}
    } \n]
    close $target
    set target [open [file join $folder sideband.log] w]
    puts $target [join {
        {sideband code 24 tune 0.759175 lock_offset 1.93e-09}
        {sideband charge_fc 0.8}
        {Transient timepoints = 50000}
        {Total analysis time (seconds) = 260.25}
    } \n]
    close $target
}

# The sideband run's record: the LO ports' sidebands as given, 10 mV on the rail, 2 mV on
# vreg and control volts on vctrl, each at its own phase
proc record {folder iDbc qDbc control {frequency 2944e6}} {
    global pi
    set channel [open [file join $folder ripple.txt] w]
    puts $channel "time tank lo_i lo_q rail regulated control"
    set iIndex [index $iDbc]
    set qIndex [index $qDbc]
    foreach time [samples 250e-9] {
        set angle [expr {2 * $pi * 10e6 * $time}]
        set tank [expr {sin(2 * $pi * $frequency * $time)}]
        set loI [expr {sin($pi * $frequency * $time + $iIndex * cos($angle + 0.7))}]
        set loQ [expr {sin($pi * $frequency * $time - $pi / 2 + $qIndex * cos($angle - 0.2))}]
        set rail [expr {1.8 + 10e-3 * cos($angle)}]
        set regulated [expr {1.5 + 2e-3 * cos($angle + 0.4)}]
        set tuning [expr {0.76 + $control * cos($angle + 1.1)}]
        puts $channel "$time $tank $loI $loQ $rail $regulated $tuning"
    }
    close $channel
}

# One line of a bench folder's log (search, lock or sideband) replaced, or removed with an empty replacement
proc rewrite {folder log pattern replacement} {
    set path [file join $folder $log.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

test ripple-4.1 {pushing of -120 MHz/V and of +60 MHz/V at vreg read with their signs from the search log} -setup {
    set folder [makeDirectory ripple_push]
} -body {
    bench $folder/down -40 -40 -120
    bench $folder/up -40 -40 60
    list [format %.0f [dict get [post $folder/down] pushing_mhz_per_v]] \
        [format %.0f [dict get [post $folder/up] pushing_mhz_per_v]]
} -cleanup {
    removeDirectory ripple_push
} -result {-120 60}

test ripple-4.2 {a search log without the pushing run fails} -setup {
    set folder [makeDirectory ripple_nopush]
} -body {
    bench $folder -40 -40 -100
    rewrite $folder search {^pushing .*$} {}
    post $folder
} -cleanup {
    removeDirectory ripple_nopush
} -returnCodes error -match glob -result {*0 pushing runs, not one*}

test ripple-4.3 {a pushing run whose vreg did not move fails, and so does a garbled one} -setup {
    set folder [makeDirectory ripple_still]
} -body {
    foreach {name line} {still {pushing f_mhz 2943 vreg 1.50010} garbled {pushing f_mhz 2943 vreg 1.5x}} {
        bench $folder/$name -40 -40 -100
        rewrite $folder/$name search {^pushing .*$} $line
        lappend result [expr {[catch {post $folder/$name} message] ? $message : "passed"}]
    }
    list [string match {*vreg moved 0.10 mV*} [lindex $result 0]] [string match {*unreadable*1.5x*} [lindex $result 1]]
} -cleanup {
    removeDirectory ripple_still
} -result {1 1}

test ripple-4.4 {an oscillator gain of +40 MHz/V and of -25 MHz/V at vctrl read with their signs} -setup {
    set folder [makeDirectory ripple_gain]
} -body {
    bench $folder/up -40 -40 -100
    bench $folder/down -40 -40 -100
    rewrite $folder/down search {^gain .*$} {gain f_mhz 2943.75 vctrl 0.772882 shift_khz -250}
    list [format %.2f [dict get [post $folder/up] gain_mhz_per_v]] \
        [format %.2f [dict get [post $folder/down] gain_mhz_per_v]]
} -cleanup {
    removeDirectory ripple_gain
} -result {40.00 -25.00}

test ripple-4.5 {a missing gain run, one without its shift, garbled ones and one whose vctrl did not move fail} -setup {
    set folder [makeDirectory ripple_nogain]
} -body {
    set result {}
    foreach {name line} {
        missing {}
        noshift {gain f_mhz 2944.4 vctrl 0.772882}
        vctrl {gain f_mhz 2944.4 vctrl 0.77x shift_khz 400}
        shift {gain f_mhz 2944.4 vctrl 0.772882 shift_khz 4x0}
        still {gain f_mhz 2944.4 vctrl 0.763182 shift_khz 400}
    } {
        bench $folder/$name -40 -40 -100
        rewrite $folder/$name search {^gain .*$} $line
        lappend result [expr {[catch {post $folder/$name} message] ? $message : "passed"}]
    }
    list [string match {*0 gain runs, not one*} [lindex $result 0]] \
        [string match {*0 gain runs, not one*} [lindex $result 1]] \
        [string match {*unreadable frequency or vctrl '0.77x' in its gain run*} [lindex $result 2]] \
        [string match {*unreadable frequency or vctrl '4x0' in its gain run*} [lindex $result 3]] \
        [string match {*vctrl moved 0.30 mV in the gain run*} [lindex $result 4]]
} -cleanup {
    removeDirectory ripple_nogain
} -result {1 1 1 1 1}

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

test ripple-5.2 {points and CPU seconds are the sums over the three decks, and the search's and lock runs' alone} -setup {
    set folder [makeDirectory ripple_effort]
} -body {
    bench $folder -40 -40 -100
    set figures [post $folder]
    list [dict get $figures ripple_points] [dict get $figures ripple_cpu_s] \
        [dict get $figures search_points] [dict get $figures search_cpu_s] \
        [dict get $figures lock_points] [dict get $figures lock_cpu_s]
} -cleanup {
    removeDirectory ripple_effort
} -result {95000 342.75 40000 62 5000 20.5}

test ripple-5.3 {the code, tuning and lock offset are printed as the logs give them} -setup {
    set folder [makeDirectory ripple_found]
} -body {
    bench $folder -40 -40 -100
    set figures [post $folder]
    list [dict get $figures ripple_code] [dict get $figures ripple_vctrl_v] [format %.4f [dict get $figures lock_offset_ns]]
} -cleanup {
    removeDirectory ripple_found
} -result {24 0.759175 1.9300}

test ripple-6.1 {a garbled record fails} -setup {
    set folder [makeDirectory ripple_garbled]
    bench $folder -40 -40 -100
    file copy -force [file join $cases ripple_garbled.txt] [file join $folder ripple.txt]
} -body {
    post $folder
} -cleanup {
    removeDirectory ripple_garbled
} -returnCodes error -match glob -result {*non-number*}

test ripple-6.2 {a missing record fails} -setup {
    set folder [makeDirectory ripple_missing]
    bench $folder -40 -40 -100
    file delete [file join $folder ripple.txt]
} -body {
    post $folder
} -cleanup {
    removeDirectory ripple_missing
} -returnCodes error -match glob -result {*cannot read*ripple.txt*}

test ripple-6.3 {a record without the rail column fails} -setup {
    set folder [makeDirectory ripple_column]
    bench $folder -40 -40 -100
    file copy -force [file join $cases ripple_nocolumn.txt] [file join $folder ripple.txt]
} -body {
    post $folder
} -cleanup {
    removeDirectory ripple_column
} -returnCodes error -match glob -result {*no column rail*}

test ripple-6.4 {a search, lock or sideband log missing its analysis time fails} -setup {
    set folder [makeDirectory ripple_nocpu]
} -body {
    set result {}
    foreach log {search lock sideband} {
        bench $folder/$log -40 -40 -100
        rewrite $folder/$log $log {^Total analysis time .*$} {}
        lappend result [catch {post $folder/$log} message] \
            [string match "*$log.log gives 1 point counts and 0 analysis times, not one of each*" $message]
    }
    set result
} -cleanup {
    removeDirectory ripple_nocpu
} -result {1 1 1 1 1 1}

test ripple-6.5 {a missing search, lock or sideband log fails} -setup {
    set folder [makeDirectory ripple_nolog]
} -body {
    set result {}
    foreach log {search lock sideband} {
        bench $folder/$log -40 -40 -100
        file delete [file join $folder $log $log.log]
        lappend result [catch {post $folder/$log} message] [string match "*cannot read*$log.log*" $message]
    }
    set result
} -cleanup {
    removeDirectory ripple_nolog
} -result {1 1 1 1 1 1}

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

test ripple-7.4 {a search log without ripple_code fails, and so does one without ripple_vctrl_v} -setup {
    set folder [makeDirectory ripple_nocode]
} -body {
    bench $folder/code -50 -50 -100 [file join $cases ripple_nocode.log]
    bench $folder/tune -50 -50 -100
    rewrite $folder/tune search {^ripple_vctrl_v = .*$} {}
    list [catch {post $folder/code} first] [string match {*prints ripple_code 0 times, not once*} $first] \
        [catch {post $folder/tune} second] [string match {*no single readable ripple_vctrl_v*} $second]
} -cleanup {
    removeDirectory ripple_nocode
} -result {1 1 1 1}

test ripple-7.5 {a search deck that ends at another code than its search found fails} -setup {
    set folder [makeDirectory ripple_othercode]
} -body {
    bench $folder -50 -50 -100 [file join $cases ripple_othercode.log]
    post $folder
} -cleanup {
    removeDirectory ripple_othercode
} -returnCodes error -match glob -result {*search deck ends at code 25, its band search found 24*}

test ripple-7.6 {a lock deck at another tuning than the search's fails, and so does one that gives none} -setup {
    set folder [makeDirectory ripple_locktune]
} -body {
    bench $folder/tune -50 -50 -100
    rewrite $folder/tune lock {^lock tune .*$} {lock tune 0.85}
    bench $folder/none -50 -50 -100
    rewrite $folder/none lock {^lock tune .*$} {}
    list [catch {post $folder/tune} first] [string match {*lock deck held node A at 0.85 V, the band search found 0.759175 V*} $first] \
        [catch {post $folder/none} second] [string match {*lock.log gives no single readable tuning*} $second]
} -cleanup {
    removeDirectory ripple_locktune
} -result {1 1 1 1}

test ripple-7.7 {a sideband deck at another code, tuning or lock offset fails, and so does one that gives none} -setup {
    set folder [makeDirectory ripple_sidecode]
} -body {
    set result {}
    foreach {name line} {
        code {sideband code 25 tune 0.759175 lock_offset 1.93e-09}
        tune {sideband code 24 tune 0.76 lock_offset 1.93e-09}
        offset {sideband code 24 tune 0.759175 lock_offset 1.95e-09}
        none {}
    } {
        bench $folder/$name -50 -50 -100
        rewrite $folder/$name sideband {^sideband code .*$} $line
        lappend result [expr {[catch {post $folder/$name} message] ? $message : "passed"}]
    }
    list [string match {*sideband deck ran at code 25, node A at 0.759175 V and a lock offset of 1.93000 ns, where the band search found code 24 at 0.759175 V and the lock deck 1.93 ns*} [lindex $result 0]] \
        [string match {*sideband deck ran at code 24, node A at 0.76 V*} [lindex $result 1]] \
        [string match {*sideband deck ran at code 24, node A at 0.759175 V and a lock offset of 1.95000 ns*} [lindex $result 2]] \
        [string match {*sideband.log gives no single readable bank code, tuning and lock offset*} [lindex $result 3]]
} -cleanup {
    removeDirectory ripple_sidecode
} -result {1 1 1 1}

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

test ripple-10.1 {1 mV through 40 MHz/V and 2 mV through -100 MHz/V read -60.0 and -46.0 dBc at the LO, with either sign} -body {
    list [format %.2f [ripple::share 40e6 1e-3]] [format %.2f [ripple::share -40e6 1e-3]] \
        [format %.2f [ripple::share -100e6 2e-3]] [format %.2f [ripple::share 100e6 2e-3]]
} -result {-60.00 -60.00 -46.02 -46.02}

test ripple-10.2 {a garbled gain or ripple fails, and so does none} -body {
    list [catch {ripple::share 40e6 nan} first] [string match {*'nan'*} $first] \
        [catch {ripple::share 0.0 1e-3} second] [string match {*modulation of zero*} $second]
} -result {1 1 1 1}

test ripple-10.3 {the paths' shares from the record's vctrl and vreg and the logs' gains: 1 mV at 40 MHz/V, 2 mV at -100 MHz/V} -setup {
    set folder [makeDirectory ripple_paths]
} -body {
    bench $folder -50 -50 -100
    set figures [post $folder]
    list [format %.2f [dict get $figures spur_dbc_pump_path]] [format %.2f [dict get $figures spur_dbc_regulator_path]] \
        [format %.3f [dict get $figures vctrl_v_per_v]] [format %.1f [dict get $figures spur_dbc]]
} -cleanup {
    removeDirectory ripple_paths
} -result {-60.00 -46.02 0.100 -50.0}

test ripple-10.4 {twice the vctrl ripple, twice the gain and twice the pushing each read 6 dB higher} -setup {
    set folder [makeDirectory ripple_double]
} -body {
    bench $folder/ripple -50 -50 -100
    record $folder/ripple -50 -50 2e-3
    bench $folder/gain -50 -50 -100
    rewrite $folder/gain search {^gain .*$} {gain f_mhz 2944.8 vctrl 0.772882 shift_khz 800}
    bench $folder/pushing -50 -50 -200
    set ripple [post $folder/ripple]
    set gain [post $folder/gain]
    set pushing [post $folder/pushing]
    list [format %.2f [dict get $ripple spur_dbc_pump_path]] [format %.3f [dict get $ripple vctrl_v_per_v]] \
        [format %.2f [dict get $gain spur_dbc_pump_path]] [format %.2f [dict get $pushing spur_dbc_regulator_path]]
} -cleanup {
    removeDirectory ripple_double
} -result {-53.98 0.200 -53.98 -40.00}

test ripple-10.5 {a record without vctrl fails} -setup {
    set folder [makeDirectory ripple_nocontrol]
} -body {
    bench $folder -50 -50 -100
    set path [file join $folder ripple.txt]
    set channel [open $path]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set lines [lreplace $lines 0 0 "time tank lo_i lo_q rail regulated tuning"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    post $folder
} -cleanup {
    removeDirectory ripple_nocontrol
} -returnCodes error -match glob -result {*no column control*}

test ripple-10.6 {a deck takes its settings on their own lines and the corner's includes} -body {
    set text "title\n* Bank\n.param code=32\n.param tune=0.85\n.param lock_offset=1.95n\n.end"
    split [ripple::deck $text header.spice cells.spice [ripple::sidebandSettings 11 0.672175 1.92081]] \n
} -result {title {.include header.spice} {.include cells.spice} {* Bank} {.param code=11} {.param tune=0.672175} {.param lock_offset=1.92081n} .end}

test ripple-10.7 {a deck without settings takes the includes alone} -body {
    split [ripple::deck "title\n.param code=32 tune=0.85\n.end" header.spice cells.spice] \n
} -result {title {.include header.spice} {.include cells.spice} {.param code=32 tune=0.85} .end}

test ripple-10.8 {a code off the bank, a tuning off node A's range, a garbled tuning and an offset off the window fail} -body {
    list [catch {ripple::sidebandSettings 64 0.7 1.92} first] [string match {*0 to 63, not '64'*} $first] \
        [catch {ripple::lockSettings 1.5} second] [string match {*0.3 to 1.4 V, not '1.5'*} $second] \
        [catch {ripple::lockSettings 0.7x} third] [string match {*not '0.7x'*} $third] \
        [catch {ripple::sidebandSettings 11 0.7 2.6} fourth] [string match {*1.5 to 2.5 ns, not '2.6'*} $fourth]
} -result {1 1 1 1 1 1 1 1}

test ripple-10.9 {a deck without a setting's default line, or with two, fails} -body {
    list [catch {ripple::deck "title\n.param code=32 tune=0.85\n.end" h c {tune 0.7}} first] \
        [string match {*0 default lines for tune, not one*} $first] \
        [catch {ripple::deck "title\n.param tune=0.85\n.param tune=0.8\n.end" h c {tune 0.7}} second] \
        [string match {*2 default lines for tune, not one*} $second]
} -result {1 1 1 1}

test ripple-11.1 {the lock lies where the net charge crosses zero, and moves with a reading} -body {
    list [format %.4f [ripple::lockOffset {{1.85 -32} {2.05 48}}]] \
        [format %.4f [ripple::lockOffset {{1.85 -16} {2.05 64}}]] \
        [format %.4f [ripple::lockOffset {{1.85 8} {2.05 88}}]]
} -result {1.9300 1.8900 1.8300}

test ripple-11.2 {readings that do not rise with the lag, or lag in the wrong order, fail} -body {
    list [catch {ripple::lockOffset {{1.85 48} {2.05 -32}}} first] [string match {*does not rise*} $first] \
        [catch {ripple::lockOffset {{2.05 48} {1.85 -32}}} second] [string match {*not in rising order*} $second]
} -result {1 1 1 1}

test ripple-11.3 {the sideband run's net charge is printed with its sign} -setup {
    set folder [makeDirectory ripple_charge]
} -body {
    bench $folder/negative -50 -50 -100
    rewrite $folder/negative sideband {^sideband charge_fc .*$} {sideband charge_fc -0.9}
    bench $folder/positive -50 -50 -100
    rewrite $folder/positive sideband {^sideband charge_fc .*$} {sideband charge_fc 1.4}
    list [dict get [post $folder/negative] lock_charge_fc] [dict get [post $folder/positive] lock_charge_fc]
} -cleanup {
    removeDirectory ripple_charge
} -result {-0.9 1.4}

test ripple-11.4 {a net charge of 12.5 fC a cycle fails with either sign} -setup {
    set folder [makeDirectory ripple_unlocked]
} -body {
    bench $folder/positive -50 -50 -100
    rewrite $folder/positive sideband {^sideband charge_fc .*$} {sideband charge_fc 12.5}
    bench $folder/negative -50 -50 -100
    rewrite $folder/negative sideband {^sideband charge_fc .*$} {sideband charge_fc -12.5}
    list [catch {post $folder/positive} first] [string match {*12.50 fC a reference cycle in the sideband run*} $first] \
        [catch {post $folder/negative} second] [string match {*-12.50 fC a reference cycle in the sideband run*} $second]
} -cleanup {
    removeDirectory ripple_unlocked
} -result {1 1 1 1}

test ripple-11.5 {a deck whose lock offset is not its readings' fails} -setup {
    set folder [makeDirectory ripple_offset]
} -body {
    bench $folder -50 -50 -100
    rewrite $folder lock {^lock_offset_ns = .*$} {lock_offset_ns = 1.99}
    post $folder
} -cleanup {
    removeDirectory ripple_offset
} -returnCodes error -match glob -result {*took a lock offset of 1.99 ns where its lock runs give 1.9300 ns*}

test ripple-11.6 {a missing lock run, a garbled one and a missing sideband charge fail} -setup {
    set folder [makeDirectory ripple_nolock]
} -body {
    bench $folder/missing -50 -50 -100
    rewrite $folder/missing lock {^lock offset_ns 2.05 .*$} {}
    bench $folder/garbled -50 -50 -100
    rewrite $folder/garbled lock {^lock offset_ns 2.05 .*$} {lock offset_ns 2.05 charge_fc 4x8}
    bench $folder/charge -50 -50 -100
    rewrite $folder/charge sideband {^sideband charge_fc .*$} {}
    list [catch {post $folder/missing} first] [string match {*1 lock runs, not 2*} $first] \
        [catch {post $folder/garbled} second] [string match {*unreadable lock run '2.05 4x8'*} $second] \
        [catch {post $folder/charge} third] [string match {*no single readable net charge for the sideband run*} $third]
} -cleanup {
    removeDirectory ripple_nolock
} -result {1 1 1 1 1 1}

cleanupTests
