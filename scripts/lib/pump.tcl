# Charge pump figures from static output currents

namespace eval pump {}

# Switched currents with the bleed removed. Each argument is a list of the
# current into out, one value per output voltage, for up alone, down alone
# and both off. Returns {iup idn}, both positive for a working pump.
proc pump::switched {upState downState offState} {
    set count [llength $offState]
    if {$count == 0} {
        error "pump: no output voltages"
    }
    if {[llength $upState] != $count || [llength $downState] != $count} {
        error "pump: [llength $upState] up, [llength $downState] down and $count off currents"
    }
    set up {}
    set down {}
    foreach upValue $upState downValue $downState offValue $offState {
        foreach value [list $upValue $downValue $offValue] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "pump: current '$value' is not a number"
            }
        }
        lappend up [expr {$upValue - $offValue}]
        lappend down [expr {$offValue - $downValue}]
    }
    return [list $up $down]
}

# (Iup - Idn) / ((Iup + Idn) / 2) in percent, one value per output voltage
proc pump::mismatch {up down} {
    if {[llength $up] == 0 || [llength $up] != [llength $down]} {
        error "pump: [llength $up] up against [llength $down] down currents"
    }
    set result {}
    foreach upValue $up downValue $down {
        set mean [expr {($upValue + $downValue) / 2.0}]
        if {$mean <= 0} {
            error "pump: no switched current (up $upValue, down $downValue)"
        }
        lappend result [expr {100.0 * ($upValue - $downValue) / $mean}]
    }
    return $result
}

# The value of largest magnitude, sign kept
proc pump::worst {values} {
    if {[llength $values] == 0} {
        error "pump: nothing to pick from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Linear interpolation of ys at x; x must lie inside xs (ascending)
proc pump::at {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "pump: [llength $xs] points against [llength $ys] values"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= $x0 - 1e-12 && $x <= $x1 + 1e-12} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "pump: $x lies outside $xs"
}

# The one value of a probe column; a probe run writes a single row
proc pump::single {columns name} {
    if {![dict exists $columns $name]} {
        error "pump: no column $name"
    }
    set values [dict get $columns $name]
    if {[llength $values] != 1} {
        error "pump: [llength $values] values of $name, not 1"
    }
    return [lindex $values 0]
}

proc pump::positive {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "pump: $name '$value' is not a number"
    }
    if {$value <= 0} {
        error "pump: $name $value is not positive"
    }
    return $value
}

# Resistance from the drop across it and the current through it
proc pump::resistance {drop current} {
    pump::positive "resistor drop" $drop
    pump::positive "resistor current" $current
    return [expr {double($drop) / $current}]
}

# Icp R1 / vref, the loop gain factor that pump and filter set together
proc pump::gain {icp resistance vref} {
    pump::positive "pump current" $icp
    pump::positive "resistance" $resistance
    pump::positive "vref" $vref
    return [expr {double($icp) * $resistance / $vref}]
}

# Detector offset in lock: the switched up current must carry the bleed's charge of a
# whole reference period. upState and offState are the currents into out at one code,
# up alone on and both off. Returns {offset bleed up} in seconds and amperes.
proc pump::offset {upState offState period} {
    foreach {name value} [list "up-state current" $upState "off-state current" $offState] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "pump: $name '$value' is not a number"
        }
    }
    pump::positive "reference period" $period
    set bleed [expr {-double($offState)}]
    set up [expr {double($upState) - $offState}]
    pump::positive "bleed" $bleed
    pump::positive "switched up current" $up
    return [list [expr {$bleed * $period / $up}] $bleed $up]
}
