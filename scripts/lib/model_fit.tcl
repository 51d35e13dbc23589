# Model fit: numerics, oscillator law against vctrl and bank code, pump currents

# solve rows (list of lists) * x = rhs by Gaussian elimination with pivoting
proc model::solve {rows rhs} {
    set n [llength $rhs]
    if {[llength $rows] != $n} {
        error "model: [llength $rows] rows against $n right-hand sides"
    }
    for {set i 0} {$i < $n} {incr i} {
        lset rows $i [concat [lindex $rows $i] [lindex $rhs $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i $column} {$i < $n} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "model: singular system"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $column} { continue }
            set factor [expr {[lindex $rows $i $column] / double([lindex $rows $column $column])}]
            if {$factor == 0} { continue }
            set row [lindex $rows $i]
            for {set j $column} {$j <= $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $rows $column $j]}]
            }
            lset rows $i $row
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $rows $i $n] / double([lindex $rows $i $i])}]
    }
    return $result
}

# least-squares coefficients of rows * x = values
proc model::leastSquares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "model: [llength $rows] points for $count unknowns"
    }
    set normal {}
    set rhs {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend rhs $sum
    }
    return [model::solve $normal $rhs]
}

# least-squares coefficients of sum c_k (x - centre)^k, k = 0..degree
proc model::polyfit {xs ys degree {centre 0.0}} {
    if {[llength $xs] != [llength $ys]} {
        error "model: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] <= $degree} {
        error "model: [llength $xs] points cannot fit degree $degree"
    }
    set size [expr {$degree + 1}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set rhs [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set powers {}
        set power 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $power
            set power [expr {$power * ($x - $centre)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $powers $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    return [model::solve $normal $rhs]
}

proc model::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n == 0} {
        error "model: median of nothing"
    }
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]])}]
}

# oscillator fit

namespace eval model {
    # lo.va's table holds at most this many vctrl points
    variable tableSize 16
}

# slopes of a cubic spline through xs (increasing) and ys, not-a-knot at both ends, then limited where
# the points rise or fall steadily so that the curve between them does too (Fritsch and Carlson)
proc model::splineSlopes {xs ys} {
    set n [llength $xs]
    if {$n < 4 || [llength $ys] != $n} {
        error "model: a spline needs four or more points, each with a value"
    }
    set h {}
    set delta {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set step [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        if {$step <= 0} {
            error "model: spline points are not in rising order at [lindex $xs $i+1]"
        }
        lappend h $step
        lappend delta [expr {([lindex $ys $i+1] - [lindex $ys $i]) / $step}]
    }

    # continuous curvature inside, one cubic over each pair of end intervals
    set rows {}
    set rhs {}
    set zeros [lrepeat $n 0.0]
    set row $zeros
    lassign $h h0 h1
    lassign $delta s0 s1
    lset row 0 $h1
    lset row 1 [expr {$h0 + $h1}]
    lappend rows $row
    lappend rhs [expr {(($h0 + 2 * ($h0 + $h1)) * $h1 * $s0 + $h0 * $h0 * $s1) / ($h0 + $h1)}]
    for {set i 1} {$i < $n - 1} {incr i} {
        set before [lindex $h $i-1]
        set after [lindex $h $i]
        set row $zeros
        lset row $i-1 $after
        lset row $i [expr {2 * ($before + $after)}]
        lset row $i+1 $before
        lappend rows $row
        lappend rhs [expr {3 * ($after * [lindex $delta $i-1] + $before * [lindex $delta $i])}]
    }
    set hA [lindex $h end-1]
    set hB [lindex $h end]
    set sA [lindex $delta end-1]
    set sB [lindex $delta end]
    set row $zeros
    lset row end-1 [expr {$hA + $hB}]
    lset row end $hA
    lappend rows $row
    lappend rhs [expr {($hB * $hB * $sA + (2 * ($hA + $hB) + $hB) * $hA * $sB) / ($hA + $hB)}]
    set slopes [model::solve $rows $rhs]

    # monotone limit
    for {set i 0} {$i < $n} {incr i} {
        set left [expr {$i > 0 ? [lindex $delta $i-1] : [lindex $delta 0]}]
        set right [expr {$i < $n - 1 ? [lindex $delta $i] : [lindex $delta end]}]
        if {$left * $right <= 0 || [lindex $slopes $i] * $right <= 0} {
            lset slopes $i 0.0
        }
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set s [lindex $delta $i]
        if {$s == 0} { continue }
        set a [expr {[lindex $slopes $i] / $s}]
        set b [expr {[lindex $slopes $i+1] / $s}]
        if {$a * $a + $b * $b > 9} {
            set scale [expr {3.0 / sqrt($a * $a + $b * $b)}]
            lset slopes $i [expr {$scale * $a * $s}]
            lset slopes $i+1 [expr {$scale * $b * $s}]
        }
    }
    return $slopes
}

# value of the cubic Hermite curve through knots, values and slopes at x, which must lie within the knots
proc model::hermite {knots values slopes x} {
    set last [expr {[llength $knots] - 1}]
    if {$last < 1 || [llength $values] != $last + 1 || [llength $slopes] != $last + 1} {
        error "model: a table needs two or more knots, each with a value and a slope"
    }
    if {$x < [lindex $knots 0] - 1e-12 || $x > [lindex $knots end] + 1e-12} {
        error "model: $x lies outside the table's [lindex $knots 0] to [lindex $knots end]"
    }
    set i 0
    while {$i < $last - 1 && $x > [lindex $knots $i+1]} {
        incr i
    }
    set h [expr {[lindex $knots $i+1] - [lindex $knots $i]}]
    set t [expr {($x - [lindex $knots $i]) / $h}]
    return [expr {(2 * $t * $t * $t - 3 * $t * $t + 1) * [lindex $values $i]
                  + ($t * $t * $t - 2 * $t * $t + $t) * $h * [lindex $slopes $i]
                  + (3 * $t * $t - 2 * $t * $t * $t) * [lindex $values $i+1]
                  + ($t * $t * $t - $t * $t) * $h * [lindex $slopes $i+1]}]
}

# LO frequency in Hz of the fitted oscillator (the formula in lo.va); vco is a fit dict. The bank
# law is 1 / f0^2 = r0 + r1 x + r2 x^2 + rs (s - scentre) in 1/GHz^2, with x the code less ccentre and
# s the number of thermometer segments, so rs is what a segment adds beyond eight binary units. The
# vctrl law is the preset code's table, offsets from the centre vctrl held between vmin and vmax, scaled
# by 1 + gcode x.
proc model::frequency {vco code vctrl} {
    set vco [dict merge {rs 0.0 scentre 0} $vco]
    dict with vco {
        set v [expr {min(max($vctrl, $vmin), $vmax)}]
        set x [expr {$code - $ccentre}]
        set ds [expr {int($code) / 8 - $scentre}]
        set f [expr {1e9 / sqrt($r0 + $r1 * $x + $r2 * $x * $x + $rs * $ds)
                     + (1 + $gcode * $x) * [model::hermite $knots $values $slopes $v]}]
    }
    return $f
}

# code whose measured frequency at the centre vctrl is nearest target; table is {code vctrl hz ...}
proc model::presetCode {table target} {
    set best {}
    dict for {code points} [model::byCode $table] {
        set f [model::centreFrequency $points]
        if {$best eq {} || abs($f - $target) < $bestError} {
            set best $code
            set bestError [expr {abs($f - $target)}]
        }
    }
    if {$best eq {}} {
        error "model: no oscillator points"
    }
    return $best
}

# table {code vctrl hz ...} grouped into dict code -> {vctrl hz ...}, checked
proc model::byCode {table} {
    if {[llength $table] == 0 || [llength $table] % 3} {
        error "model: an oscillator table needs code, vctrl, frequency triples"
    }
    set groups {}
    foreach {code vctrl hz} $table {
        foreach value [list $code $vctrl $hz] {
            if {![string is double -strict $value]} {
                error "model: oscillator table holds '$value'"
            }
        }
        if {$hz <= 0} {
            error "model: oscillator table holds a frequency of $hz at code $code"
        }
        dict lappend groups [expr {int($code)}] $vctrl $hz
    }
    return $groups
}

# frequency at the centre vctrl from {vctrl hz ...}: the point there, else a fit
proc model::centreFrequency {points} {
    variable centre
    set xs {}
    set ys {}
    foreach {v f} $points {
        if {abs($v - $centre) < 1e-6} {
            return $f
        }
        lappend xs $v
        lappend ys $f
    }
    set degree [expr {min(3, [llength $xs] - 1)}]
    if {$degree < 1} {
        error "model: one point away from $centre V gives no centre frequency"
    }
    return [lindex [model::polyfit $xs $ys $degree $centre] 0]
}

# fit of lo.va's parameters to {code vctrl hz ...}: the table through the preset code's points, exact
# there, the bank law through its centre, and the gain's share per code from the other swept codes
proc model::fitVco {table preset} {
    variable centre
    variable tableSize
    set groups [model::byCode $table]
    if {![dict exists $groups $preset]} {
        error "model: the preset code $preset has no points"
    }
    set own [lsort -real -index 0 -stride 2 [dict get $groups $preset]]
    if {[llength $own] < 8} {
        error "model: the preset code $preset needs at least four vctrl points"
    }
    if {[llength $own] > 2 * $tableSize} {
        error "model: the preset code $preset has [expr {[llength $own] / 2}] vctrl points, more than lo.va's $tableSize"
    }

    # preset code's table
    set knots {}
    set measured {}
    foreach {v f} $own {
        if {[llength $knots] && $v - [lindex $knots end] < 1e-6} {
            error "model: the preset code $preset has two points at $v V"
        }
        lappend knots $v
        lappend measured $f
    }
    set vmin [lindex $knots 0]
    set vmax [lindex $knots end]
    if {$centre < $vmin || $centre > $vmax} {
        error "model: the preset code's points from $vmin to $vmax V do not reach $centre V"
    }
    set slopes [model::splineSlopes $knots $measured]
    set fCentre [model::hermite $knots $measured $slopes $centre]
    set values [lmap f $measured {expr {$f - $fCentre}}]
    set r0 [expr {1.0 / pow($fCentre / 1e9, 2)}]

    # other codes: 1 / f^2 against code through the preset point, and the swept ones' offsets
    # from their own centre against the preset table's
    set codes {}
    set inverse {}
    set num 0.0
    set den 0.0
    dict for {code points} $groups {
        if {$code == $preset} { continue }
        set x [expr {$code - $preset}]
        set fOwn [model::centreFrequency $points]
        lappend codes $x
        lappend inverse [expr {1.0 / pow($fOwn / 1e9, 2) - $r0}]
        if {[llength $points] < 8} { continue }
        foreach {v f} $points {
            if {$v < $vmin || $v > $vmax} { continue }
            set g [model::hermite $knots $values $slopes $v]
            set num [expr {$num + $x * $g * ($f - $fOwn - $g)}]
            set den [expr {$den + $x * $x * $g * $g}]
        }
    }
    lassign [model::bankLaw $codes $inverse $preset] r1 r2 rs
    set gcode [expr {$den > 0 ? $num / $den : 0.0}]

    # The gain at the centre and its change per code are kept for the record only.
    set low [expr {max($centre - 1e-4, $vmin)}]
    set high [expr {min($centre + 1e-4, $vmax)}]
    set k10 [expr {([model::hermite $knots $values $slopes $high] - [model::hermite $knots $values $slopes $low]) / ($high - $low)}]
    return [dict create r0 $r0 r1 $r1 r2 $r2 rs $rs gcode $gcode ccentre $preset scentre [expr {$preset / 8}] \
                vcentre $centre vmin $vmin vmax $vmax knots $knots values $values slopes $slopes \
                k10 $k10 k11 [expr {$gcode * $k10}]]
}

# r1 r2 rs of the bank law from codes (less the preset) and 1 / f^2 less r0 at each, through the
# preset point. The segment term needs a code in another segment whose binary part differs from the
# preset's, else it is left at zero; with fewer codes the law drops to a line or to a constant.
proc model::bankLaw {codes inverse preset} {
    set columns {}
    set separate 0
    foreach x $codes {
        set code [expr {$preset + $x}]
        if {$code / 8 != $preset / 8 && $code % 8 != $preset % 8} {
            set separate 1
        }
    }
    set terms [expr {min([llength $codes], $separate ? 3 : 2)}]
    if {$terms == 0} {
        return {0.0 0.0 0.0}
    }
    set rows {}
    foreach x $codes {
        set row [list $x [expr {$x * $x}] [expr {($preset + $x) / 8 - $preset / 8}]]
        lappend rows [lrange $row 0 [expr {$terms - 1}]]
    }
    return [lrange [concat [model::leastSquares $rows $inverse] 0.0 0.0] 0 2]
}

# worst error of the fit against a table {code vctrl hz ...} over the points inside the fitted vctrl
# span; returns dict hz (signed, fit less measured, at the LO) code vctrl points
proc model::fitError {vco table} {
    set worst [dict create hz 0.0 code {} vctrl {} points 0]
    set count 0
    dict for {code points} [model::byCode $table] {
        foreach {v f} $points {
            if {$v < [dict get $vco vmin] - 1e-9 || $v > [dict get $vco vmax] + 1e-9} { continue }
            incr count
            set error [expr {[model::frequency $vco $code $v] - $f}]
            if {abs($error) >= abs([dict get $worst hz])} {
                set worst [dict create hz $error code $code vctrl $v]
            }
        }
    }
    if {$count == 0} {
        error "model: no point of the table lies in the fitted vctrl span"
    }
    dict set worst points $count
    return $worst
}

# vctrl where the fit gives target at code, by bisection over the fitted span
proc model::solveVctrl {vco code target} {
    set low [dict get $vco vmin]
    set high [dict get $vco vmax]
    set fLow [expr {[model::frequency $vco $code $low] - $target}]
    set fHigh [expr {[model::frequency $vco $code $high] - $target}]
    if {$fLow * $fHigh > 0} {
        error "model: code $code does not reach [format %.4f [expr {$target / 1e6}]] MHz between $low and $high V"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set fMiddle [expr {[model::frequency $vco $code $middle] - $target}]
        if {$fMiddle * $fLow > 0} {
            set low $middle
            set fLow $fMiddle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# pump fit

# the points of a pump table inside the vctrl window 0.5 to 1.2 V: {vs currents}
proc model::inWindow {vs currents} {
    set xs {}
    set ys {}
    foreach v $vs i $currents {
        if {$v >= 0.5 - 1e-9 && $v <= 1.2 + 1e-9} {
            lappend xs $v
            lappend ys $i
        }
    }
    return [list $xs $ys]
}

# fit of the pump currents; columns is a dict v iup idn ioff ihold (A, out of the pump), vdd in V
proc model::fitPump {columns vdd} {
    variable centre
    foreach name {v iup idn ioff ihold} {
        if {![dict exists $columns $name]} {
            error "model: the pump table has no column $name"
        }
    }
    set vs [dict get $columns v]
    foreach name {iup idn ioff ihold} {
        if {[llength [dict get $columns $name]] != [llength $vs]} {
            error "model: the pump column $name is not as long as v"
        }
    }

    # currents by state: up and down less the bleed, the bleed as a sink, and hold alone
    # because the cell turns its bleed off while hold is high
    set up {}
    set down {}
    set bleed {}
    set hold {}
    foreach v $vs on [dict get $columns iup] dn [dict get $columns idn] off [dict get $columns ioff] h [dict get $columns ihold] {
        lappend up [expr {$on - $off}]
        lappend down [expr {$off - $dn}]
        lappend bleed [expr {-$off}]
        lappend hold $h
    }

    set result {}
    foreach {name currents rail} [list up $up $vdd dn $down 0.0 bleed $bleed 0.0] {
        lassign [model::inWindow $vs $currents] xs ys
        if {[llength $xs] < 3} {
            error "model: the pump table has too few points in 0.5 to 1.2 V"
        }
        lassign [model::polyfit $xs $ys 1 $centre] i0 i1
        if {$i0 <= 0} {
            error "model: the fitted $name current is [format %.3g $i0] A, not positive"
        }

        # Headroom from the points where the current has fallen to 5 to 95 %
        # of its line; the collapse is modelled as 1 - exp(-distance / h).
        set heads {}
        foreach v $vs i $currents {
            set line [expr {$i0 + $i1 * ($v - $centre)}]
            set share [expr {$i / $line}]
            set distance [expr {abs($rail - $v)}]
            if {$share > 0.05 && $share < 0.95 && ($v < 0.5 || $v > 1.2) && $distance > 0} {
                lappend heads [expr {-$distance / log(1.0 - $share)}]
            }
        }
        set h [expr {[llength $heads] ? [model::median $heads] : 0.05}]
        dict set result i$name $i0
        dict set result s$name [expr {$i1 / $i0}]
        dict set result h$name $h
    }

    # hold: a conductance towards its hold voltage
    lassign [model::inWindow $vs $hold] xs ys
    lassign [model::polyfit $xs $ys 1 $centre] h0 h1
    if {$h1 >= 0} {
        error "model: the hold current does not fall with vctrl"
    }
    dict set result ghold [expr {-$h1}]
    dict set result vhold [expr {$centre + $h0 / (-$h1)}]

    # names as the deck uses them
    return [dict create iup [dict get $result iup] sup [dict get $result sup] hup [dict get $result hup] \
                idn [dict get $result idn] sdn [dict get $result sdn] hdn [dict get $result hdn] \
                ibleed [dict get $result ibleed] sbleed [dict get $result sbleed] hbleed [dict get $result hbleed] \
                ghold [dict get $result ghold] vhold [dict get $result vhold]]
}

# the pump's output capacitance at v from its table {v c ...} in rising v, linear between the points and
# held at the end values beyond them
proc model::pumpCapAt {cap v} {
    set previous {}
    foreach {x c} $cap {
        if {$v <= $x} {
            if {$previous eq ""} {
                return $c
            }
            lassign $previous x0 c0
            return [expr {$c0 + ($c - $c0) * ($v - $x0) / ($x - $x0)}]
        }
        set previous [list $x $c]
    }
    return [lindex $cap end]
}
