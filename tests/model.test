package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]

# a saturating law of vctrl, zero at 0.85 V and about 22 MHz/V there
set levels {0.1 0.25 0.4 0.55 0.7 0.85 1.0 1.15 1.3 1.45 1.6}
proc law {v} {
    expr {8e6 * (tanh(($v - 0.8) / 0.35) - tanh(0.05 / 0.35))}
}

# known oscillator parameters: the law tabled at the levels, the bank law and the gain's share per code
set values [lmap v $levels {law $v}]
set known [dict create r0 0.4700 r1 -0.00120 r2 2.0e-6 rs 0.0 gcode 0.004 ccentre 30 scentre 3 vcentre 0.85 \
               vmin 0.1 vmax 1.6 knots $levels values $values slopes [model::splineSlopes $levels $values]]

# a table from known oscillator parameters: ends of the bank at 0.85 V, three codes swept
proc table {parameters} {
    global levels
    set table {}
    foreach code {0 63} {
        lappend table $code 0.85 [model::frequency $parameters $code 0.85]
    }
    foreach code {29 30 31} {
        foreach v $levels {
            lappend table $code $v [model::frequency $parameters $code $v]
        }
    }
    return $table
}

# a linear oscillator at 20 MHz/V over 0.4 to 1.3 V
set linear {r0 0.461509 r1 0 r2 0 rs 0 gcode 0 ccentre 0 scentre 0 vcentre 0.85 vmin 0.4 vmax 1.3
            knots {0.4 1.3} values {-9e6 9e6} slopes {20e6 20e6}}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

test model-solve {a 2 by 2 system} -body {
    lmap x [model::solve {{2 1} {1 3}} {3 5}] {format %.6f $x}
} -result {0.800000 1.400000}

test model-solve-singular {a singular system fails} -body {
    model::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test model-polyfit {a cubic about a centre is recovered} -body {
    set xs {0.4 0.6 0.8 1.0 1.2}
    set ys [lmap x $xs {expr {1.0 + 2.0 * ($x - 0.85) - 3.0 * pow($x - 0.85, 2) + 0.5 * pow($x - 0.85, 3)}}]
    lmap c [model::polyfit $xs $ys 3 0.85] {format %.6f $c}
} -result {1.000000 2.000000 -3.000000 0.500000}

test model-polyfit-short {too few points for the degree fail} -body {
    model::polyfit {1 2 3} {1 2 3} 3
} -returnCodes error -match glob -result {*cannot fit degree 3*}

test model-frequency-law {at the centre code the frequency is the bank's less the table's offset, at the knots and between} -body {
    set f0 [expr {1e9 / sqrt(0.47)}]
    list [format %.1f [expr {[model::frequency $known 30 0.85] - $f0}]] \
         [format %.1f [expr {[model::frequency $known 30 0.4] - $f0 - [law 0.4]}]] \
         [expr {abs([model::frequency $known 30 0.62] - $f0 - [law 0.62]) < 20e3}] \
         [expr {[model::frequency $known 30 0.9] > [model::frequency $known 30 0.8]}]
} -result {0.0 0.0 1 1}

test model-frequency-code {the table's offsets scale by 1 + gcode x away from the centre code} -body {
    set f0 [expr {1e9 / sqrt(0.47 - 0.0012 * 10 + 2e-6 * 100)}]
    expr {abs([model::frequency $known 40 1.3] - $f0 - 1.04 * [law 1.3]) < 1e-3}
} -result 1

test model-frequency-clamped {vctrl beyond the characterised span pins the frequency} -body {
    list [expr {[model::frequency $known 30 1.9] == [model::frequency $known 30 1.6]}] \
         [expr {[model::frequency $known 30 -0.2] == [model::frequency $known 30 0.1]}] \
         [expr {[model::frequency $known 30 1.6] > [model::frequency $known 30 1.55]}]
} -result {1 1 1}

test model-fit-vco {the oscillator fit recovers known parameters} -body {
    set fit [model::fitVco [table $known] 30]
    set result {}
    foreach key {r0 r1 r2 gcode} {
        lappend result $key [near [dict get $fit $key] [dict get $known $key] 1e-6]
    }
    set worst 0.0
    foreach key {values slopes} {
        foreach a [dict get $fit $key] b [dict get $known $key] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    lappend result [expr {$worst < 1e-3}] ccentre [dict get $fit ccentre] vmin [dict get $fit vmin] vmax [dict get $fit vmax]
} -result {r0 1 r1 1 r2 1 gcode 1 1 ccentre 30 vmin 0.1 vmax 1.6}

test model-fit-vco-law {the fit to a saturating law is exact at its points and within 10 kHz between} -body {
    set table {}
    foreach code {0 63} {
        lappend table $code 0.85 [expr {1e9 / sqrt(0.47 - 0.0012 * ($code - 30) + 2e-6 * ($code - 30) ** 2)}]
    }
    foreach code {29 30 31} {
        set f0 [expr {1e9 / sqrt(0.47 - 0.0012 * ($code - 30) + 2e-6 * ($code - 30) ** 2)}]
        foreach v [lreverse $levels] {
            lappend table $code $v [expr {$f0 + (1 + 0.004 * ($code - 30)) * [law $v]}]
        }
    }
    set fit [model::fitVco $table 30]
    set f0 [expr {1e9 / sqrt(0.47)}]
    set atPoints 0.0
    foreach v $levels {
        set atPoints [expr {max($atPoints, abs([model::frequency $fit 30 $v] - $f0 - [law $v]))}]
    }
    set between 0.0
    for {set v 0.1} {$v <= 1.6} {set v [expr {$v + 0.005}]} {
        set between [expr {max($between, abs([model::frequency $fit 30 $v] - $f0 - [law $v]))}]
    }
    set gain [expr {([model::frequency $fit 30 0.851] - [model::frequency $fit 30 0.849]) / 0.002}]
    list [expr {$atPoints < 1e-3}] [expr {$between < 10e3}] [expr {$between > 1e3}] \
         [near [dict get $fit gcode] 0.004 1e-6] [near $gain [expr {8e6 / 0.35 / cosh(0.05 / 0.35) ** 2}] 0.01]
} -result {1 1 1 1 1}

test model-fit-vco-monotone {points that flatten at the ends give a curve that never turns back} -body {
    set table {}
    foreach v {0.1 0.2 0.3 0.4 0.85 1.3 1.4 1.5 1.6} f {1.4600 1.4600 1.4601 1.4640 1.4720 1.4800 1.4839 1.4840 1.4840} {
        lappend table 30 $v [expr {$f * 1e9}]
    }
    set fit [model::fitVco $table 30]
    set previous 0.0
    set falls 0
    for {set v 0.1} {$v <= 1.6} {set v [expr {$v + 0.002}]} {
        set f [model::frequency $fit 30 $v]
        if {$f < $previous} { incr falls }
        set previous $f
    }
    set falls
} -result 0

test model-fit-vco-order {the fit does not depend on the table's order} -body {
    set table [table $known]
    set reversed {}
    foreach {c v f} $table { set reversed [linsert $reversed 0 $c $v $f] }
    set a [model::fitVco $table 30]
    set b [model::fitVco $reversed 30]
    expr {[near [dict get $a r1] [dict get $b r1] 1e-9] && [near [dict get $a k11] [dict get $b k11] 1e-9]}
} -result 1

test model-fit-vco-preset {a preset code without a sweep fails} -body {
    model::fitVco [table $known] 63
} -returnCodes error -match glob -result {*needs at least four vctrl points*}

test model-fit-vco-twice {a preset code with two points at one vctrl fails} -body {
    model::fitVco {30 0.4 1.46e9 30 0.85 1.47e9 30 0.85 1.471e9 30 1.0 1.475e9 30 1.3 1.48e9} 30
} -returnCodes error -match glob -result {*two points at 0.85 V*}

test model-fit-vco-centre {a sweep that does not reach the centre vctrl fails} -body {
    model::fitVco {30 0.1 1.46e9 30 0.2 1.461e9 30 0.3 1.462e9 30 0.4 1.463e9} 30
} -returnCodes error -match glob -result {*do not reach 0.85 V*}

test model-fit-vco-size {a sweep with more points than lo.va's table fails} -body {
    set table {}
    for {set i 0} {$i <= 16} {incr i} {
        lappend table 30 [expr {0.1 + 0.09 * $i}] [expr {1.46e9 + 1e6 * $i}]
    }
    model::fitVco $table 30
} -returnCodes error -match glob -result {*more than lo.va's 16*}

test model-spline-slopes {the spline is exact on a cubic, not-a-knot at both ends} -body {
    set xs {0.1 0.3 0.4 0.7 1.0 1.6}
    set ys [lmap x $xs {expr {2.0 + $x - 0.5 * $x * $x + 0.1 * $x ** 3}}]
    set slopes [model::splineSlopes $xs $ys]
    set worst 0.0
    foreach x $xs d $slopes {
        set worst [expr {max($worst, abs($d - (1 - $x + 0.3 * $x * $x)))}]
    }
    list [expr {$worst < 1e-9}] [expr {abs([model::hermite $xs $ys $slopes 0.55] - (2.0 + 0.55 - 0.5 * 0.55 ** 2 + 0.1 * 0.55 ** 3)) < 1e-12}]
} -result {1 1}

test model-spline-garbled {points out of order, too few or unequal lists fail, as does a point off the table} -body {
    list [catch {model::splineSlopes {0.1 0.3 0.2 0.4} {1 2 3 4}}] [catch {model::splineSlopes {0.1 0.2 0.3} {1 2 3}}] \
         [catch {model::splineSlopes {0.1 0.2 0.3 0.4} {1 2 3}}] [catch {model::hermite {0.1 0.2} {1 2} {0 0} 0.3}]
} -result {1 1 1 1}

test model-fit-vco-garbled {a garbled table fails} -body {
    model::fitVco {30 0.85 1.47e9 30 0.9 oops} 30
} -returnCodes error -match glob -result {*holds 'oops'*}

test model-fit-vco-ragged {a table that is not in triples fails} -body {
    model::fitVco {30 0.85 1.47e9 30 0.9} 30
} -returnCodes error -match glob -result {*triples*}

test model-preset-code {the code nearest the target, either way round} -body {
    set table {10 0.85 1.4700e9 11 0.85 1.4660e9 12 0.85 1.4620e9}
    set reversed {12 0.85 1.4620e9 11 0.85 1.4660e9 10 0.85 1.4700e9}
    list [model::presetCode $table 1.4685e9] [model::presetCode $reversed 1.4685e9] \
         [model::presetCode $table 1.4675e9] [model::presetCode $reversed 1.4675e9]
} -result {10 10 11 11}

test model-preset-code-centre {the preset code is judged at 0.85 V, not at the sweep's ends} -body {
    model::presetCode {5 0.5 1.460e9 5 0.85 1.472e9 5 1.2 1.480e9 6 0.5 1.4715e9 6 0.85 1.476e9 6 1.2 1.485e9} 1.472e9
} -result 5

test model-solve-vctrl {the vctrl that gives the target on a linear oscillator} -body {
    set f0 [model::frequency $linear 0 0.85]
    format %.6f [model::solveVctrl $linear 0 [expr {$f0 + 2e6}]]
} -result 0.950000

test model-solve-vctrl-reach {a target beyond the code's span fails} -body {
    model::solveVctrl $linear 0 1.5e9
} -returnCodes error -match glob -result {*does not reach*}

# pump currents out of the pump: up less bleed, down and bleed as sinks, hold with the bleed off
proc pumpTable {vdd} {
    set table [dict create v {} iup {} idn {} ioff {} ihold {}]
    for {set i 0} {$i <= 180} {incr i} {
        set v [expr {$i * 0.01}]
        set up [expr {400e-6 * (1 + 0.05 * ($v - 0.85)) * (1 - exp(-max($vdd - $v, 0) / 0.08))}]
        set down [expr {380e-6 * (1 - 0.04 * ($v - 0.85)) * (1 - exp(-$v / 0.06))}]
        set bleed [expr {70e-6 * (1 - exp(-$v / 0.05))}]
        set hold [expr {2e-3 * (0.86 - $v)}]
        dict lappend table v $v
        dict lappend table iup [expr {$up - $bleed}]
        dict lappend table idn [expr {-$down - $bleed}]
        dict lappend table ioff [expr {-$bleed}]
        dict lappend table ihold $hold
    }
    return $table
}

test model-fit-pump {the pump fit recovers currents, slopes, headroom and hold} -body {
    set fit [model::fitPump [pumpTable 1.8] 1.8]
    list [near [dict get $fit iup] 400e-6 0.01] [near [dict get $fit idn] 380e-6 0.01] \
         [near [dict get $fit ibleed] 70e-6 0.01] [near [dict get $fit sup] 0.05 0.1] \
         [near [dict get $fit sdn] -0.04 0.1] [near [dict get $fit hup] 0.08 0.05] \
         [near [dict get $fit hdn] 0.06 0.05] [near [dict get $fit ghold] 2e-3 0.01] \
         [near [dict get $fit vhold] 0.86 0.001]
} -result {1 1 1 1 1 1 1 1 1}

test model-fit-pump-swapped {up and down are not swapped} -body {
    set fit [model::fitPump [pumpTable 1.8] 1.8]
    expr {[dict get $fit iup] > [dict get $fit idn]}
} -result 1

test model-fit-pump-missing {a missing column fails} -body {
    model::fitPump [dict remove [pumpTable 1.8] ihold] 1.8
} -returnCodes error -match glob -result {*no column ihold*}

test model-fit-pump-short {a column shorter than v fails} -body {
    set table [pumpTable 1.8]
    dict set table idn [lrange [dict get $table idn] 1 end]
    model::fitPump $table 1.8
} -returnCodes error -match glob -result {*not as long as v*}

test model-fit-pump-dead {a pump with no up current fails} -body {
    set table [pumpTable 1.8]
    dict set table iup [dict get $table ioff]
    model::fitPump $table 1.8
} -returnCodes error -match glob -result {*not positive*}

test model-vcd {edges read from an eprvcd file} -body {
    set signals [model::readVcd [file join $cases model_edges.vcd]]
    list [lmap t [model::rises [dict get $signals ck]] {format %.2f [expr {$t * 1e9}]}] \
         [lmap t [model::rises [dict get $signals fdiv]] {format %.2f [expr {$t * 1e9}]}]
} -result {{1.00 2.00 3.00 4.00 5.00 6.00 7.00} {2.30 5.30}}

test model-vcd-counts {clock edges in each divider period} -body {
    set signals [model::readVcd [file join $cases model_edges.vcd]]
    model::counts [model::rises [dict get $signals ck]] [model::rises [dict get $signals fdiv]] 30e-12
} -result 3

test model-vcd-delay {delay from the clock edge before each output edge} -body {
    set signals [model::readVcd [file join $cases model_edges.vcd]]
    format %.3e [model::edgeDelay [model::rises [dict get $signals ck]] [model::rises [dict get $signals fdiv]]]
} -result 3.000e-10

test model-vcd-missing {a missing edge file fails} -body {
    model::readVcd [file join $cases model_none.vcd]
} -returnCodes error -match glob -result {*cannot read*}

test model-vcd-garbled {a garbled edge file fails} -body {
    model::readVcd [file join $cases model_garbled.vcd]
} -returnCodes error -match glob -result {*unreadable line*}

test model-counts-uneven {uneven periods are counted each on its own} -body {
    model::counts {1 2 3 4 5 6 7 8 9 10 11 12} {0.5 4.5 9.5 11.5} 0.1
} -result {4 5 2}

test model-window-frequency {the mean frequency of a sine in a window} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 1.472e9 * $t + 0.3)}]
    }
    format %.4f [expr {[lindex [model::windowFrequencies $times $values {2e-9 19e-9}] 0] / 1e9}]
} -result 1.4720

test model-reference-edges {the phase error from cycle 1 and the step from its cycle} -body {
    set edges [model::referenceEdges 5 1e-9 0.5e-9 0.1e-9 3]
    set period [expr {1 / 96e6}]
    lmap t $edges k {0 1 2 3 4} {format %.3f [expr {($t - 1e-9 - $k * $period) * 1e9}]}
} -result {0.000 0.500 0.500 0.600 0.600}

test model-code-bits {thermometer segments from t0 and binary bits} -body {
    model::codeBits 27
} -result {t6 0 t5 0 t4 0 t3 0 t2 1 t1 1 t0 1 b2 0 b1 1 b0 1}

test model-first-cut {blocks missing from the netlist keep their first-cut figures} -body {
    set fit [model::characterise [file join [configure -tmpdir] model_first_cut] none \
                 [file join $cases model_netlist.spice] [model::target 15 349525] 1.8]
    list [dict get $fit sources] [dict get $fit divider] [dict get $fit pump iup] [format %.3f [dict get $fit vstart]]
} -result {{} 300e-12 400e-6 0.850}

test model-has-cell {a subcircuit is found by name only} -body {
    set netlist [file join $cases model_netlist.spice]
    list [model::hasCell $netlist filt] [model::hasCell $netlist fil] [model::hasCell $netlist vco]
} -result {1 0 0}

test model-target {the LO target at reset's channel} -body {
    format %.3f [expr {[model::target 15 349525] / 1e6}]
} -result 1472.000

# a run whose LO phase relaxes to a frequency error of 500 Hz
proc syntheticRun {error} {
    set times {}
    set delta {}
    set vctrl {}
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend delta [expr {2.0 * exp(-$t / 2e-6) + $error * $t}]
        lappend vctrl 0.85
    }
    set ck {}
    set fdiv {}
    return [dict create analog [dict create time $times delta $delta vctrl $vctrl] \
                edges [dict create ck {0 0 1e-9 1} fdiv {0 0 2e-9 1}]]
}

test model-settling {a run within the limit settles after its transient} -body {
    set figures [model::settling [syntheticRun 500.0] 10.667e-6 1e3]
    list [dict get $figures settled] [near [dict get $figures final_error] 500.0 0.01] \
         [expr {[dict get $figures settle_time] > 10e-6 && [dict get $figures settle_time] < 30e-6}] \
         [near [expr {[dict get $figures settle_time] + [dict get $figures held]}] [expr {40e-6 - 10.667e-6 / 2}] 0.01]
} -result {1 1 1 1}

test model-settling-off {a run 2 kHz off never settles} -body {
    dict get [model::settling [syntheticRun -2000.0] 10.667e-6 1e3] settled
} -result 0

# bank law

# the same oscillator with a segment term, and a table that holds codes on both sides of segment edges
set segmented [dict merge $known {rs 0.0008 scentre 3}]
proc bankTable {parameters} {
    set table [table $parameters]
    foreach code {7 56} {
        lappend table $code 0.85 [model::frequency $parameters $code 0.85]
    }
    return $table
}

test model-bank-law {the fit recovers the segment term of the bank law} -body {
    set fit [model::fitVco [bankTable $segmented] 30]
    list [near [dict get $fit rs] 0.0008 1e-6] [near [dict get $fit r1] -0.00120 1e-6] \
         [near [dict get $fit r2] 2.0e-6 1e-6] [dict get $fit scentre]
} -result {1 1 1 3}

test model-bank-law-code {a segment adds rs beyond eight binary units: codes 7 and 8 against a known law} -body {
    set law {r0 0.45 r1 0.001 r2 0 rs 0.002 gcode 0 ccentre 0 scentre 0 vcentre 0.85 vmin 0.4 vmax 1.3
             knots {0.4 1.3} values {0 0} slopes {0 0}}
    list [format %.6f [expr {pow(1e9 / [model::frequency $law 7 0.85], 2)}]] \
         [format %.6f [expr {pow(1e9 / [model::frequency $law 8 0.85], 2)}]]
} -result {0.457000 0.460000}

test model-bank-law-one-segment {codes within one segment leave the segment term at zero} -body {
    set table {}
    foreach code {24 25 26 27} {
        foreach v {0.1 0.4 0.6 0.85 1.0 1.3 1.6} {
            lappend table $code $v [model::frequency $known $code $v]
        }
    }
    dict get [model::fitVco $table 25] rs
} -result 0.0

test model-fit-error {the worst error of a fit, signed, whichever order the table is in} -body {
    set fit [model::fitVco [bankTable $segmented] 30]
    set table [list 0 0.85 [expr {[model::frequency $fit 0 0.85] - 2e6}] 63 0.85 [expr {[model::frequency $fit 63 0.85] + 1e6}] \
                   30 0.85 [model::frequency $fit 30 0.85]]
    set reversed [lreverse [lmap {c v f} $table {list $f $v $c}]]
    set reversed [concat {*}[lmap {f v c} [concat {*}$reversed] {list $c $v $f}]]
    set a [model::fitError $fit $table]
    set b [model::fitError $fit $reversed]
    list [format %.0f [dict get $a hz]] [dict get $a code] [format %.0f [dict get $b hz]] [dict get $b code] [dict get $a points]
} -result {2000000 0 2000000 0 3}

test model-fit-error-outside {a table with no point in the fitted vctrl span fails} -body {
    model::fitError $known {30 1.7 1.4e9}
} -returnCodes error -match glob -result {*no point*}

# serial port

test model-write-frame {a ctrl write is a zero read flag, address 0 and the data, MSB first} -body {
    list [model::writeFrame 0 0x0f] [model::writeFrame 5 0x81]
} -result {{0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1} {0 0 0 0 0 1 0 1 1 0 0 0 0 0 0 1}}

test model-write-frame-garbled {an address or data out of range or not a number fails} -body {
    list [catch {model::writeFrame 128 0}] [catch {model::writeFrame 0 256}] [catch {model::writeFrame 0 x}]
} -result {1 1 1}

# sdi sampled on each sclk rise while sen is high
proc sampled {levels} {
    set bits {}
    set sclk 0
    set sen 0
    set rises {}
    foreach {t c e d} $levels {
        if {$c && !$sclk && $e} {
            lappend bits $d
            lappend rises $t
        }
        set sclk $c
        set sen $e
    }
    return [list $bits $rises]
}

test model-serial-levels {the frame is read back on the sclk rises, a period apart, half a period in} -body {
    set frame [model::writeFrame 3 0xa5]
    lassign [sampled [model::serialLevels 1e-6 100e-9 [list $frame]]] bits rises
    list [expr {$bits eq $frame}] [llength $rises] [format %.3f [expr {1e6 * [lindex $rises 0]}]] \
         [format %.3f [expr {1e6 * ([lindex $rises end] - [lindex $rises 0])}]]
} -result {1 16 1.050 1.500}

test model-serial-levels-frames {two frames, sen low between them} -body {
    set levels [model::serialLevels 0 100e-9 [list [model::writeFrame 0 1] [model::writeFrame 1 2]]]
    set lows 0
    set previous 0
    foreach {t c e d} $levels {
        if {$previous && !$e} { incr lows }
        set previous $e
    }
    list [lindex [sampled $levels] 0] $lows
} -result {{0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 1 0} 2}

test model-serial-garbled {a frame with a bit that is not 0 or 1, or an empty frame, fails} -body {
    list [catch {model::serialLevels 0 1e-7 {{0 1 2}}}] [catch {model::serialLevels 0 1e-7 {{}}}]
} -result {1 1}

# bank codes and the lock's parts

test model-bank-codes {the codes a search passes through, from an edge file} -body {
    set edges [model::readVcd [file join $cases model_lock.vcd]]
    list [model::bankCodes $edges] [model::bankCodeAt $edges 10e-6] [model::bankCodeAt $edges 1e-3]
} -result {{0 32 48 40 44 42 43} 32 43}

test model-bank-code-gap {a thermometer code with a gap fails} -body {
    set edges {}
    foreach name {t6 t5 t4 t3 t2 t1 t0 b2 b1 b0} {
        dict set edges $name {0 0}
    }
    dict set edges t1 {0 1}
    model::bankCodeAt $edges 1e-9
} -returnCodes error -match glob -result {*gap*}

test model-bank-code-unknown {an unknown bank bit fails} -body {
    set edges {}
    foreach name {t6 t5 t4 t3 t2 t1 t0 b2 b1 b0} {
        dict set edges $name {0 0}
    }
    dict set edges b1 {0 x}
    model::bankCodeAt $edges 1e-9
} -returnCodes error -match glob -result {*b1 is 'x'*}

# a lock run: LO error falling from 2 MHz with a 2 us time constant from the close at 82 us, the
# phase in cycles as lo.va's delta, the edges of model_lock.vcd
proc lockRun {error} {
    global cases
    set times {}
    set delta {}
    set vctrl {}
    set phase 0.0
    set step 2.5e-9
    for {set i 0} {$i <= 48000} {incr i} {
        set t [expr {$i * $step}]
        set f [expr {$t < 82e-6 ? 3e6 : 2e6 * exp(-($t - 82e-6) / 2e-6) + $error}]
        set phase [expr {$phase + $f * $step}]
        lappend times $t
        lappend delta $phase
        if {$t < 82e-6} {
            lappend vctrl [expr {$t >= 10e-6 && $t < 11e-6 ? 0.2 : 0.83}]
        } else {
            lappend vctrl [expr {$t >= 83e-6 && $t < 84e-6 ? 0.55 : 0.91}]
        }
    }
    return [dict create analog [dict create time $times delta $delta vctrl $vctrl] \
                edges [model::readVcd [file join $cases model_lock.vcd]]]
}

test model-lock-figures {the parts of a lock from reset and the lock time} -body {
    set figures [model::lockFigures [lockRun 300.0] 0.4e-6 4e-6 1e3 2e-6]
    set lock [dict get $figures lock_time_us]
    list [format %.2f [dict get $figures write_us]] [format %.2f [dict get $figures startup_us]] \
         [format %.2f [dict get $figures search_us]] [expr {$lock > 82 + 10 && $lock < 82 + 20}] \
         [format %.2f [expr {abs([dict get $figures settling_us] + 81.6 - $lock)}]] \
         [dict get $figures band] [format %.2f [dict get $figures vctrl]] [dict get $figures settled] \
         [format %.2f [dict get $figures flag_us]]
} -result {1.60 2.70 77.30 1 0.00 43 0.91 1 117.60}

test model-lock-vctrl-after-close {the least vctrl from the aligned close on, not the search's own} -body {
    set figures [model::lockFigures [lockRun 300.0] 0.4e-6 4e-6 1e3 2e-6]
    format %.2f [dict get $figures vctrl_min_after_close]
} -result 0.55

test model-lock-vctrl-no-close {a lock run whose hold never falls gives no vctrl after the close} -body {
    set run [lockRun 300.0]
    dict set run edges hold {0 1}
    dict exists [model::lockFigures $run 0.4e-6 4e-6 1e3 2e-6] vctrl_min_after_close
} -result 0

test model-lock-figures-off {an LO that stays 2 kHz off never locks and gives no lock time} -body {
    set figures [model::lockFigures [lockRun 2000.0] 0.4e-6 4e-6 1e3 2e-6]
    list [dict get $figures settled] [dict exists $figures lock_time_us]
} -result {0 0}

test model-lock-figures-missing {a lock run without hold in its edges fails} -body {
    set run [lockRun 0.0]
    dict unset run edges hold
    model::lockFigures $run 0.4e-6
} -returnCodes error -match glob -result {*no hold*}

# lock from reset over the channels
test model-lock-channels {the band's ends and the reset channel, in MHz} -body {
    model::lockChannels 15 349525
} -result {1452 1472 1492}

test model-lock-settings-channel {each channel's run judges the LO against its own word} -body {
    set fit [dict create vco $linear pump {vhold 0.85}]
    lmap mhz {1452 1492} {
        set settings [model::lockSettings {fnom 1.472e9} $fit {*}[model::channelWord [expr {$mhz * 1e6}]] 100 0.25e-6]
        format %.0f [expr {[dict get $settings fnom] - $mhz * 1e6}]
    }
} -result {0 31}

# lock figures at three channels, the values rising with the channel or falling
proc lockChannelFigures {key values} {
    set figures {}
    foreach mhz {1452 1472 1492} value $values {
        dict set figures $mhz [dict create $key $value settled 1]
    }
    return $figures
}

test model-lock-worst-max {the greatest lock time and its channel, either way round} -body {
    lmap values {{88.1 90.7 92.4} {92.4 90.7 88.1} {90.7 92.4 88.1}} {
        model::lockWorst {1452 1472 1492} [lockChannelFigures lock_time_us $values] lock_time_us max
    }
} -result {{value 92.4 mhz 1492} {value 92.4 mhz 1452} {value 92.4 mhz 1472}}

test model-lock-worst-min {the least vctrl after the close and its channel, either way round} -body {
    lmap values {{0.176 0.214 0.305} {0.305 0.214 0.176}} {
        model::lockWorst {1452 1472 1492} [lockChannelFigures vctrl_min_after_close $values] vctrl_min_after_close min
    }
} -result {{value 0.176 mhz 1452} {value 0.176 mhz 1492}}

test model-lock-worst-missing-channel {a channel without figures fails, not skipped} -body {
    set figures [lockChannelFigures lock_time_us {88.1 90.7 92.4}]
    dict unset figures 1452
    model::lockWorst {1452 1472 1492} $figures lock_time_us max
} -returnCodes error -match glob -result {*1452 MHz gave no figures*}

test model-lock-worst-missing-figure {a channel that did not lock gives no lock time, and the worst fails} -body {
    set figures [lockChannelFigures lock_time_us {88.1 90.7 92.4}]
    dict unset figures 1472 lock_time_us
    model::lockWorst {1452 1472 1492} $figures lock_time_us max
} -returnCodes error -match glob -result {*1472 MHz gave no lock_time_us*}

test model-lock-worst-garbled {a figure that is not a number fails, whether it would be the worst or not} -body {
    lmap value {fast nan 1e999 {}} {
        catch {model::lockWorst {1452 1472 1492} [lockChannelFigures flag_us [list 88.1 $value 92.4]] flag_us max} message
        string match "*1472 MHz gave flag_us*" $message
    }
} -result {1 1 1 1}

test model-lock-worst-pick {a pick other than max or min, or no channel, fails} -body {
    set figures [lockChannelFigures lock_time_us {88.1 90.7 92.4}]
    list [catch {model::lockWorst {1452 1472 1492} $figures lock_time_us worst}] \
        [catch {model::lockWorst {} $figures lock_time_us max}]
} -result {1 1}

# lo.va compiled, on the known law at code 40, inside the span and beyond both ends
test model-lo-va {the compiled oscillator runs the law that the fit gives} -body {
    set folder [file join $scratch model_lo_va]
    set osdi [model::compile $folder]
    set deck "* lo.va against the fitted law\n"
    append deck "vctrl vctrl 0 pwl(0 -0.2 10n -0.2 10.01n 0.62 20n 0.62 20.01n 1.3 30n 1.3 30.01n 1.9 40n 1.9)\n"
    foreach {pin level} [model::codeBits 40] {
        append deck "v$pin v$pin 0 $level\n"
    }
    append deck "nlo vctrl lo delta vt6 vt5 vt4 vt3 vt2 vt1 vt0 vb2 vb1 vb0 lo_fit\n"
    append deck ".model lo_fit lo fnom=1.472e9 phase0=0\n[join [model::vaParameters $known] \n]\n"
    append deck ".tran 10p 40n\n.control\npre_osdi $osdi\nrun\n"
    foreach {name from to} {low 3n 9n inside 13n 19n knot 23n 29n high 33n 39n} {
        append deck "meas tran ${name}_a find v(delta) at=$from\nmeas tran ${name}_b find v(delta) at=$to\n"
        append deck "let ${name}_hz = (${name}_b - ${name}_a) / 6e-9\necho \"$name = \$&${name}_hz\"\n"
    }
    append deck ".endc\n.end\n"
    set log [model::finish [model::launch $folder lo $deck]]
    set result {}
    foreach {name v} {low 0.1 inside 0.62 knot 1.3 high 1.6} {
        regexp -line "^$name = (\\S+)" $log -> offset
        lappend result [expr {abs(1.472e9 + $offset - [model::frequency $known 40 $v]) < 100}]
    }
    set result
} -result {1 1 1 1}

# the characterised span of vctrl in a run

test model-vctrl-range {the least and greatest vctrl, whichever comes first} -body {
    list [model::vctrlRange lock {time {0 1 2 3} vctrl {0.85 0.31 1.42 0.9}}] \
         [model::vctrlRange lock {time {0 1 2 3} vctrl {0.85 1.42 0.31 0.9}}]
} -result {{0.31 1.42} {0.31 1.42}}

test model-vctrl-range-garbled {a run with no vctrl, an empty one or one that holds a non-number fails} -body {
    list [catch {model::vctrlRange lock {time {0 1}}} a] [catch {model::vctrlRange lock {time {} vctrl {}}} b] \
         [catch {model::vctrlRange lock {time {0 1} vctrl {0.85 oops}}} c] [catch {model::vctrlRange lock {time {0 1} vctrl {0.85 nan}}} d] $a $c
} -result {1 1 1 1 {model: the lock run recorded no vctrl} {model: the lock run's vctrl holds 'oops'}}

test model-vctrl-check-below {a run that takes vctrl below the span fails, named with the voltage} -body {
    model::checkVctrl settle {0.083 1.2} 0.1 1.6
} -returnCodes error -result {model: the settle run took vctrl to 0.083 V, below the characterised 0.100 V}

test model-vctrl-check-above {a run that takes vctrl above the span fails, named with the voltage} -body {
    model::checkVctrl stepped {0.4 1.647} 0.1 1.6
} -returnCodes error -result {model: the stepped run took vctrl to 1.647 V, above the characterised 1.600 V}

test model-vctrl-check-inside {a run within the span, ends included, passes} -body {
    list [model::checkVctrl lock {0.2 1.5} 0.1 1.6] [model::checkVctrl lock {0.1 1.6} 0.1 1.6]
} -result {{} {}}

test model-vctrl-check-garbled {a garbled range or span cannot pass} -body {
    list [catch {model::checkVctrl lock {0.2} 0.1 1.6}] [catch {model::checkVctrl lock {0.2 x} 0.1 1.6}] \
         [catch {model::checkVctrl lock {0.2 1.5} 1.6 0.1}] [catch {model::checkVctrl lock {0.2 1.5} {} 1.6}]
} -result {1 1 1 1}

# a finished run in the scratch folder from a case file, as model::launch leaves it
proc finishedRun {name wave} {
    global cases scratch
    set folder [file join $scratch model_collect]
    file mkdir $folder
    file copy -force [file join $cases $wave] [file join $folder $name.txt]
    file copy -force [file join $cases model_edges.vcd] [file join $folder $name.vcd]
    set channel [open [file join $folder $name.log] w]
    puts $channel "points = 5"
    close $channel
    set channel [open [file join $folder $name.rc] w]
    puts $channel 0
    close $channel
    return [dict create workDir $folder name $name pid [exec true &]]
}

test model-collect-span {collecting a run fails once its vctrl leaves its deck's span, below or above} -body {
    set vco [dict create vmin 0.1 vmax 1.6]
    set folder [file join $scratch model_collect]
    model::recordSpan $folder dip $vco
    model::recordSpan $folder rise $vco
    model::recordSpan $folder inside $vco
    list [catch {model::collect [finishedRun dip model_run_dip.txt]} a] $a \
         [catch {model::collect [finishedRun rise model_run_rise.txt]} b] $b \
         [dict get [model::collect [finishedRun inside model_run_inside.txt]] figures]
} -result {1 {model: the dip run took vctrl to 0.083 V, below the characterised 0.100 V} 1 {model: the rise run took vctrl to 1.612 V, above the characterised 1.600 V} {points 5 vctrl_min 0.214 vctrl_max 1.43}}

test model-collect-no-span {a run whose deck left no span on record fails} -body {
    model::collect [finishedRun unknown model_run_inside.txt]
} -returnCodes error -match glob -result {*no characterised vctrl span*}

test model-deck-span {the deck writes lo.va's table, padded past its last point, and records its span} -body {
    set folder [file join $scratch model_deck_span]
    file mkdir $folder
    set fit [dict create vco $known pump [dict get $model::firstCut pump] divider 300e-12 preset 30]
    set deck [model::loopDeck $folder $fit [dict create name spanned header h.spice netlist n.spice osdi lo.osdi \
                  cosim c.so vdd 1.8 fnom 1.472e9 vstart 0.85 phase0 0.0 tstep 1e-9 tstop 1e-6]]
    regexp -line {v10=(\S+) f10=(\S+)} $deck -> v10 f10
    regexp -line {v11=(\S+) f11=(\S+) d11=(\S+)} $deck -> v11 f11 d11
    regexp -line {v15=(\S+)} $deck -> v15
    list [format %.2f $v10] [expr {abs($f10 - [law 1.6]) < 1}] [format %.2f $v11] [expr {$f11 + $d11}] [format %.2f $v15] \
         [model::vctrlSpan $folder spanned] [catch {model::vaParameters [dict merge $known {knots {0.1}}]}]
} -result {1.60 1 2.60 0.0 6.60 {0.1 1.6} 1}

# frequency errors

# phase in cycles with a frequency error of error Hz and a reference-rate ripple of a tenth of a cycle
proc phaseRun {error} {
    set times {}
    set delta {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 1.3e-9}]
        lappend times $t
        lappend delta [expr {$error * $t + 0.1 * sin(2 * acos(-1) * 96e6 * $t)}]
    }
    return [list $times $delta]
}

test model-frequency-errors {the slope of the phase over each window, ripple removed, sign kept} -body {
    lassign [phaseRun 700.0] times delta
    set up [model::frequencyErrors $times $delta 4e-6]
    lassign [phaseRun -700.0] times delta
    set down [model::frequencyErrors $times $delta 4e-6]
    set worst 0.0
    foreach {t e} $up {
        set worst [expr {max($worst, abs($e - 700.0))}]
    }
    list [expr {$worst < 20}] [expr {abs([lindex $down 1] + 700.0) < 20}] [expr {[lindex $up 0] > 1.9e-6 && [lindex $up 0] < 2.1e-6}]
} -result {1 1 1}

test model-frequency-errors-short {a run shorter than one window fails} -body {
    lassign [phaseRun 0.0] times delta
    model::frequencyErrors $times $delta 20e-6
} -returnCodes error -match glob -result {*fewer than one window*}

test model-settled-from {the first time from which every error is within the limit} -body {
    list [model::settledFrom {0 5000 1 500 2 -2000 3 300 4 200} 1e3] \
         [model::settledFrom {0 300 1 -200 2 100 3 1500} 1e3] \
         [model::settledFrom {0 300 1 -200} 1e3]
} -result {3 -1 0}

# the digital oscillator of the settling run and the phase from its edges

test model-oscillator-table {the table follows the fitted law over the span and is flat beyond it} -body {
    set table [model::oscillatorTable $known 30 0.05]
    set worst 0.0
    foreach {v f} [lrange $table 2 end-2] {
        set worst [expr {max($worst, abs($f - [model::frequency $known 30 $v]))}]
    }
    list [llength $table] $worst [lindex $table 0] [expr {[lindex $table 1] == [model::frequency $known 30 0.1]}] \
         [lindex $table end-1] [expr {[lindex $table end] == [model::frequency $known 30 1.6]}] \
         [expr {[lindex $table 3] < [lindex $table end-2]}] [expr {[lindex $table 1] < [lindex $table end]}]
} -result {66 0.0 -0.9 1 2.6 1 1 1}

test model-oscillator-table-empty {a table with no span or no step fails} -body {
    list [catch {model::oscillatorTable $known 30 0.0}] [catch {model::oscillatorTable [dict merge $known {vmax 0.1}] 30}]
} -result {1 1}

proc edgeRises {path name} {
    return [model::rises [dict get [model::readVcd $path] $name]]
}

# The edge file holds times to 1 ps, which over a third of a microsecond reads up to 3 kHz off.
test model-digital-oscillator {ngspice runs the table at the fitted frequency, high at first, clamped on a rail} -body {
    set folder [file join $scratch model_digital]
    set deck "* digital oscillator\nvctrl vctrl 0 pwl(0 0.85 0.4u 0.85 0.401u 1.1 0.8u 1.1 0.801u 1.8 1.2u 1.8)\n"
    append deck [model::digitalOscillator $known 30 1e-12]
    append deck "\n.tran 1n 1.2u\n.control\nrun\neprvcd ck > osc.vcd\n.endc\n.end\n"
    model::finish [model::launch $folder osc $deck]
    set rises [edgeRises [file join $folder osc.vcd] ck]
    set result {}
    foreach {from to v} {0.05e-6 0.39e-6 0.85 0.45e-6 0.79e-6 1.1 0.85e-6 1.19e-6 1.6} {
        set inside [lmap t $rises {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
        set f [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
        lappend result [expr {abs($f - [model::frequency $known 30 $v]) < 5e3}]
    }
    set period [expr {1.0 / [model::frequency $known 30 0.85]}]
    lappend result [expr {abs([lindex $rises 0] - $period) < 3e-12}]
} -result {1 1 1 1}

test model-edge-phase {the slope of the edges' phase is the frequency error, with its sign} -body {
    set fnom 1.472e9
    set result {}
    foreach error {700.0 -700.0} {
        set rises {}
        for {set i 1} {$i <= 12000} {incr i} {
            lappend rises [expr {$i / ($fnom + $error)}]
        }
        lassign [model::edgePhase $rises $fnom] times delta
        set errors [model::frequencyErrors $times $delta 4e-6 1]
        lappend result [expr {abs([lindex $errors 1] - $error) < 5}]
    }
    set result
} -result {1 1}

test model-edge-phase-short {fewer than two edges fail} -body {
    model::edgePhase {1e-9} 1.472e9
} -returnCodes error -match glob -result {*fewer than two*}

# a settling run with no delta, the phase in its oscillator edges, relaxing to 500 Hz off
proc edgeRun {error} {
    set fnom 1.472e9
    set ck {}
    set phase 0.0
    set t 0.0
    while {$t < 40e-6} {
        # invert phase(t) = fnom t + 2 exp(-t / 2 us) + error t by Newton steps at each whole cycle
        set t [expr {$t + 1.0 / $fnom}]
        set target [expr {$phase + 1.0}]
        for {set k 0} {$k < 3} {incr k} {
            set p [expr {$fnom * $t + 2.0 * exp(-$t / 2e-6) + $error * $t}]
            set slope [expr {$fnom - 1e6 * exp(-$t / 2e-6) + $error}]
            set t [expr {$t - ($p - $target) / $slope}]
        }
        set phase $target
        lappend ck $t 1 [expr {$t + 0.5 / $fnom}] 0
    }
    set times {}
    set vctrl {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {$i * 1e-7}]
        lappend vctrl 0.85
    }
    return [dict create analog [dict create time $times vctrl $vctrl] edges [dict create ck [linsert $ck 0 0 0]]]
}

test model-settling-edges {without delta the oscillator's edges give the settling, both ways round} -body {
    list [dict get [model::settling [edgeRun 500.0] 10.667e-6 1e3 0.0 1.472e9] settled] \
         [near [dict get [model::settling [edgeRun 500.0] 10.667e-6 1e3 0.0 1.472e9] final_error] 500.0 0.02] \
         [dict get [model::settling [edgeRun -2000.0] 10.667e-6 1e3 0.0 1.472e9] settled]
} -result {1 1 0}

test model-settling-no-phase {a run with neither delta nor edges and fnom fails} -body {
    model::settling [edgeRun 500.0] 10.667e-6 1e3
} -returnCodes error -match glob -result {*neither*}

test model-loop-deck-oscillator {the deck holds lo.va and its delta, or the digital oscillator without them, and the largest step} -body {
    set folder [file join $scratch model_deck]
    file mkdir $folder
    set fit [dict create vco $known pump [dict get $model::firstCut pump] divider 300e-12 preset 30]
    set settings [dict create name deck header h.spice netlist n.spice osdi lo.osdi cosim c.so vdd 1.8 \
                      fnom 1.472e9 vstart 0.85 phase0 0.0 tstep 1e-9 tstop 1e-6]
    set va [model::loopDeck $folder $fit $settings]
    set digital [model::loopDeck $folder $fit [dict merge $settings {oscillator digital tmax 3.4e-10}]]
    list [regexp {\nnlo vctrl lo delta} $va] [regexp {wrdata deck.txt vctrl node_a delta} $va] \
         [regexp {pre_osdi lo.osdi} $va] [regexp -line {^\.tran 1e-9 1\.000000e-06 0 1\.0000e-09$} $va] \
         [regexp {d_osc} $va] [regexp {d_osc} $digital] [regexp {\nnlo } $digital] [regexp {delta} $digital] \
         [regexp -line {^\.tran 1e-9 1\.000000e-06 0 3\.4000e-10$} $digital] \
         [catch {model::loopDeck $folder $fit [dict merge $settings {oscillator ring}]}]
} -result {1 1 1 1 0 1 0 0 1 1}

# cells of the transistor settling run

test model-cell-ports {the ports of a subcircuit, continuation lines and parameters aside} -body {
    list [model::cellPorts [file join $cases model_netlist.spice] filt] \
         [model::cellPorts [file join $cases model_cells_old.spice] pfd]
} -result {{in vctrl vss} {vdd vss ref fdiv up upb dn dnb}}

test model-cell-ports-missing {a cell the netlist lacks fails} -body {
    model::cellPorts [file join $cases model_netlist.spice] pump
} -returnCodes error -match glob -result {*no pump*}

test model-settle-old-detector {a detector without the clear port fails the settling run's set-up} -body {
    model::settleSettings [dict create netlist [file join $cases model_cells_old.spice]] 10 2e-9
} -returnCodes error -match glob -result {*pfd cell's ports*}

test model-settle-settings {the settling run steps the reference a cycle after the divider's release, on the cells} -body {
    set settings [model::settleSettings [dict create netlist [file join $cases model_cells.spice] vdd 1.8 fnom 1.472e9] 1550 2e-9]
    list [dict get $settings detector] [dict get $settings step] [dict get $settings stepCycle] \
         [dict get $settings offset] [dict get $settings cycles] [dict get $settings vdd] \
         [dict get $settings oscillator] [dict get $settings xtrtol] [dict get $settings bypass]
} -result {cells 2e-9 2 0.0 1550 1.8 digital 1 0}

test model-launch {two runs side by side, each log read back once it has finished} -body {
    set folder [file join $scratch model_launch]
    set deck "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = \$&v(b)\"\n.endc\n.end\n"
    set one [model::launch $folder one $deck]
    set two [model::launch $folder two [string map {3k 1k} $deck]]
    set b [model::finish $two]
    set a [model::finish $one]
    regexp -line {^vb = (\S+)} $a -> va
    regexp -line {^vb = (\S+)} $b -> vb
    list [format %.3f $va] [format %.3f $vb]
} -result {0.750 0.500}

test model-launch-settings {runs started together in one folder each read the whole .spiceinit} -body {
    set folder [file join $scratch model_launch_settings]
    set deck "* settings\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"settings = \$numdgt \$num_threads \$ngbehavior\"\n.endc\n.end\n"
    set handles {}
    for {set i 0} {$i < 8} {incr i} {
        lappend handles [model::launch $folder run$i $deck]
    }
    set seen {}
    foreach handle $handles {
        regexp -line {^settings = (.*)$} [model::finish $handle] -> settings
        lappend seen [string trim $settings]
    }
    list [lsort -unique $seen] [llength [glob -nocomplain -directory $folder .spiceinit.*]]
} -result {{{10 1 hsa}} 0}

test model-launch-failure {a deck that ngspice cannot run fails when it is collected} -body {
    model::finish [model::launch [file join $scratch model_launch] broken "* broken\nr1 a\n.tran 1n 10n\n.end\n"]
} -returnCodes error -match glob -result {*ngspice failed on broken*}

# a stand-in for the logic build under a scratch root: the library is a text file of the overrides,
# and a BAND_RESET of 9 fails
proc fakeRoot {} {
    global scratch
    set root [file join $scratch model_fake_root]
    file mkdir [file join $root scripts]
    set channel [open [file join $root scripts build_cosim.sh] w]
    puts $channel {out=$1; shift; mkdir -p "$out"; case "$*" in *BAND_RESET=9\ *) echo failed >&2; exit 1;; esac}
    puts $channel {echo "$*" > "$out/skilo_ctrl_cosim.so"; echo "$out/skilo_ctrl_cosim.so"}
    close $channel
    return $root
}

proc readText {path} {
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

test model-cosim-ahead {the build ahead of the chosen code serves it, with the registers asked for} -setup {
    set saved $model::root
    set model::root [fakeRoot]
    file delete -force [file join $scratch model_cosim_ahead]
} -body {
    model::buildAhead [file join $scratch model_cosim_ahead ahead] 15 349525 1
    model::cosimStartAhead {-1 0 1}
    set path [model::cosimFor [file join $scratch model_cosim_ahead now] 1 15 349525 1]
    list [file tail [file dirname $path]] [readText $path] [file exists [file join $scratch model_cosim_ahead ahead band-1]]
} -cleanup {
    set model::root $saved
} -result {band1 {BAND_RESET=1 NINT_RESET=15 FRAC_RESET=349525 ICP_RESET=1} 0}

test model-cosim-ahead-missed {a code not built ahead, or other registers, build in the run's folder} -setup {
    set saved $model::root
    set model::root [fakeRoot]
    file delete -force [file join $scratch model_cosim_ahead]
} -body {
    model::buildAhead [file join $scratch model_cosim_ahead ahead] 15 349525 1
    model::cosimStartAhead {23 24 25}
    set other [model::cosimFor [file join $scratch model_cosim_ahead now] 30 15 349525 1]
    model::buildAhead [file join $scratch model_cosim_ahead ahead] 15 349525 1
    model::cosimStartAhead {23 24 25}
    set registers [model::cosimFor [file join $scratch model_cosim_ahead now2] 24 15 349525 3]
    list [readText $other] [file tail [file dirname $other]] [readText $registers] [file tail [file dirname [file dirname $registers]]]
} -cleanup {
    set model::root $saved
} -result {{BAND_RESET=30 NINT_RESET=15 FRAC_RESET=349525 ICP_RESET=1} cosim {BAND_RESET=24 NINT_RESET=15 FRAC_RESET=349525 ICP_RESET=3} now2}

test model-cosim-ahead-failed {a failed build ahead of the chosen code fails} -setup {
    set saved $model::root
    set model::root [fakeRoot]
    file delete -force [file join $scratch model_cosim_ahead]
} -body {
    model::buildAhead [file join $scratch model_cosim_ahead ahead] 15 349525 1
    model::cosimStartAhead {8 9 10}
    model::cosimFor [file join $scratch model_cosim_ahead now] 9 15 349525 1
} -cleanup {
    set model::root $saved
} -returnCodes error -match glob -result {*logic library did not build*band9*}

test model-cosim-no-ahead {without a request no build starts ahead} -setup {
    set model::ahead {}
    set model::builds {}
} -body {
    model::cosimStartAhead {1 2 3}
    set model::builds
} -result {}

test model-launch-failure-reason {the failure names the exit code and the log's first error line} -body {
    catch {model::finish [model::launch [file join $scratch model_launch] broken2 "* broken\nr1 a\n.tran 1n 10n\n.end\n"]} message
    list [regexp {\(exit [0-9]+; [^)]*(Error|error|ERROR)[^)]*\)} $message] [string match {*no error line*} $message]
} -result {1 0}

test model-launch-killed {a run killed as by the memory killer fails with exit 137 and no error line} -body {
    set deck "* killed\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sleep 20\n.endc\n.end\n"
    set handle [model::launch [file join $scratch model_launch] killed $deck]
    set child {}
    for {set i 0} {$i < 100 && $child eq ""} {incr i} {
        after 50
        catch {exec pgrep -f -x {ngspice -b killed.sp}} child
        if {![string is integer -strict $child]} {
            set child {}
        }
    }
    exec kill -9 $child
    catch {model::finish $handle} message
    string match {*ngspice failed on killed (exit 137; no error line)*} $message
} -result 1

test model-finish-wave {a run's points, CPU and columns come back, and a log without its points fails} -body {
    set dir [file join $scratch model_finish_wave]
    set good "* finish wave\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.tran 0.1n 20n\n.control\nrun\nrusage time\nlet points = length(time)\necho \"points = \$&points\"\nset wr_singlescale\nset wr_vecnames\nwrdata good.txt v(a)\n.endc\n.end\n"
    lassign [model::finishWave [model::launch $dir good $good] "the good run"] usage analog
    set bad [string map {{echo "points = $&points"} {echo "no count"}} $good]
    set bad [string map {good.txt bad.txt} $bad]
    catch {model::finishWave [model::launch $dir bad $bad] "the bad run"} message
    list [expr {[dict get $usage points] > 10 && [dict get $usage points] == [llength [dict get $analog time]]}] \
        [dict exists $usage cpu_s] [lsort [dict keys $analog]] $message
} -result {1 1 {time v(a)} {model: the bad run's log gives no points}}

test model-cpu-seconds {a busy child's time is counted once it has been waited for} -body {
    set before [model::cpuSeconds]
    exec sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}
    expr {[model::cpuSeconds] - $before > 0.05}
} -result 1

test model-pump-capacitance {the capacitance lines come back in rising voltage whatever their order} -body {
    set log "pump_cap 1.0 2e-12\npump_cap 0.3 8e-12\nnoise\npump_cap 0.6 4e-12\npump_cap 1.3 5e-12\npump_cap 0.8 1.5e-12\n"
    model::pumpCapacitance $log
} -result {0.3 8e-12 0.6 4e-12 0.8 1.5e-12 1.0 2e-12 1.3 5e-12}

test model-pump-capacitance-bad {too few, repeated, garbled or negative capacitance lines fail} -body {
    set good "pump_cap 0.3 8e-12\npump_cap 0.6 4e-12\npump_cap 0.8 1.5e-12\npump_cap 1.0 2e-12\n"
    set result {}
    foreach log [list $good "${good}pump_cap 0.6 3e-12\n" "${good}pump_cap 1.2 3x-12\n" "${good}pump_cap 1.2 -1e-12\n"] {
        lappend result [catch {model::pumpCapacitance $log} message] $message
    }
    set result
} -result {1 {model: the pump's capacitance has 4 points, not 5 or more} 1 {model: the pump's capacitance at 0.6 V is given twice} 1 {model: the pump's capacitance line '1.2 3x-12' is not two numbers} 1 {model: the pump's output capacitance at 1.2 V reads -1e-12 F}}

test model-pump-cap-at {the capacitance between points is interpolated and held beyond the ends} -body {
    set cap {0.5 6e-12 1.0 2e-12 1.5 4e-12}
    lmap v {0.2 0.75 1.0 1.25 1.9} {format %.2f [expr {1e12 * [model::pumpCapAt $cap $v]}]}
} -result {6.00 4.00 2.00 3.00 4.00}
cleanupTests
