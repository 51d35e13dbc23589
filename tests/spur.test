package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases spur]
set scratch [file join [file dirname [file normalize [info script]]] .. build tests spur]
file mkdir $scratch

set period [expr {1.0 / 96e6}]
set omega [expr {2 * acos(-1) / $period}]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

proc db {a b} {
    expr {20 * log10($a / $b)}
}

# a sine of amplitude at the reference with phase on a ramp of slope V a cycle, from 0 to last
# periods at points a period, every third sample nudged so that the steps are uneven
proc sineOnRamp {amplitude phase slope last {points 50}} {
    global period omega
    set times {}
    set values {}
    for {set i 0} {$i <= $points * $last} {incr i} {
        set t [expr {$i * $period / $points}]
        if {$i % 3 == 1} {
            set t [expr {$t + 0.3 * $period / $points}]
        }
        lappend times $t
        lappend values [expr {0.8 + $slope * $t / $period + $amplitude * sin($omega * $t + $phase)}]
    }
    return [list $times $values]
}

# a fake finished run of model::spurRun in scratch from a case waveform
proc fakeRun {name wave} {
    global scratch cases
    file copy -force [file join $cases $wave] [file join $scratch $name.txt]
    foreach {suffix text} {rc "0\n" log "points = 421\nTotal analysis time (seconds) = 1.5\n"} {
        set channel [open [file join $scratch $name.$suffix] w]
        puts -nonewline $channel $text
        close $channel
    }
    return [dict create workDir $scratch name $name pid 2147483646]
}

# a handle of model::refSpurLock with its lock run done, C1's drift at sensitivity V a cycle per second
proc fakeHandle {wave sensitivity} {
    return [dict create code 1 warmup 2 cycles 8 currents {} cpu_pump 0.0 measured {} \
                found [dict create sensitivity $sensitivity ripple 0.02] \
                lock [dict create offset 1.9e-9 run [fakeRun spur_lock $wave]]]
}

# Fourier components

test spur-sine-1 {a 96 MHz sine on a ramp reads its amplitude within 0.5 dB at every phase} -body {
    set readings {}
    foreach phase {0.0 1.1 2.7 4.4} {
        lassign [sineOnRamp 0.02 $phase 0.002 12] times values
        set result [model::rippleFourier $times $values $period [expr {11 * $period}]]
        lappend readings [dict get $result amplitudes 1]
    }
    set worst 0.0
    foreach reading $readings {
        set worst [expr {max($worst, abs([db $reading 0.02]))}]
    }
    expr {$worst < 0.5 && $worst < 0.01}
} -result 1

test spur-sine-2 {a steep drift neither leaks into the component nor escapes the slope} -body {
    lassign [sineOnRamp 0.002 0.4 0.010 12] times values
    set result [model::rippleFourier $times $values $period [expr {11 * $period}]]
    list [expr {abs([db [dict get $result amplitudes 1] 0.002]) < 0.05}] \
        [near [expr {[dict get $result slope] * $period}] 0.010 1e-3]
} -result {1 1}

test spur-sine-3 {a bare ramp reads no ripple} -body {
    lassign [sineOnRamp 0.0 0.0 0.010 12] times values
    set result [model::rippleFourier $times $values $period [expr {11 * $period}]]
    expr {[dict get $result amplitudes 1] < 1e-6 && [dict get $result amplitudes 2] < 1e-6}
} -result 1

test spur-sine-4 {the amplitude of half and twice the sine reads 6 dB apart} -body {
    set readings {}
    foreach amplitude {0.01 0.02 0.04} {
        lassign [sineOnRamp $amplitude 1.0 0.002 12] times values
        lappend readings [dict get [model::rippleFourier $times $values $period [expr {11 * $period}]] amplitudes 1]
    }
    list [expr {abs([db [lindex $readings 1] [lindex $readings 0]] - 6.0206) < 0.01}] \
        [expr {abs([db [lindex $readings 2] [lindex $readings 1]] - 6.0206) < 0.01}]
} -result {1 1}

test spur-sine-5 {the second harmonic is read apart from the first} -body {
    set analog [wave::read [file join $cases sine_ramp.txt]]
    set result [model::rippleFourier [dict get $analog time] [dict get $analog vctrl] [expr {2.5 * $period}] [expr {10.5 * $period}]]
    list [near [dict get $result amplitudes 1] 0.020 0.005] [near [dict get $result amplitudes 2] 0.005 0.01]
} -result {1 1}

test spur-window-1 {a window that is not whole periods fails} -body {
    lassign [sineOnRamp 0.02 0.0 0.002 12] times values
    model::rippleFourier $times $values $period [expr {10.5 * $period}]
} -returnCodes error -match glob -result {*not a whole number*}

test spur-window-2 {a window beyond the waveform fails} -body {
    lassign [sineOnRamp 0.02 0.0 0.002 12] times values
    model::rippleFourier $times $values [expr {2 * $period}] [expr {14 * $period}]
} -returnCodes error -match glob -result {*outside the waveform*}

test spur-window-3 {times that do not rise fail} -body {
    model::rippleFourier {0 5e-9 5e-9 2.1e-8 2.2e-8} {0.8 0.8 0.8 0.8 0.8} 0 [expr {2 * $period}]
} -returnCodes error -match glob -result {*do not rise*}

# one run's figures from a waveform file

test spur-run-1 {a run's waveform gives its ripple and C1's drift} -body {
    set figures [model::spurFigures [wave::read [file join $cases sine_ramp.txt]] [expr {$period / 2}] 2 8 {0.45 1.25}]
    list [expr {abs([db [dict get $figures ripple] 0.02]) < 0.05}] [near [dict get $figures drift_c1] 3e-5 0.01] \
        [near [dict get $figures drift_vctrl] 0.002 0.01]
} -result {1 1 1}

test spur-run-2 {vctrl outside the lock window fails} -body {
    model::spurFigures [wave::read [file join $cases sine_ramp.txt]] [expr {$period / 2}] 2 8 {0.45 0.82}
} -returnCodes error -match glob -result {*outside the lock window*}

test spur-run-3 {a missing column fails} -body {
    model::spurFigures [wave::read [file join $cases nocolumn.txt]] [expr {$period / 2}] 2 8 {0.45 1.25}
} -returnCodes error -match glob -result {*recorded no c1*}

test spur-run-4 {a garbled waveform fails} -body {
    wave::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*non-number*}

test spur-run-5 {a waveform that ends early fails} -body {
    model::spurFigures [wave::read [file join $cases short.txt]] [expr {$period / 2}] 2 8 {0.45 1.25}
} -returnCodes error -match glob -result {*outside the waveform*}

test spur-run-6 {a missing waveform fails} -body {
    wave::read [file join $cases absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

# sideband

test spur-sideband-1 {a 20 mV ripple on 35 MHz/V reads its known sideband, and twice either does not} -body {
    set known [expr {20 * log10(35e6 * 0.02 / 96e6 / 2)}]
    list [expr {abs([model::sidebandDbc 35e6 0.02 96e6] - $known) < 0.01}] \
        [expr {abs([model::sidebandDbc 35e6 0.04 96e6] - $known) > 0.5}] \
        [expr {abs([model::sidebandDbc 70e6 0.02 96e6] - $known) > 0.5}] \
        [format %.2f $known]
} -result {1 1 1 -48.76}

test spur-sideband-2 {a gain that is not positive fails} -body {
    model::sidebandDbc 0 0.02 96e6
} -returnCodes error -match glob -result {*positive kvco*}

test spur-collect-1 {the collect reads the spur at the LO 6 dB below the oscillator's} -body {
    set figures [dict get [model::refSpurCollect [fakeHandle sine_ramp.txt 3.6e6] 35e6 25e-12 0.2 0] figures]
    set known [expr {20 * log10(35e6 * 0.02 / 96e6 / 2)}]
    list [expr {abs([dict get $figures spur_osc_dbc] - $known) < 0.5}] \
        [expr {abs([dict get $figures spur_dbc] - ($known - 6.0206)) < 0.5}] \
        [expr {abs([dict get $figures spur_dbc] - $known) > 5}] \
        [dict get $figures offset_ns] [format %.1f [dict get $figures offset_error_ps]]
} -result {1 1 1 1.9000 8.3}

test spur-collect-2 {twice the gain reads 6 dB higher} -body {
    set one [dict get [model::refSpurCollect [fakeHandle sine_ramp.txt 3.6e6] 35e6 25e-12 0.2 0] figures spur_dbc]
    set two [dict get [model::refSpurCollect [fakeHandle sine_ramp.txt 3.6e6] 70e6 25e-12 0.2 0] figures spur_dbc]
    expr {abs($two - $one - 6.02) < 0.02}
} -result 1

test spur-collect-3 {a lock run that still drifts fails} -body {
    model::refSpurCollect [fakeHandle sine_ramp.txt 1e6] 35e6 25e-12 0.2 0
} -returnCodes error -match glob -result {*ps from lock*}

test spur-collect-4 {a ripple that is still growing fails} -body {
    model::refSpurCollect [fakeHandle growing.txt 3.6e6] 35e6 25e-12 0.2 0
} -returnCodes error -match glob -result {*not yet periodic*}

test spur-collect-5 {a gain that is not a number fails} -body {
    model::refSpurCollect [fakeHandle sine_ramp.txt 3.6e6] nan
} -returnCodes error -match glob -result {*gain in Hz/V*}

# lock offset from two runs

proc runAt {drift ripple} {
    dict create drift_c1 $drift ripple $ripple ripple2 [expr {$ripple / 4}] vctrl_mean 0.8 drift_vctrl $drift
}

test spur-lock-1 {the drift is interpolated to zero between unequal drifts} -body {
    set found [model::lockInterpolate [list 1.8e-9 [runAt -6e-4 0.020]] [list 2.0e-9 [runAt 2e-4 0.024]]]
    list [format %.4f [expr {1e9 * [dict get $found offset]}]] [format %.4f [expr {1e3 * [dict get $found ripple]}]] \
        [format %.3f [expr {1e-6 * [dict get $found sensitivity]}]]
} -result {1.9500 23.0000 4.000}

test spur-lock-2 {a zero beyond both runs is extrapolated within reach} -body {
    set found [model::lockInterpolate [list 1.8e-9 [runAt -6e-4 0.020]] [list 2.0e-9 [runAt -2e-4 0.024]]]
    format %.4f [expr {1e9 * [dict get $found offset]}]
} -result 2.1000

test spur-lock-3 {a drift that falls as fdiv lags more fails} -body {
    model::lockInterpolate [list 1.8e-9 [runAt 2e-4 0.020]] [list 2.0e-9 [runAt -6e-4 0.024]]
} -returnCodes error -match glob -result {*falls*}

test spur-lock-4 {offsets in the wrong order fail} -body {
    model::lockInterpolate [list 2.0e-9 [runAt 2e-4 0.024]] [list 1.8e-9 [runAt -6e-4 0.020]]
} -returnCodes error -match glob -result {*two rising offsets*}

test spur-lock-5 {a zero far beyond the runs is no lock offset} -body {
    model::lockInterpolate [list 1.8e-9 [runAt -1.0e-3 0.020]] [list 2.0e-9 [runAt -0.9e-3 0.024]]
} -returnCodes error -match glob -result {*no run is near lock*}

# stimulus

test spur-stimulus-1 {fdiv lags ref by the offset, the clear ends before the first edge, the code is set} -body {
    set path [file join $scratch stimulus.txt]
    model::spurStimulus $path [expr {$period / 2}] 1.9e-9 4 6
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set refRise {}
    set fdivRise {}
    set clear {}
    set previous {0s 0s 0s}
    foreach line $lines {
        lassign $line t ref fdiv clrb hold icp2 icp1 icp0
        if {$ref eq "1s" && [lindex $previous 0] eq "0s" && $refRise eq {}} { set refRise $t }
        if {$fdiv eq "1s" && [lindex $previous 1] eq "0s" && $fdivRise eq {}} { set fdivRise $t }
        if {$clrb eq "1s" && $clear eq {}} { set clear $t }
        set previous [list $ref $fdiv $clrb]
    }
    list [format %.3f [expr {1e9 * ($fdivRise - $refRise)}]] [expr {$clear < $refRise}] \
        [lrange [lindex $lines end] 4 7] [llength $lines]
} -result {1.900 1 {0s 1s 1s 0s} 18}

test spur-stimulus-4 {fdiv lags ref by each cycle's own offset} -body {
    set path [file join $scratch stimulus_lags.txt]
    model::edgeStimulus $path [expr {$period / 2}] {1.9e-9 2.3e-9 0.4e-9} 1
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set refRises {}
    set fdivRises {}
    set previous {0s 0s}
    foreach line $lines {
        lassign $line t ref fdiv
        if {$ref eq "1s" && [lindex $previous 0] eq "0s"} { lappend refRises $t }
        if {$fdiv eq "1s" && [lindex $previous 1] eq "0s"} { lappend fdivRises $t }
        set previous [list $ref $fdiv]
    }
    lmap r $refRises f $fdivRises {format %.3f [expr {1e9 * ($f - $r)}]}
} -result {1.900 2.300 0.400}

test spur-stimulus-5 {a lag beyond half a period fails} -body {
    model::edgeStimulus [file join $scratch stimulus_bad.txt] [expr {$period / 2}] {1.9e-9 6e-9} 1
} -returnCodes error -match glob -result {*outside the first half period}

test spur-stimulus-2 {a code outside 0 to 7 fails} -body {
    model::pumpBits 8
} -returnCodes error -match glob -result {*0 to 7*}

test spur-stimulus-3 {code bits} -body {
    list [model::pumpBits 1] [model::pumpBits 6]
} -result {{0 0 1} {1 1 0}}

test spur-side-odd {runs either side of lock over an odd number of cycles fail before they start} -body {
    set saved $model::spurSideCycles
    set model::spurSideCycles {12 7}
    try {
        model::refSpurStart [file join $scratch side] [file join $scratch none.spice] [file join $scratch none.spice] 1.8 1 0.8
    } finally {
        set model::spurSideCycles $saved
    }
} -returnCodes error -match glob -result {*even number of cycles*not 7}

cleanupTests
