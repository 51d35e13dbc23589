package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib wave.tcl]
source [file join $here .. scripts lib startup.tcl]
set cases [file join $here cases]
set post [file join $here .. scripts startup_post.tcl]
set pi [expr {acos(-1)}]

# A tank ringing at f0 under a logistic envelope from start to final volts at rate sigma (1/s),
# quiet until the kick at 50 ps, sampled 50 times a cycle
proc ringing {f0 sigma start final length} {
    set step [expr {1.0 / $f0 / 50}]
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $length} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        if {$time < 50e-12} {
            lappend values 0.0
            continue
        }
        set age [expr {$time - 50e-12}]
        set envelope [expr {$final / (1.0 + ($final / $start - 1.0) * exp(-$sigma * $age))}]
        lappend values [expr {$envelope * sin(2 * $::pi * $f0 * $age)}]
    }
    return [list $times $values]
}

# A parallel tank of capacitance C and loaded Q at f0, with a core of the given loop gain, as
# the start-up run's AC columns for a 1 A differential probe
proc admittance {f0 capacitance q loopGain} {
    set omega0 [expr {2 * $::pi * $f0}]
    set loss [expr {$omega0 * $capacitance / $q}]
    set inductance [expr {1.0 / ($omega0 ** 2 * $capacitance)}]
    set net [expr {$loss * (1.0 - $loopGain)}]
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {0.8 * $f0 + $k * 0.4 * $f0 / 400}]
        set omega [expr {2 * $::pi * $f}]
        set b [expr {$omega * $capacitance - 1.0 / ($omega * $inductance)}]
        set magnitude [expr {$net ** 2 + $b ** 2}]
        lappend rows [list $f [expr {$net / $magnitude}] [expr {-$b / $magnitude}] 1.0 0.0]
    }
    return [list [expr {$loss * $loopGain}] $rows]
}

# The start-up run files of one code in folder
proc write_startup {folder code f0 sigma q {final 1.2} {length 30e-9}} {
    file mkdir $folder
    set loopGain [expr {1.0 + 2.0 * $q * $sigma / (2 * $::pi * $f0)}]
    lassign [admittance $f0 2e-12 $q $loopGain] core rows
    set channel [open [file join $folder startup_${code}_op.txt] w]
    puts $channel "supply gmn gmp gdsn gdsp"
    puts $channel "1.8 [expr {1.5 * $core}] [expr {0.5 * $core}] 0.001 0.0005"
    close $channel
    set channel [open [file join $folder startup_${code}_ac.txt] w]
    puts $channel "frequency vre vim ire iim"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    lassign [ringing $f0 $sigma 0.5e-3 $final $length] times values
    set channel [open [file join $folder startup_${code}_tran.txt] w]
    puts $channel "time tank"
    foreach time $times value $values {
        puts $channel "$time $value"
    }
    close $channel
    return $loopGain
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

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Envelope and growth

test startup-growth-known {a logistic start at 1.2e9/s reads its rate within 2 %} -body {
    lassign [ringing 2.9e9 1.2e9 0.5e-3 1.2 30e-9] times values
    set peaks [startup::peaks $times $values]
    set kick [startup::kick $peaks]
    within [startup::envelopeRate $peaks $kick] 1.2e9 0.02
} -result 1

test startup-gain-known {growth 1.2e9/s with Q 7 at 2.9 GHz is a loop gain of 1.922} -body {
    format %.3f [startup::gain 1.2e9 7 [expr {2 * $pi * 2.9e9}]]
} -result 1.922

test startup-gain-decay {a decaying ring reads a loop gain below 1} -body {
    lassign [ringing 2.9e9 -0.4e9 0.5e-3 1.2 20e-9] times values
    set peaks [startup::peaks $times $values]
    set sigma [startup::envelopeRate $peaks [startup::kick $peaks]]
    set gain [startup::gain $sigma 7 [expr {2 * $pi * 2.9e9}]]
    list [within $sigma -0.4e9 0.02] [expr {$gain < 1}] [within $gain 0.693 0.01]
} -result {1 1 1}

test startup-growth-too-few {a window holding two peaks fails} -body {
    startup::growth {{1e-9 0.001} {1.2e-9 0.002} {1.4e-9 0.008} {1.6e-9 0.1}} 0.0005 0.005
} -returnCodes error -match glob -result {*too few*}

test startup-peaks-nan {a NaN in the waveform fails} -body {
    startup::peaks {0 1 2 3 4 5} {0 1 nan -1 1 -1}
} -returnCodes error -match glob -result {*non-number*}

test startup-peaks-ragged {times and values of unequal length fail} -body {
    startup::peaks {0 1 2 3} {0 1 -1}
} -returnCodes error -match glob -result {*times against*}

test startup-peaks-flat {a waveform without half cycles fails} -body {
    startup::peaks {0 1 2 3 4} {0.1 0.2 0.3 0.2 0.1}
} -returnCodes error -match glob -result {*too few for an envelope*}

test startup-kick-none {a tank left at rounding noise has no kick} -body {
    startup::kick {{0 3e-16} {1e-10 2e-15} {2e-10 5e-16}}
} -returnCodes error -match glob -result {*no amplitude*}

# Settling

test startup-settle-known {a logistic start settles at its 95 % time} -body {
    lassign [ringing 2.9e9 1.2e9 0.5e-3 1.2 30e-9] times values
    set settled [startup::settle [startup::peaks $times $values]]
    set expected [expr {50e-12 + log((1.2 / 0.5e-3 - 1) / (1 / 0.95 - 1)) / 1.2e9}]
    list [format %.3f [dict get $settled amplitude]] [expr {abs([dict get $settled settle] - $expected) < 0.2e-9}]
} -result {1.200 1}

test startup-settle-growing {a ring still growing at its end fails} -body {
    lassign [ringing 2.9e9 0.3e9 0.5e-3 1.2 30e-9] times values
    startup::settle [startup::peaks $times $values]
} -returnCodes error -match glob -result {*not settled*}

# Tank

test startup-resonance-known {a 2 pF tank of Q 7 at 2.9 GHz} -body {
    lassign [admittance 2.9e9 2e-12 7 1.5] core rows
    set columns {}
    foreach row $rows {
        foreach name {f vr vi ir ii} value $row {
            dict lappend columns $name $value
        }
    }
    dict with columns {}
    set tank [startup::resonance $f $ir $ii $vr $vi]
    list [format %.4f [expr {[dict get $tank frequency] / 1e9}]] \
        [within [dict get $tank capacitance] 2e-12 0.002] \
        [within [startup::tankQ $tank $core] 7.0 0.002]
} -result {2.9000 1 1}

test startup-resonance-none {an admittance without a resonance fails} -body {
    startup::resonance {1 2 3} {1 1 1} {0 0 0} {0.1 0.1 0.1} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*no resonance*}

test startup-tank-lossless {a tank whose loss comes out negative fails} -body {
    startup::tankQ {frequency 2.9e9 conductance -0.01 capacitance 2e-12} 0.005
} -returnCodes error -match glob -result {*not positive*}

# Worst of the codes

test startup-least-orders {the least gain is picked in either order} -body {
    list [startup::least {0 2.5 63 1.9}] [startup::least {63 1.9 0 2.5}] \
        [startup::least {0 1.9 63 2.5}] [startup::least {63 2.5 0 1.9}]
} -result {{63 1.9} {63 1.9} {0 1.9} {0 1.9}}

test startup-least-garbled {a non-number fails} -body {
    startup::least {0 2.5 63 nan}
} -returnCodes error -match glob -result {*not a number*}

# Deck

test startup-deck {the code is set and the models and cells follow the title} -body {
    split [startup::deck "title\n.csparam code=63\n.end" /h/header.spice /h/cells.spice 0] \n
} -result {title {.include /h/header.spice} {.include /h/cells.spice} {.csparam code=0} .end}

test startup-deck-outside {a code beyond the bank fails} -body {
    startup::deck "title\n.csparam code=63\n.end" h n 64
} -returnCodes error -match glob -result {*not '64'*}

# The post script on written runs

test startup-post-known {known gains at both codes, the least printed, in either order} -setup {
    set folder [makeDirectory startup_known]
    set gain0 [write_startup $folder 0 3.1e9 2.0e9 7.5 1.3]
    set gain63 [write_startup $folder 63 2.7e9 0.9e9 6.5 1.1]
    set other [makeDirectory startup_swapped]
    set otherLeast [write_startup $other 0 3.1e9 0.9e9 6.5 1.1]
    write_startup $other 63 2.7e9 2.0e9 7.5 1.3
} -body {
    lassign [run_post $folder] code output
    lassign [run_post $other] codeSwapped swapped
    list $code $codeSwapped \
        [within [figure $output startup_gain_code0] $gain0 0.02] \
        [within [figure $output startup_gain_code63] $gain63 0.02] \
        [within [figure $output startup_gain] $gain63 0.02] \
        [within [figure $swapped startup_gain] $otherLeast 0.02] \
        [format %.2f [figure $output startup_q_code63]] \
        [format %.3f [figure $output startup_amplitude_v]] \
        [format %.3f [figure $swapped startup_amplitude_v]] \
        [within [figure $output startup_growth_per_ns_code63] 0.9 0.02]
} -cleanup {
    removeDirectory startup_known
    removeDirectory startup_swapped
} -result {0 0 1 1 1 1 6.50 1.100 1.100 1}

test startup-post-missing {a missing run fails} -setup {
    set folder [makeDirectory startup_missing]
    write_startup $folder 0 3.1e9 2.0e9 7.5
} -body {
    lassign [run_post $folder] code output
    list $code [string match {*startup_63_op.txt*} $output]
} -cleanup {
    removeDirectory startup_missing
} -result {1 1}

test startup-post-garbled {a garbled waveform fails} -setup {
    set folder [makeDirectory startup_garbled]
    write_startup $folder 0 3.1e9 2.0e9 7.5
    write_startup $folder 63 2.7e9 0.9e9 6.5
    file copy -force [file join $cases startup_garbled.txt] [file join $folder startup_63_tran.txt]
} -body {
    lassign [run_post $folder] code output
    list $code [string match {*non-number*} $output]
} -cleanup {
    removeDirectory startup_garbled
} -result {1 1}

test startup-post-dead {a tank that only rings down fails and gives its gain} -setup {
    set folder [makeDirectory startup_dead]
    write_startup $folder 0 3.1e9 2.0e9 7.5
    write_startup $folder 63 2.7e9 -0.4e9 6.5
} -body {
    lassign [run_post $folder] code output
    list $code [regexp {code 63 does not start, its small-signal loop gain is 0\.[0-9]+} $output]
} -cleanup {
    removeDirectory startup_dead
} -result {1 1}

cleanupTests
