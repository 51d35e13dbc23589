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
        -150e6 $oscillator 260e-12 32768
    set figures [model::runBudget $path]
    list [expr {[dict get $figures jitter_ps] > 0.3 && [dict get $figures jitter_ps] < 3}] \
        [expr {[dict get $figures mash_fold_ps] < 0.01}] [expr {[dict get $figures mash_offset_ns] > 1.5}]
} -result {1 1 1}

test budget-input-no-oscillator {without the oscillator's table budget.py fails} -body {
    set lock [dict merge [model::budgetLock $fit $linear 15 349525] {nint 15 frac 349525}]
    set f {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend f [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    set pump [dict create frequency $f up [lrepeat 101 4e-23] down [lrepeat 101 4e-23] bleed [lrepeat 101 1e-23]]
    set path [file join [temporaryDirectory] budget_noosc.json]
    model::budgetInput $path $lock $pump [list $f [lrepeat 101 3e-16]] [dict create table [list $f [lrepeat 101 1e-15]]] \
        -150e6 {} 260e-12 32768
    model::runBudget $path
} -returnCodes error -match glob -result {*has no oscillator*}

foreach name {good.txt garbled.txt short.txt budget_input.json budget_noosc.json} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
