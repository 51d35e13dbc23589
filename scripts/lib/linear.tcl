# Linear loop figures through scripts/linear.py

namespace eval linear {
    variable script [file normalize [file join [file dirname [info script]] .. linear.py]]
}

proc linear::number {value name} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "linear: $name is '$value', not a finite number"
    }
    return [format %.10g $value]
}

# input file for linear.py. icp in A, n from oscillator to reference, filter a dict r1 c1 c2 r3 c3
# (ohm, F), codes a list of dicts with code and kvco (Hz/V at the oscillator) and optionally vctrl,
# icp and cload (F on vctrl beyond C3)
proc linear::write {path icp n filter codes} {
    set parts {}
    foreach key {r1 c1 c2 r3 c3} {
        if {![dict exists $filter $key]} {
            error "linear: the filter has no $key"
        }
        lappend parts "\"$key\": [linear::number [dict get $filter $key] $key]"
    }
    set entries {}
    foreach entry $codes {
        set fields {}
        foreach key {code kvco vctrl icp cload cnode} {
            if {[dict exists $entry $key]} {
                lappend fields "\"$key\": [linear::number [dict get $entry $key] $key]"
            }
        }
        lappend entries "{[join $fields {, }]}"
    }
    set channel [open $path w]
    puts $channel "{\"icp\": [linear::number $icp icp], \"n\": [linear::number $n n],"
    puts $channel " \"filter\": {[join $parts {, }]},"
    puts $channel " \"codes\": \[\n  [join $entries ",\n  "]\n \]}"
    close $channel
}

# run linear.py on an input file; returns dict bw_min_mhz bw_max_mhz peaking_db phase_margin_deg
# unstable_codes codes (code -> dict kvco_mhz_v icp_ua bw_mhz peaking_db phase_margin_deg stable)
proc linear::run {path} {
    variable script
    if {[catch {exec python3 $script $path 2>@1} output]} {
        error "linear: linear.py failed on $path: $output"
    }
    set result [dict create codes {}]
    foreach name {bw_min_mhz bw_max_mhz peaking_db phase_margin_deg unstable_codes} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "linear: linear.py gave no $name for $path"
        }
        dict set result $name $value
    }
    set pattern {^code (\S+): kvco (\S+) MHz/V, icp (\S+) uA, bw (\S+) MHz, peaking (\S+) dB, margin (\S+) deg, stable (\d)$}
    foreach {-> code kvco icp bw peaking margin stable} [regexp -all -line -inline $pattern $output] {
        dict set result codes [expr {int($code)}] [dict create kvco_mhz_v $kvco icp_ua $icp bw_mhz $bw \
                                                       peaking_db $peaking phase_margin_deg $margin stable $stable]
    }
    return $result
}
