package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib model.tcl]
set cases [file join $here cases oscnoise]
set pi [expr {acos(-1)}]
set boltzmann [expr {4 * 1.380649e-23 * 300.15}]

# An ISF of known shape, in radians after the rising crossing
proc knownGamma {theta} {
    expr {0.15 + 0.8 * cos($theta) - 0.2 * sin(2 * $theta)}
}

# A sine at f, 200 samples a cycle, whose phase steps by Gamma(theta) dq / qmax at each kick;
# kicks every spacing cycles at phases stepped across the cycle, and the frequency drifts by drift
# Hz/s. With tail above zero each kick also drags the phase by tail sin(theta) dq / qmax, decaying
# with relaxation cycles, as the amplitude's settling does. Returns {times values kicks}.
proc kickedSine {f count spacing dq qmax {sign 1} {drift 0.0} {tail 0.0} {relaxation 1.0}} {
    set pi [expr {acos(-1)}]
    set period [expr {1.0 / $f}]
    set kicks {}
    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        set centre [expr {(8 + $k * $spacing + double($k) / $count) * $period + 0.1 * $period}]
        lappend kicks [list $centre $dq]
    }
    set stop [expr {[lindex $kicks end 0] + $spacing * $period}]
    set times {}
    set values {}
    set phase 0.0
    set tails {}
    set next 0
    for {set i 0} {$i * $period / 200 <= $stop} {incr i} {
        set time [expr {$i * $period / 200}]
        while {$next < $count && [lindex $kicks $next 0] <= $time} {
            set centre [lindex $kicks $next 0]
            set theta [expr {fmod(2 * $pi * $f * $centre + $pi * $drift * $centre * $centre + $phase, 2 * $pi)}]
            set phase [expr {$phase + $sign * [knownGamma $theta] * $dq / $qmax}]
            lappend tails $centre [expr {$tail * sin($theta) * $dq / $qmax}]
            incr next
        }
        set dragged $phase
        foreach {centre size} $tails {
            set dragged [expr {$dragged + $size * exp(-($time - $centre) / $period / $relaxation)}]
        }
        lappend times $time
        lappend values [expr {sin(2 * $pi * $f * $time + $pi * $drift * $time * $time + $dragged)}]
    }
    return [list $times $values $kicks]
}

# white densities at K phase points; flicker of one device, K/f into p
proc noisePoints {count pp nn dd {flickerK 0.0} {frequencies {1e3 1e6 3e9}}} {
    set pi [expr {acos(-1)}]
    set points {}
    for {set j 0} {$j < $count} {incr j} {
        set flicker [lmap f $frequencies {expr {$flickerK / $f}}]
        lappend points [dict create theta [expr {2 * $pi * $j / $count}] white [list $pp $nn $dd] \
                            flicker [dict create m.xm1 [list $flicker [lrepeat [llength $frequencies] 0.0] $flicker]]]
    }
    return $points
}

test oscnoise-1.1 {the ISF of kicks on a sine is the known one within 2 %, sign right} -body {
    lassign [kickedSine 3e9 32 10 20e-15 2e-12] times values kicks
    set shifts [model::kickShifts $times $values $kicks [expr {1 / 3e9}] 4 10]
    set isf [model::isfOfKicks $shifts 2e-12 4]
    set worst 0.0
    foreach {theta gamma} [dict get $isf points] {
        set worst [expr {max($worst, abs($gamma - [knownGamma $theta]) / 0.8)}]
    }
    set rms [expr {sqrt(0.15 ** 2 + (0.8 ** 2 + 0.2 ** 2) / 2)}]
    list [expr {$worst < 0.02}] [expr {abs([dict get $isf gamma_rms] / $rms - 1) < 0.02}] \
        [expr {abs([dict get $isf gamma_dc] - 0.15) < 0.016}] [expr {[model::isfAt [dict get $isf coefficients] 0.0] > 0}]
} -result {1 1 1 1}

test oscnoise-1.1drift {a frequency drift ten times the oscillator's leaves the ISF within 2 %} -body {
    lassign [kickedSine 3e9 32 10 20e-15 2e-12 1 -3e14] times values kicks
    set shifts [model::kickShifts $times $values $kicks [expr {1 / 3e9}] 4 10]
    set isf [model::isfOfKicks $shifts 2e-12 4]
    set worst 0.0
    foreach {theta gamma} [dict get $isf points] {
        set worst [expr {max($worst, abs($gamma - [knownGamma $theta]) / 0.8)}]
    }
    list [expr {$worst < 0.02}] [expr {abs([dict get $isf gamma_dc] - 0.15) < 0.016}]
} -result {1 1}

test oscnoise-1.2 {a kick that delays the crossings gives a negative Gamma} -body {
    lassign [kickedSine 3e9 24 10 20e-15 2e-12 -1] times values kicks
    set shifts [model::kickShifts $times $values $kicks [expr {1 / 3e9}] 4 10]
    set isf [model::isfOfKicks $shifts 2e-12 3]
    list [expr {abs([dict get $isf gamma_dc] + 0.15) < 0.016}] [expr {[model::isfAt [dict get $isf coefficients] 0.0] < -0.9}]
} -result {1 1}

test oscnoise-1.3 {twice the charge or half the qmax halves Gamma} -body {
    lassign [kickedSine 3e9 24 10 20e-15 2e-12] times values kicks
    set doubled [lmap kick $kicks {list [lindex $kick 0] [expr {2 * [lindex $kick 1]}]}]
    set rms [expr {sqrt(0.15 ** 2 + (0.8 ** 2 + 0.2 ** 2) / 2)}]
    set charge [dict get [model::isfOfKicks [model::kickShifts $times $values $doubled [expr {1 / 3e9}] 4 10] 2e-12 3] gamma_rms]
    set qmax [dict get [model::isfOfKicks [model::kickShifts $times $values $kicks [expr {1 / 3e9}] 4 10] 1e-12 3] gamma_rms]
    list [expr {abs($charge / $rms - 0.5) < 0.01}] [expr {abs($qmax / $rms - 0.5) < 0.01}]
} -result {1 1}

test oscnoise-1.4 {double kicks that scale as single ones give a linearity of 1} -body {
    lassign [kickedSine 3e9 28 10 20e-15 2e-12] times values kicks
    set kicks [concat [lrange $kicks 0 23] [lmap kick [lrange $kicks 24 end] {list [lindex $kick 0] [expr {2 * [lindex $kick 1]}] 1}]]
    set isf [model::isfOfKicks [model::kickShifts $times $values $kicks [expr {1 / 3e9}] 4 10] 2e-12 3]
    # the sine's last four kicks shift the phase as single ones, so read as double they scale by half
    format %.2f [dict get $isf linearity]
} -result 0.50

test oscnoise-1.4gap {kicks over half the cycle leave a gap of half a cycle} -body {
    lassign [kickedSine 3e9 24 10 20e-15 2e-12] times values kicks
    set shifts [model::kickShifts $times $values $kicks [expr {1 / 3e9}] 4 10]
    set half [lmap shift $shifts {expr {[dict get $shift theta] < acos(-1) ? $shift : [continue]}}]
    list [expr {[dict get [model::isfOfKicks $shifts 2e-12 3] gap] < 0.3}] [expr {[dict get [model::isfOfKicks $half 2e-12 3] gap] > 3.0}]
} -result {1 1}

test oscnoise-1.5 {a window with too few crossings fails} -body {
    lassign [kickedSine 3e9 8 10 20e-15 2e-12] times values kicks
    model::kickShifts $times $values $kicks [expr {1 / 3e9}] 9.8 10
} -returnCodes error -match glob -result {*crossings in a window*}

test oscnoise-1.6 {kicks every 5 cycles with the amplitude's tail give the ISF within 2 % and the tail's time constant} -body {
    lassign [kickedSine 3e9 24 5 20e-15 2e-12 1 -3e13 0.5 1.1] times values kicks
    set period [expr {1 / 3e9}]
    set shifts [model::kickShifts $times $values $kicks $period 1 5 fit]
    set isf [model::isfOfKicks $shifts 2e-12 4]
    set worst 0.0
    foreach {theta gamma} [dict get $isf points] {
        set worst [expr {max($worst, abs($gamma - [knownGamma $theta]) / 0.8)}]
    }
    # the same kicks read without the tail
    set plain 0.0
    foreach {theta gamma} [dict get [model::isfOfKicks [model::kickShifts $times $values $kicks $period 1 5 0] 2e-12 4] points] {
        set plain [expr {max($plain, abs($gamma - [knownGamma $theta]) / 0.8)}]
    }
    list [expr {$worst < 0.02}] [expr {abs([dict get [lindex $shifts 0] relaxation] / 1.1 - 1) < 0.1}] [expr {$plain > 0.05}]
} -result {1 1 1}

test oscnoise-1.6slow {an amplitude tail slower than the search fails} -body {
    lassign [kickedSine 3e9 24 5 20e-15 2e-12 1 -3e13 0.5 8.0] times values kicks
    model::kickShifts $times $values $kicks [expr {1 / 3e9}] 1 5 fit
} -returnCodes error -match glob -result {*settles over*too slowly*}

test oscnoise-1.7 {the kick plan keeps the spacing, doubles the first four and steps the rest over 1.25 cycles} -body {
    set period [expr {1 / 3e9}]
    set plan [model::kickPlan 1e-9 $period 2e-12]
    set kicks [dict get $plan kicks]
    set closest Inf
    foreach earlier [lrange $kicks 0 end-1] later [lrange $kicks 1 end] {
        set closest [expr {min($closest, ([lindex $later 0] - [lindex $earlier 0]) / $period)}]
    }
    set doubles [lmap kick $kicks {expr {[lindex $kick 2] ? [format %.3g [lindex $kick 1]] : [continue]}}]
    set regular [lmap kick $kicks {expr {[lindex $kick 2] ? [continue] : [lindex $kick 0]}}]
    set span [expr {([lindex $regular end] - [lindex $regular 0]) / $period - 5 * ([llength $regular] - 1)}]
    list [llength $kicks] [expr {$closest >= 5}] $doubles [format %.4f $span] \
        [format %.3f [expr {([dict get $plan stop] - [lindex $kicks end 0]) / $period}]]
} -result {24 1 {4e-14 4e-14 4e-14 4e-14} 1.1875 5.000}

test oscnoise-2.1 {sin ISF and one resistor's white noise give the textbook L} -body {
    set white [expr {$boltzmann / 1e3}]
    set result [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 $white 0.0 $white] {1e3 1e6 3e9} 2e-12 {1e5 1e6}]
    set sphi [lindex [dict get $result table] 3]
    set expected [expr {10 * log10(0.5 * $white / (2 * 4e-24 * (2 * $pi * 1e6) ** 2))}]
    format %.3f [expr {10 * log10($sphi / 2) - $expected}]
} -result 0.000

test oscnoise-2.2 {twice qmax gives 6 dB less, twice the noise 3 dB more} -body {
    set white [expr {$boltzmann / 1e3}]
    set base [lindex [dict get [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 $white 0.0 $white] {1e3 1e6 3e9} 2e-12 {1e6}] table] 1]
    set qmax [lindex [dict get [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 $white 0.0 $white] {1e3 1e6 3e9} 4e-12 {1e6}] table] 1]
    set noise [lindex [dict get [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 [expr {2 * $white}] 0.0 [expr {2 * $white}]] {1e3 1e6 3e9} 2e-12 {1e6}] table] 1]
    list [format %.2f [expr {10 * log10($qmax / $base)}]] [format %.2f [expr {10 * log10($noise / $base)}]]
} -result {-6.02 3.01}

test oscnoise-2.3 {uncorrelated p and n noise add; anti-correlated noise of a differential element doubles} -body {
    set s 1e-22
    set single [lindex [dict get [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 $s 0.0 $s] {1e3 1e6 3e9} 2e-12 {1e6}] table] 1]
    set both [lindex [dict get [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 $s $s [expr {2 * $s}]] {1e3 1e6 3e9} 2e-12 {1e6}] table] 1]
    set differential [lindex [dict get [model::phaseNoise {0.0 0.0 1.0} [noisePoints 12 $s $s [expr {4 * $s}]] {1e3 1e6 3e9} 2e-12 {1e6}] table] 1]
    list [format %.3f [expr {$both / $single}]] [format %.3f [expr {$differential / $single}]]
} -result {2.000 4.000}

test oscnoise-2.4 {flicker upconverts by the ISF's DC part squared} -body {
    set flickerK 1e-16
    set result [model::phaseNoise {0.1 0.0 1.0} [noisePoints 12 0.0 0.0 0.0 $flickerK] {1e3 1e6 3e9} 2e-12 {1e4}]
    set sphi [lindex [dict get $result table] 1]
    set expected [expr {0.01 * $flickerK / 1e4 / (4e-24 * (2 * $pi * 1e4) ** 2)}]
    format %.4f [expr {$sphi / $expected}]
} -result 1.0000

test oscnoise-2.5 {a garbled white density fails} -body {
    model::phaseNoise {0.0 0.0 1.0} [noisePoints 4 nan 0.0 1e-22] {1e3 1e6 3e9} 2e-12 {1e6}
} -returnCodes error -match glob -result {*white density*}

test oscnoise-2.6 {an offset outside the noise sweep fails} -body {
    model::phaseNoise {0.0 0.0 1.0} [noisePoints 4 1e-22 0.0 1e-22] {1e4 1e6 3e9} 2e-12 {1e3}
} -returnCodes error -match glob -result {*outside*}

test oscnoise-3.1 {a noise table is read in A^2/Hz with each device's flicker} -body {
    set raw [model::readNoiseRaw [file join $cases good.raw]]
    list [dict get $raw frequency] [lmap v [dict get $raw total] {format %.3e $v}] [lsort [dict keys [dict get $raw flicker]]] \
        [format %.3e [lindex [dict get $raw flicker m.xm1.msky130_fd_pr__nfet_01v8] 1]]
} -result {{1.000000000000000e+03 1.000000000000000e+06 3.000000000000000e+09} {4.000e-18 1.000e-20 1.000e-22} {m.xm1.msky130_fd_pr__nfet_01v8 r.xr1.rbody} 4.000e-21}

foreach {name message} {garbled non-number nocount {no variable or point count} short {not 3 points} nototal {no onoise_spectrum} absent {cannot read}} {
    test oscnoise-3.$name "a $name noise table fails" -body {
        model::readNoiseRaw [file join $cases $name.raw]
    } -returnCodes error -match glob -result "*$message*"
}

test oscnoise-3.points {a phase point whose noise table is missing fails} -body {
    set folder [file join [configure -tmpdir] oscnoise_points]
    file mkdir $folder
    foreach output {p n d} {
        file copy -force [file join $cases good.raw] [file join $folder noise_${output}0.raw]
    }
    file delete -force [file join $folder noise_d1.raw]
    foreach output {p n} {
        file copy -force [file join $cases good.raw] [file join $folder noise_${output}1.raw]
    }
    model::noiseOfPoints $folder [list [dict create theta 0.0] [dict create theta 3.14]] 3e9
} -returnCodes error -match glob -result {*cannot read*noise_d1.raw}

test oscnoise-3.white {the white density at f0 leaves out the flicker there} -body {
    set folder [file join [configure -tmpdir] oscnoise_white]
    file mkdir $folder
    foreach output {p n d} {
        file copy -force [file join $cases good.raw] [file join $folder noise_${output}0.raw]
    }
    lassign [model::noiseOfPoints $folder [list [dict create theta 0.0]] 3e9] frequencies points
    format %.4e [lindex [dict get [lindex $points 0] white] 0]
} -result 9.8667e-23

test oscnoise-4.1 {the coil's half inductance is read from the netlist} -body {
    format %.4g [model::coilHalf [file join $here .. cells coil.spice]]
} -result 8e-10

test oscnoise-4.2 {SPICE numbers with suffixes} -body {
    lmap text {0.8n 1.5meg 2k 10f 3 25mil} {format %.4g [model::spiceNumber $text]}
} -result {8e-10 1.5e+06 2000 1e-14 3 0.000635}

test oscnoise-4.3 {a garbled SPICE number fails} -body {
    model::spiceNumber 0.8x9
} -returnCodes error -match glob -result {*not a SPICE number*}

cleanupTests
