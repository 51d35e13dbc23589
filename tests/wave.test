package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib wave.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test wave-read-columns {columns come back by name} -body {
    set data [wave::read [file join $cases wave_ramp.txt]]
    list [dict keys $data] [dict get $data v(a)]
} -result {{time v(a) v(b)} {0 1 2 0}}

test wave-read-missing {a missing file fails} -body {
    wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {wave: cannot read*}

test wave-read-ragged {a short row fails} -body {
    wave::read [file join $cases wave_ragged.txt]
} -returnCodes error -match glob -result {*line 3 has 1 values, not 2*}

test wave-read-garbled {a non-number fails} -body {
    wave::read [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*non-number*}

test wave-read-nan {a NaN is not a number here} -body {
    wave::read [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*non-number*}

test wave-crossings-rise {rising crossings are interpolated} -body {
    wave::crossings {0 1 2 3 4} {0 2 0 2 0} 1 rise
} -result {0.5 2.5}

test wave-crossings-fall {falling crossings are not rising ones} -body {
    wave::crossings {0 1 2 3 4} {0 2 0 2 0} 1 fall
} -result {1.5 3.5}

test wave-crossings-both {both edges in time order} -body {
    wave::crossings {0 1 2} {0 4 0} 1 both
} -result {0.25 1.75}

test wave-crossings-unequal {unequal lengths fail} -body {
    wave::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*times against*}

test wave-periods {successive differences} -body {
    wave::periods {1.0 3.0 7.0}
} -result {2.0 4.0}

test wave-at {interpolated value between points and at the ends} -body {
    list [wave::at {0 1 2} {0 1.8 0} 0.5] [wave::at {0 1 2} {0 1.8 0} 2]
} -result {0.9 0.0}

test wave-at-outside {a time outside the waveform fails} -body {
    wave::at {0 1 2} {0 1.8 0} 3
} -returnCodes error -match glob -result {*outside*}

test wave-at-unequal {unequal lengths fail} -body {
    wave::at {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 times and 2 values*}

cleanupTests
