package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post [file join $here .. scripts bank_post.tcl]

proc runPost {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    if {$saved ne ""} { array set ::env $saved }
    list $code $output
}

# Printed figures of one run as a dict
proc figures {output} {
    set result {}
    foreach {-> name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# Tables with a 10 fF LSB: code 7 at +70 fF, every segment 80 fF unless set otherwise

test bank-carry-negative-worst {a 1.6 LSB carry and a 0.3 LSB carry give a worst of 0.7} -body {
    lassign [runPost [file join $cases bank_known]] code output
    set result [figures $output]
    list $code [dict get $result carry_error_lsb] [dict get $result carry_error_2] \
        [dict get $result carry_error_5] [dict get $result carry_error_1]
} -result {0 0.700 0.600 -0.700 0.000}

test bank-carry-negative-swapped {the same carries swapped keep 0.7} -body {
    lassign [runPost [file join $cases bank_swapped]] code output
    set result [figures $output]
    list $code [dict get $result carry_error_lsb] [dict get $result carry_error_2] \
        [dict get $result carry_error_5]
} -result {0 0.700 -0.700 0.600}

test bank-carry-positive-worst {a 1.8 LSB carry beats a 0.6 LSB carry} -body {
    lassign [runPost [file join $cases bank_positive]] code output
    set result [figures $output]
    list $code [dict get $result carry_error_lsb] [dict get $result carry_error_3] \
        [dict get $result carry_error_6]
} -result {0 0.800 0.800 -0.400}

test bank-carry-positive-swapped {the same carries swapped keep +0.8} -body {
    lassign [runPost [file join $cases bank_positive_swapped]] code output
    set result [figures $output]
    list $code [dict get $result carry_error_lsb] [dict get $result carry_error_3] \
        [dict get $result carry_error_6]
} -result {0 0.800 -0.400 0.800}

test bank-carry-double {carries of two mean LSBs read +1, whatever code 1 adds alone} -body {
    lassign [runPost [file join $cases bank_double]] code output
    set result [figures $output]
    set errors {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend errors [dict get $result carry_error_$k]
    }
    list $code [dict get $result carry_error_lsb] $errors
} -result {0 1.000 {1.000 1.000 1.000 1.000 1.000 1.000 1.000}}

# Tables that must fail

test bank-post-no-file {a run folder without the table fails} -body {
    lindex [runPost [file join $cases bank_no_such_folder]] 0
} -result 1

test bank-post-missing-code {a table without code 32 fails} -body {
    runPost [file join $cases bank_missing]
} -match glob -result {1 *no capacitance for code 32*}

test bank-post-garbled {a non-number in the table fails} -body {
    runPost [file join $cases bank_garbled]
} -match glob -result {1 *non-number*}

test bank-post-half-code {a code that is not a whole number fails} -body {
    runPost [file join $cases bank_halfcode]
} -match glob -result {1 *'7.5' is not a bank code*}

test bank-post-twice {a code given twice fails} -body {
    runPost [file join $cases bank_twice]
} -match glob -result {1 *code 15 is given twice*}

test bank-post-column {a table without the capacitance column fails} -body {
    runPost [file join $cases bank_nocolumn]
} -match glob -result {1 *no column c_ff*}

test bank-post-flat {binary bits that add nothing fail} -body {
    runPost [file join $cases bank_flat]
} -match glob -result {1 *add no capacitance*}

test bank-post-no-folder {no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    if {$saved ne ""} { array set ::env $saved }
    list $code [lindex [split $output \n] 0]
} -result {1 {bank_post: SIGNOFF_DIR is not set}}

cleanupTests
