package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib model.tcl]

set cases [file join $here cases]

# budget.py's own tests

test budget-python {tests/budget_test.py passes every case} -body {
    set code [catch {exec python3 [file join $here budget_test.py] 2>@1} output]
    list $code [regexp -line {^OK$} $output] [expr {$code ? $output : ""}]
} -result {0 1 {}}

# the budget's modulator against skilo_ctrl's, edge by edge from the preset start

test budget-mash-rtl {budget.py's MASH gives the RTL's ratios, dither included, at the reset word} -body {
    set work [file join [temporaryDirectory] mash]
    file mkdir $work
    set image [file join $work mash.vvp]
    exec iverilog -g2012 -o $image [file join $here rtl skilo_mash_tb.sv] [file join $here .. rtl skilo_ctrl.sv] 2>@1
    set rtl [lmap {-> ratio} [regexp -all -inline -line {^ratio (\d+)$} [exec vvp -n $image]] {set ratio}]
    set script "import sys; sys.path.insert(0, sys.argv\[1\]); import budget\n"
    append script "ratios, words = budget.mash_ratios(15, 349525, 4097)\nprint(' '.join(str(r) for r in ratios\[1:\]))"
    set own [exec python3 -c $script [file join $here .. scripts]]
    file delete -force $work
    set values [lsort -integer -unique $rtl]
    list [llength $rtl] [expr {$rtl eq $own}] [expr {[llength $values] >= 5 && [lindex $values 0] >= 12 && [lindex $values end] <= 19}]
} -result {4096 1 1}

# noise tables as ngspice's wrdata writes them

proc spectrum {name lines} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel " frequency                onoise_spectrum"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    return $path
}

proc rows {count {density 2e-9}} {
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [format " %.6e  %.6e" [expr {1e3 * 10 ** ($k / 20.0)}] $density]
    }
    return $lines
}

test budget-table-squared {densities come back squared on their frequencies} -body {
    lassign [model::noiseTable [spectrum good.txt [rows 101]]] f v
    list [llength $f] [format %.3e [lindex $f 20]] [format %.3e [lindex $v 20]]
} -result {101 1.000e+04 4.000e-18}

test budget-table-missing {a missing table fails} -body {
    model::noiseTable [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*is missing}

test budget-table-garbled {a line that is not two numbers fails} -body {
    model::noiseTable [spectrum garbled.txt [linsert [rows 40] 10 " 1.2e+04  nan"]]
} -returnCodes error -match glob -result {*unreadable line*}

test budget-table-short {a table of a few points is not a spectrum} -body {
    model::noiseTable [spectrum short.txt [rows 5]]
} -returnCodes error -match glob -result {*not a spectrum}

# pushing from the supply run's log

test budget-pushing-known {-2 MHz over +10 mV of vreg is -200 MHz/V} -body {
    set log "pushing -0.005 f_above_hz 6.0e+07 vreg_above_v 0.080 core_a 0.0068\n"
    append log "pushing 0.005 f_above_hz 5.8e+07 vreg_above_v 0.090 core_a 0.0070\n"
    set result [model::pushing $log]
    list [format %.1f [expr {[dict get $result pushing] / 1e6}]] [format %.4f [dict get $result core]]
} -result {-200.0 0.0069}

test budget-pushing-order {the runs in either order give the same pushing} -body {
    set log "pushing 0.005 f_above_hz 5.8e+07 vreg_above_v 0.090 core_a 0.0070\n"
    append log "pushing -0.005 f_above_hz 6.0e+07 vreg_above_v 0.080 core_a 0.0068\n"
    format %.1f [expr {[dict get [model::pushing $log] pushing] / 1e6}]
} -result -200.0

test budget-pushing-one {one run gives no pushing} -body {
    model::pushing "pushing 0.005 f_above_hz 5.8e+07 vreg_above_v 0.090 core_a 0.0070\n"
} -returnCodes error -match glob -result {*1 pushing runs, not two}

test budget-pushing-still {a vreg that did not move fails} -body {
    set log "pushing -0.005 f_above_hz 6.0e+07 vreg_above_v 0.0850 core_a 0.0068\n"
    append log "pushing 0.005 f_above_hz 5.8e+07 vreg_above_v 0.0852 core_a 0.0070\n"
    model::pushing $log
} -returnCodes error -match glob -result {*too little to read a pushing}

# the loop at the reset channel

set fit {pump {iup 400e-6 sup 0.1 idn 410e-6 sdn 0 ibleed 70e-6 sbleed 0 cap {0.3 2e-12 1.5 4e-12}}}
set linear {served {channels {1472 {code 32 vctrl 1.0500 kvco_mhz_v 40.0 icp_ua 408.0 bw_mhz 1.5}}}
            codes {32 {cload_pf 0.2000}} filter {r1 15e3 c1 100e-12 c2 1e-12 r3 5e3 c3 1e-12}}

test budget-lock-values {code, vctrl, gains and currents of the reset channel} -body {
    set lock [model::budgetLock $fit $linear 15 349525]
    list [dict get $lock code] [dict get $lock vctrl] [format %.1f [expr {[dict get $lock kvco] / 1e6}]] \
        [format %.1f [expr {[dict get $lock iup] * 1e6}]] [format %.1f [expr {[dict get $lock idn] * 1e6}]] \
        [format %.3f [expr {[dict get $lock cnode] * 1e12}]] [format %.4f [dict get $lock n]]
} -result {32 1.0500 40.0 408.0 410.0 3.250 30.6667}

test budget-lock-no-channel {a word whose channel the linear figures lack fails} -body {
    model::budgetLock $fit $linear 15 0
} -returnCodes error -match glob -result {*no channel at 1440 MHz*}

# input written for budget.py and read back through it

# a straight law of the lock's up current over +-1.6 ns about the lock offset
proc straightLaw {lock} {
    set period [expr {1.0 / 96e6}]
    set offset [expr {[dict get $lock ibleed] * $period / [dict get $lock iup]}]
    set lags {}
    set charges {}
    for {set k -8} {$k <= 8} {incr k} {
        lappend lags [expr {$offset + 0.2e-9 * $k}]
        lappend charges [expr {[dict get $lock iup] * 0.2e-9 * $k}]
    }
    return [dict create lag $lags charge $charges]
}

test budget-input-runs {an input written from tables runs budget.py and gives every term} -body {
    set lock [dict merge [model::budgetLock $fit $linear 15 349525] {nint 15 frac 349525}]
    set f {}
    set flat {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend f [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    set pump [dict create frequency $f up [lrepeat 101 4e-23] down [lrepeat 101 4e-23] bleed [lrepeat 101 1e-23]]
    set oscillator {}
    foreach offset $f {
        lappend oscillator $offset [expr {2e-12 * (1e6 / $offset) ** 2}]
    }
    set path [file join [temporaryDirectory] budget_input.json]
    model::budgetInput $path $lock $pump [list $f [lrepeat 101 3e-16]] [dict create table [list $f [lrepeat 101 1e-15]]] \
        -150e6 $oscillator 260e-12 32768 [straightLaw $lock]
    set figures [model::runBudget $path]
    list [expr {[dict get $figures jitter_ps] > 0.3 && [dict get $figures jitter_ps] < 3}] \
        [expr {[dict get $figures mash_fold_ps] < 0.01}] [format %.3f [dict get $figures mash_offset_ns]] \
        [expr {[dict get $figures frac_spur_lo_mhz] >= 1452 && [dict get $figures frac_spur_lo_mhz] <= 1492}]
} -result {1 1 1.787 1}

test budget-input-law {the law goes into budget.py's input as written, and a law without charges fails} -body {
    set lock [dict merge [model::budgetLock $fit $linear 15 349525] {nint 15 frac 349525}]
    set f {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend f [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    set pump [dict create frequency $f up [lrepeat 101 4e-23] down [lrepeat 101 4e-23] bleed [lrepeat 101 1e-23]]
    set path [file join [temporaryDirectory] budget_law.json]
    model::budgetInput $path $lock $pump [list $f [lrepeat 101 3e-16]] [dict create table [list $f [lrepeat 101 1e-15]]] \
        -150e6 {} 260e-12 32768 [straightLaw $lock]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {"charge_law": \{"lag": \[([^]]*)\], "charge": \[([^]]*)\]\}} $text -> lags charges
    set straight [model::budgetInput $path $lock $pump [list $f [lrepeat 101 3e-16]] \
                      [dict create table [list $f [lrepeat 101 1e-15]]] -150e6 {} 260e-12 32768 straight]
    set channel [open $path]
    set named [regexp {"charge_law": "straight"} [read $channel]]
    close $channel
    list [llength [split $lags ,]] [format %.4f [expr {1e12 * [lindex [split $charges ,] 0]}]] $named \
        [catch {model::budgetInput $path $lock $pump [list $f [lrepeat 101 3e-16]] \
                    [dict create table [list $f [lrepeat 101 1e-15]]] -150e6 {} 260e-12 32768 {lag {1 2 3}}} message] $message
} -result {17 -0.6528 1 1 {model: the budget's charge law has no charge list}}

test budget-input-no-oscillator {without the oscillator's table budget.py fails} -body {
    set lock [dict merge [model::budgetLock $fit $linear 15 349525] {nint 15 frac 349525}]
    set f {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend f [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    set pump [dict create frequency $f up [lrepeat 101 4e-23] down [lrepeat 101 4e-23] bleed [lrepeat 101 1e-23]]
    set path [file join [temporaryDirectory] budget_noosc.json]
    model::budgetInput $path $lock $pump [list $f [lrepeat 101 3e-16]] [dict create table [list $f [lrepeat 101 1e-15]]] \
        -150e6 {} 260e-12 32768 [straightLaw $lock]
    model::runBudget $path
} -returnCodes error -match glob -result {*has no oscillator*}

# the charge law's bend: a law of slope s less c x^2 on 17 even lags of spacing h departs from its
# best line most at its ends, by -40 c h^2

proc bentLaw {c {tilt 0.0}} {
    set lags {}
    set charges {}
    for {set k -8} {$k <= 8} {incr k} {
        set x [expr {0.2e-9 * $k}]
        lappend lags [expr {1.9e-9 + $x}]
        lappend charges [expr {400e-6 * $x - $c * $x * $x + $tilt * $x * $x * $x}]
    }
    return [list $lags $charges]
}

test budget-bend-known {40 c h^2 over the reference, signed, and twice for twice the bend} -body {
    set c [expr {7.4e-15 / 40 / (0.2e-9) ** 2}]
    set readings {}
    foreach scale {1 2 -1} {
        lassign [bentLaw [expr {$scale * $c}]] lags charges
        lappend readings [format %.3f [model::chargeBend $lags $charges 0.74e-12]]
    }
    set readings
} -result {-1.000 -2.000 1.000}

test budget-bend-straight {a straight law has no bend} -body {
    lassign [bentLaw 0.0] lags charges
    expr {abs([model::chargeBend $lags $charges 0.74e-12]) < 1e-9}
} -result 1

# A cubic t c x^3 with t h = 0.2 leaves 168 t c h^3 at the ends after the line, so one end departs
# by -(40 + 33.6) c h^2, 1.84 times the bare bend, and the other by -6.4 c h^2.
test budget-bend-ends {the larger end wins whichever end it is} -body {
    set c [expr {7.4e-15 / 40 / (0.2e-9) ** 2}]
    set readings {}
    foreach tilt {1e9 -1e9} {
        lassign [bentLaw $c [expr {$tilt * $c}]] lags charges
        lappend readings [format %.3f [model::chargeBend $lags $charges 0.74e-12]]
    }
    set readings
} -result {-1.840 -1.840}

test budget-bend-garbled {too few lags, a non-number or no reference fail} -body {
    lassign [bentLaw 1e3] lags charges
    list [catch {model::chargeBend [lrange $lags 0 1] [lrange $charges 0 1] 0.74e-12} a] \
        [catch {model::chargeBend $lags [lreplace $charges 3 3 nan] 0.74e-12} b] \
        [catch {model::chargeBend $lags $charges 0} c] [catch {model::chargeBend $lags [lrange $charges 1 end] 0.74e-12} d]
} -result {1 1 1 1}

# the charge law's run: lags out and back, and the charge a cycle from its integrated charge

test budget-law-sequence {17 lags, each measured twice about the run's middle, each below lock after its mirror} -body {
    set sequence [model::lawSequence 1.9e-9 0.2e-9 8 4]
    set lags [dict get $sequence lags]
    set sums {}
    set right 0
    set mirrored 0
    dict for {lag indices} [dict get $sequence measured] {
        lassign $indices first second
        lappend sums [expr {$first + $second}]
        if {abs([lindex $lags $first] - $lag) < 1e-18 && abs([lindex $lags $second] - $lag) < 1e-18} {
            incr right
        }
        if {$lag < 1.8e-9} {
            foreach index $indices {
                if {abs([lindex $lags $index-1] + $lag - 3.8e-9) < 1e-18} {
                    incr mirrored
                }
            }
        }
    }
    list [llength $lags] [dict size [dict get $sequence measured]] [lsort -unique $sums] $right $mirrored \
        [format %.1f [expr {1e9 * [tcl::mathfunc::min {*}$lags]}]] [format %.1f [expr {1e9 * [tcl::mathfunc::max {*}$lags]}]] \
        [lmap lag [lrange $lags 0 7] {format %.1f [expr {1e9 * $lag}]}]
} -result {38 17 {40 41 42} 17 16 0.3 3.5 {1.9 1.9 1.9 1.9 1.9 2.1 1.7 2.3}}

# a run's integrated charge: the bleed drains ibleed throughout and each cycle's pulse adds its
# charge over 1 ns starting 1 ns after ref's edge; node A and C1 stand still
proc lawWave {sequence ibleed slope {cycles {}}} {
    set period [expr {1.0 / 96e6}]
    set begin [expr {$period / 2}]
    set lags [dict get $sequence lags]
    if {$cycles eq ""} {
        set cycles [llength $lags]
    }
    set times {}
    set charges {}
    set sum 0.0
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$begin + $k * $period}]
        set pulse [expr {$slope * [lindex $lags $k]}]
        foreach share {0.0 0.04 0.1 0.2 0.3 0.6 0.8 0.9} {
            lappend times [expr {$edge - $begin + $share * $period}]
        }
    }
    lappend times [expr {$cycles * $period + $begin}]
    foreach t $times {
        set q [expr {-$ibleed * $t}]
        for {set k 0} {$k < $cycles} {incr k} {
            set start [expr {$begin + $k * $period + 1e-9}]
            if {$t > $start} {
                set q [expr {$q + $slope * [lindex $lags $k] * min(1.0, ($t - $start) / 1e-9)}]
            }
        }
        lappend charges $q
    }
    return [dict create time $times charge $charges node_a [lrepeat [llength $times] 0.7] c1 [lrepeat [llength $times] 0.75]]
}

test budget-law-charges {the charge a cycle is the pulse's less the bleed's, at each lag, and the bleed reads back} -body {
    set sequence [model::lawSequence 1.9e-9 0.2e-9 3 2]
    set law [model::lawCharges [lawWave $sequence 70e-6 400e-6] [expr {0.5 / 96e6}] $sequence]
    set bleed [expr {70e-6 / 96e6}]
    list [lmap lag [dict get $law lag] {format %.1f [expr {1e9 * $lag}]}] \
        [lmap lag [dict get $law lag] q [dict get $law charge] {expr {round(1e18 * ($q - (400e-6 * $lag - $bleed)))}}] \
        [format %.3f [expr {1e6 * [dict get $law bleed]}]] [format %.3f [dict get $law spread]]
} -result {{1.3 1.5 1.7 1.9 2.1 2.3 2.5} {0 0 0 0 0 0 0} 70.000 0.000}

test budget-law-short {a run that ends before its last cycle fails} -body {
    set sequence [model::lawSequence 1.9e-9 0.2e-9 3 2]
    model::lawCharges [lawWave $sequence 70e-6 400e-6 10] [expr {0.5 / 96e6}] $sequence
} -returnCodes error -match glob -result {*before its last cycle}

test budget-law-missing {a run that recorded no charge fails} -body {
    set sequence [model::lawSequence 1.9e-9 0.2e-9 3 2]
    model::lawCharges [dict remove [lawWave $sequence 70e-6 400e-6] charge] [expr {0.5 / 96e6}] $sequence
} -returnCodes error -match glob -result {*recorded no charge}

test budget-law-window {a run whose C1 leaves the lock window fails} -body {
    set sequence [model::lawSequence 1.9e-9 0.2e-9 3 2]
    set wave [lawWave $sequence 70e-6 400e-6]
    dict set wave c1 [lrepeat [llength [dict get $wave time]] 1.4]
    model::lawCharges $wave [expr {0.5 / 96e6}] $sequence
} -returnCodes error -match glob -result {*outside the lock window*}

foreach name {good.txt garbled.txt short.txt budget_input.json budget_noosc.json budget_law.json} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
