# Segment carry errors from the capacitance table that benches/bank.sp writes

source [file join [file dirname [info script]] lib wave.tcl]

if {[catch {
    set columns [wave::runTable bank_caps.txt {code c_ff}]

    # Capacitance by code, each code once
    set capacitance [dict create]
    foreach text [dict get $columns code] value [dict get $columns c_ff] {
        if {[scan $text %g%s number extra] != 1 || $number != round($number)
                || $number < 0 || $number > 63} {
            error "'$text' is not a bank code"
        }
        set code [expr {int(round($number))}]
        if {[dict exists $capacitance $code]} {
            error "code $code is given twice"
        }
        dict set capacitance $code $value
    }
    foreach code {0 7 8 15 16 23 24 31 32 39 40 47 48 55 56} {
        if {![dict exists $capacitance $code]} {
            error "no capacitance for code $code"
        }
    }

    # Mean binary step, codes 0 to 7
    set lsb [expr {([dict get $capacitance 7] - [dict get $capacitance 0]) / 7.0}]
    if {!($lsb > 0)} {
        error "the binary bits add no capacitance (code 7 against code 0)"
    }

    # Step at each carry, 8k - 1 to 8k, in LSB
    # The worst is printed as a magnitude, because the row bounds the error's size
    # and a signed figure would meet its lone max merely by being negative.
    set errors {}
    set worst 0.0
    for {set k 1} {$k <= 7} {incr k} {
        set step [expr {[dict get $capacitance [expr {8 * $k}]] - [dict get $capacitance [expr {8 * $k - 1}]]}]
        set error [expr {($step - $lsb) / $lsb}]
        lappend errors $error
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
} message]} {
    puts stderr "bank_post: $message"
    exit 1
}

puts [format "carry_error_lsb = %.3f" [expr {abs($worst)}]]
set k 0
foreach error $errors {
    puts [format "carry_error_%d = %.3f" [incr k] $error]
}
