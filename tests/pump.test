package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib pump.tcl]

set cases [file join $here cases]
set post [file join $here .. scripts pump_post.tcl]

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc runPost {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    if {$saved ne ""} { array set ::env $saved }
    list $code $output
}

# Bleed removal

test pump-switched-known {70 uA of bleed comes off both switched currents} -body {
    lassign [pump::switched {330e-6} {-470e-6} {-70e-6}] up down
    list [near 400e-6 [lindex $up 0] 1e-12] [near 400e-6 [lindex $down 0] 1e-12]
} -result {1 1}

test pump-switched-lengths {unequal lists fail} -body {
    pump::switched {1 2} {1 2} {1}
} -returnCodes error -match glob -result {*currents}

test pump-switched-garbled {a non-number fails} -body {
    pump::switched {1e-4 nan} {-1e-4 -1e-4} {0 0}
} -returnCodes error -match glob -result {*not a number}

# Mismatch and its sign

test pump-mismatch-up-high {410 up against 390 down is +5 %} -body {
    near 5.0 [pump::mismatch {410e-6} {390e-6}]
} -result 1

test pump-mismatch-down-high {swapped currents give -5 %} -body {
    near -5.0 [pump::mismatch {390e-6} {410e-6}]
} -result 1

test pump-mismatch-dead {no switched current fails} -body {
    pump::mismatch {0} {0}
} -returnCodes error -match glob -result {*no switched current*}

# Worst of the window

test pump-worst-first {a negative worst placed first keeps its sign} -body {
    pump::worst {-3.5 1.0 2.0}
} -result -3.5

test pump-worst-last {a negative worst placed last keeps its sign} -body {
    pump::worst {1.0 2.0 -3.5}
} -result -3.5

test pump-worst-positive {a positive worst beats a smaller negative} -body {
    pump::worst {-2.0 3.5 1.0}
} -result 3.5

test pump-worst-empty {an empty window fails} -body {
    pump::worst {}
} -returnCodes error -match glob -result {*nothing*}

test pump-at-middle {interpolates between grid points} -body {
    near 3.0 [pump::at {0.5 1.0 1.5} {1.0 5.0 0.0} 0.75]
} -result 1

test pump-at-outside {a point outside the sweep fails} -body {
    pump::at {0.5 1.0} {1.0 2.0} 1.3
} -returnCodes error -match glob -result {*outside*}

# R1 and the product Icp R1 / vref

test pump-resistance-known {10 mV over 714.29 nA is 14 k} -body {
    near 14000.0 [pump::resistance 0.01 7.1428571429e-07] 1e-3
} -result 1

test pump-resistance-reversed {a current of the wrong sign fails} -body {
    pump::resistance 0.01 -7.1428571429e-07
} -returnCodes error -match glob -result {*current * is not positive}

test pump-resistance-garbled {a non-number drop fails} -body {
    pump::resistance nan 7.1428571429e-07
} -returnCodes error -match glob -result {*drop 'nan' is not a number}

test pump-gain-known {400 uA into 14 k over 1.2 V is 4.667} -body {
    near [expr {14.0 / 3.0}] [pump::gain 400e-6 14000.0 1.2] 1e-12
} -result 1

test pump-gain-double {twice the current gives twice the product} -body {
    near 2.0 [expr {[pump::gain 800e-6 14000.0 1.2] / [pump::gain 400e-6 14000.0 1.2]}] 1e-12
} -result 1

test pump-gain-no-vref {a zero vref fails} -body {
    pump::gain 400e-6 14000.0 0
} -returnCodes error -match glob -result {*vref 0 is not positive}

test pump-gain-empty-vref {an empty vref fails} -body {
    pump::gain 400e-6 14000.0 {}
} -returnCodes error -match glob -result {*vref '' is not a number}

test pump-single-rows {two rows of a probe column fail} -body {
    pump::single {r1_drop {0.01 0.01}} r1_drop
} -returnCodes error -match glob -result {*2 values of r1_drop*}

test pump-single-absent {an absent probe column fails} -body {
    pump::single {r1_drop 0.01} vref_source
} -returnCodes error -match glob -result {*no column vref_source}

# Detector offset from the bleed and the up current

test pump-offset-known {70 uA of bleed against 400 uA up is 1.8229 ns at 96 MHz} -body {
    lassign [pump::offset 330e-6 -70e-6 [expr {1.0 / 96e6}]] offset bleed up
    list [near 1.822917e-9 $offset 1e-15] [near 70e-6 $bleed 1e-12] [near 400e-6 $up 1e-12]
} -result {1 1 1}

test pump-offset-double-bleed {twice the bleed over the same up current doubles the offset} -body {
    set single [lindex [pump::offset 330e-6 -70e-6 1e-8] 0]
    set double [lindex [pump::offset 260e-6 -140e-6 1e-8] 0]
    near 2.0 [expr {$double / $single}] 1e-12
} -result 1

test pump-offset-double-up {twice the up current over the same bleed halves the offset} -body {
    set single [lindex [pump::offset 330e-6 -70e-6 1e-8] 0]
    set double [lindex [pump::offset 730e-6 -70e-6 1e-8] 0]
    near 0.5 [expr {$double / $single}] 1e-12
} -result 1

test pump-offset-swapped {up and off currents given the wrong way round fail} -body {
    pump::offset -70e-6 330e-6 1e-8
} -returnCodes error -match glob -result {*bleed * is not positive}

test pump-offset-no-up {an up state no higher than the off state fails} -body {
    pump::offset -80e-6 -70e-6 1e-8
} -returnCodes error -match glob -result {*switched up current * is not positive}

test pump-offset-garbled {a nan current fails} -body {
    pump::offset nan -70e-6 1e-8
} -returnCodes error -match glob -result {*up-state current 'nan' is not a number}

test pump-offset-no-period {a zero period fails} -body {
    pump::offset 330e-6 -70e-6 0
} -returnCodes error -match glob -result {*reference period 0 is not positive}

# Post script on written files

test pump-post-known {known currents give -4 % at 1.2 V, 400 uA and 70 uA} -body {
    lassign [runPost [file join $cases pump_good]] code output
    list $code [regexp -inline {mismatch_pct = \S+} $output] \
        [regexp -inline {icp_ua = \S+} $output] [regexp -inline {bleed_ua = \S+} $output]
} -result {0 {{mismatch_pct = -4.0000}} {{icp_ua = 400.00}} {{bleed_ua = 70.00}}}

test pump-post-gain {400 uA, 14 k and 1.2 V give R1 and the product} -body {
    lassign [runPost [file join $cases pump_good]] code output
    list $code [regexp -inline {r1_kohm = \S+} $output] \
        [regexp -inline {icp_r1_over_vref = \S+} $output]
} -result {0 {{r1_kohm = 14.000}} {{icp_r1_over_vref = 4.6667}}}

test pump-post-double {twice the pump current doubles the product} -body {
    lassign [runPost [file join $cases pump_double]] code output
    list $code [regexp -inline {icp_ua = \S+} $output] \
        [regexp -inline {icp_r1_over_vref = \S+} $output]
} -result {0 {{icp_ua = 800.00}} {{icp_r1_over_vref = 9.3333}}}

test pump-post-r1-missing {currents without the R1 probe fail} -body {
    runPost [file join $cases pump_r1_missing]
} -match glob -result {1 *cannot read*pump_r1.txt*}

test pump-post-r1-garbled {a garbled R1 current fails} -body {
    runPost [file join $cases pump_r1_garbled]
} -match glob -result {1 *non-number*}

test pump-post-vref-missing {an R1 probe without vref fails} -body {
    runPost [file join $cases pump_vref_missing]
} -match glob -result {1 *no column vref_source*}

test pump-post-vref-garbled {a nan vref fails} -body {
    runPost [file join $cases pump_vref_garbled]
} -match glob -result {1 *non-number 'nan'*}

test pump-post-missing {a missing file fails} -body {
    lindex [runPost [file join $cases pump_no_such_folder]] 0
} -result 1

test pump-post-garbled {a garbled file fails} -body {
    lindex [runPost [file join $cases pump_garbled]] 0
} -result 1

test pump-post-column {a file without the down currents fails} -body {
    runPost [file join $cases pump_nocolumn]
} -match glob -result {1 *no column iout_dn*}

test pump-post-offsets {known currents at four codes give four known offsets} -body {
    lassign [runPost [file join $cases pump_good]] code output
    list $code [regexp -all -inline {offset_ns_code\d = \S+} $output]
} -result {0 {{offset_ns_code0 = 2.0833} {offset_ns_code1 = 1.8229} {offset_ns_code3 = 1.5625} {offset_ns_code7 = 1.9531}}}

test pump-post-bleeds {the bleed at each code is printed in uA} -body {
    lassign [runPost [file join $cases pump_good]] code output
    list $code [regexp -all -inline {bleed_ua_code\d = \S+} $output]
} -result {0 {{bleed_ua_code0 = 40.00} {bleed_ua_code1 = 70.00} {bleed_ua_code3 = 120.00} {bleed_ua_code7 = 300.00}}}

test pump-post-offsets-double {twice the up current at every code halves every offset} -body {
    lassign [runPost [file join $cases pump_double]] code output
    list $code [regexp -all -inline {offset_ns_code\d = \S+} $output]
} -result {0 {{offset_ns_code0 = 1.0417} {offset_ns_code1 = 0.9115} {offset_ns_code3 = 0.7813} {offset_ns_code7 = 0.9766}}}

test pump-post-codes-missing {currents without the code file fail} -body {
    runPost [file join $cases pump_codes_missing]
} -match glob -result {1 *cannot read*pump_codes.txt*}

test pump-post-codes-column {a code file without code 3's off current fails} -body {
    runPost [file join $cases pump_codes_nocolumn]
} -match glob -result {1 *no column iout_off_code3*}

test pump-post-codes-swapped {code 7's up and off columns swapped fail} -body {
    runPost [file join $cases pump_codes_swapped]
} -match glob -result {1 *bleed * is not positive*}

test pump-post-codes-garbled {a nan up current at code 1 fails} -body {
    runPost [file join $cases pump_codes_garbled]
} -match glob -result {1 *non-number 'nan'*}

cleanupTests
