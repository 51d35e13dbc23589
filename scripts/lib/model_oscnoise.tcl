# Free-running oscillator phase noise from the impulse sensitivity function and the device noise

# The estimate follows Hajimiri and Lee. Charge kicks dq into tp in one transient give the impulse
# sensitivity Gamma_p(theta) = 2 pi dphi_cycles qmax / dq, where dphi is the lasting phase shift read
# from the zero crossings of v(tp) - v(tn) fitted before and after the kick, theta is the kick's phase
# after the rising crossing of v(tp) - v(tn), and qmax = C_node * A with C_node = 1 / (w0^2 L_half)
# and A the single-ended amplitude at tp. Gamma_n(theta) = Gamma_p(theta + pi) by the core's symmetry:
# tn was not kicked. The noise currents come from .noise at K points of one cycle, with tp, tn and vreg
# held at their values there: held nodes give short-circuit currents, read through noiseless CCVSs.
# The white part is read at f0, where the coil's series loss shows as its parallel equivalent, and the
# flicker part per device at the offsets from the devices' 1overf generators alone. So one deck serves
# both: at low frequency the coil only shorts the held nodes' sources, and the devices' currents follow
# their held terminal voltages. Nodes behind coupling capacitors (varactor gates, bank plates, the
# divider's clock gates) sit at their DC bias in these decks, not at their values in the cycle, which
# is exact for the linear parts and the core and approximate for the bank switches and the divider,
# about 2 % of the white noise at tt. The noise is taken as separable cyclostationary, each source
# a stationary one scaled over the cycle, and the devices as uncorrelated with one another; the p and n
# currents of one device are correlated, which the difference current p - n measures. Then
#   S_phi(df) = [ mean(G' S(theta) G) + sum_dev mean(G' a_dev(theta))^2 ] / (qmax^2 (2 pi df)^2)
# with G = (Gamma_p, Gamma_n), S the white 2x2 density matrix and a_dev the device's flicker
# amplitudes into p and n at df (one-sided densities in A^2/Hz), which is c0_eff^2 S_flicker + Gamma_rms^2
# S_white for a single node. The bias and noise of vreg and vctrl are held: the regulator's noise
# reaches the phase through the pushing and the control voltage's through the tuning gain.

namespace eval model {
    # The frequency drifts by about 1e-4 over the run as the regulator and the varactor bias
    # settle, so the kicks fall behind the phases planned from the short run's f0. The regular
    # kicks therefore step over 1.25 cycles, and the kicks at twice the charge go first, before the
    # drift has built up.
    variable kickCount 20
    variable kickSpan 1.25
    # phases of the kicks at twice the charge, cycles between kicks, cycles skipped after a kick
    variable kickDoubles {0.0 0.25 0.5 0.75}
    variable kickSpacing 5
    variable kickSkip 1
    # The amplitude settles with a time constant of about 1.1 cycles after a kick and drags the
    # phase meanwhile, so the fit takes that tail as an exponential instead of waiting 4 cycles
    # for it. Kicks 5 cycles apart gave an ISF within 1.3 % rms of 32 kicks 10 apart read after 4
    # cycles (runs osc/v2 and osc/base at tt). fit finds the time constant, 0 leaves the tail out.
    variable amplitudeRelaxation fit
    # kick charge against qmax; trapezoid edges and top in seconds
    variable kickShare 0.01
    variable kickEdge 2e-12
    # Settling before the first kick, time points a cycle of the settling and the kicked runs, phase
    # points of the noise and harmonics of the fit. The kicked run's phase comes from zero
    # crossings, which 100 points a cycle resolve; the settling run keeps 200 for the bias points.
    variable oscillatorSettle 8e-9
    variable pointsPerCycle 200
    variable kickPointsPerCycle 100
    variable noisePoints 16
    # Each noise table holds every device's sources, about 4 MB at 29 frequencies, and reading 48 of
    # them took 17 s of the bench's own CPU at tt. Two points a decade moved the phase noise table by
    # at most 0.0005 dB from four, because each device's flicker is a power law that the offsets
    # interpolate in log-log (runs osc/v2 and osc/v2dec2).
    variable noisePerDecade 2
    variable isfHarmonics 6
    # the fewest regular kicks that must give a phase, the widest phase gap between them, and the
    # scaling the double kicks must show
    variable kicksNeeded 16
    variable kickGap 0.7854
    variable linearityLimit 0.1
}

# value of a SPICE number with an optional scale suffix
proc model::spiceNumber {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "model: '$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# inductance of one half of the coil cell in a netlist: the mean of its two inductors
proc model::coilHalf {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {\n\s*\.subckt\s+coil\s[^\n]*\n(.*?)\n\s*\.ends} "\n$text" -> body]} {
        error "model: the netlist has no coil"
    }
    set values {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*l\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            lappend values [model::spiceNumber $value]
        }
    }
    if {[llength $values] != 2} {
        error "model: the coil holds [llength $values] inductors, not 2"
    }
    return [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
}

# Phase step of one kick at centre from the crossings (dicts time rise) of the windows before and
# after it. The crossings' cycle counts are fitted as p0 + p1 x + p2 x^2 + step [after] + offset [fall]
# with x = (t - centre) / period: the shared p2 takes the slow drift of the frequency as the regulator
# and the varactor bias settle, which a line on each side would turn into a step because the window
# after the kick lies further from it than the one before. A kick also moves the amplitude, whose
# relaxation drags the phase for a few cycles; with relaxation (cycles) above zero that tail is fitted
# as a decaying exponential after the kick and, when previous is the kick before it, after that one
# too. Returns {phase step rms count}: the phase at the kick in cycles after a rising crossing, the
# step in cycles (positive an advance), the fit's rms in seconds and the crossings fitted.
proc model::crossingStep {before after centre period {previous {}} {relaxation 0.0}} {
    foreach window [list $before $after] {
        if {[llength $window] < 6} {
            error "model: [llength $window] crossings in a window, not 6 or more"
        }
    }
    set reference {}
    foreach crossing $before {
        if {[dict get $crossing rise]} {
            set reference [dict get $crossing time]
            break
        }
    }
    if {$reference eq ""} {
        error "model: no rising crossing before a kick"
    }
    set rows {}
    set values {}
    foreach window [list $before $after] side {0.0 1.0} {
        foreach crossing $window {
            set time [dict get $crossing time]
            set fall [expr {[dict get $crossing rise] ? 0.0 : 1.0}]
            set count [expr {floor(($time - $reference) / $period + 0.25) + 0.5 * $fall}]
            set x [expr {($time - $centre) / $period}]
            set row [list 1.0 $x [expr {$x * $x}] $side $fall]
            if {$relaxation > 0} {
                lappend row [expr {$side * exp(-$x / $relaxation)}]
                if {$previous ne ""} {
                    lappend row [expr {(1 - $side) * exp(-($time - $previous) / $period / $relaxation)}]
                }
            }
            lappend rows $row
            lappend values $count
        }
    }
    set coefficients [model::leastSquares $rows $values]
    set squares 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach term $row coefficient $coefficients {
            set fitted [expr {$fitted + $term * $coefficient}]
        }
        set squares [expr {$squares + ($fitted - $value) ** 2}]
    }
    set slope [lindex $coefficients 1]
    return [list [lindex $coefficients 0] [lindex $coefficients 3] \
                [expr {sqrt($squares / [llength $values]) * $period / $slope}] [llength $values]]
}

# zero crossings of a differential waveform as dicts time rise
proc model::kickCrossings {times values} {
    set crossings {}
    foreach time [wave::crossings $times $values 0.0 both] {
        set index [lsearch -sorted -real -bisect $times $time]
        lappend crossings [dict create time $time rise [expr {[lindex $values [expr {$index + 1}]] > [lindex $values $index]}]]
    }
    return $crossings
}

# Phase shifts of charge kicks in a differential waveform. kicks is a list of {centre dq ?double?}; the crossings
# from skip cycles after a kick to half a cycle before the next one (or the run's end) make the window
# after it, and those from skip cycles after the kick before it the window before it. relaxation is the
# amplitude's time constant in cycles (0 leaves it out, fit finds it as the one that fits every kick
# best). Returns a list of dicts centre dq double theta (radians after the rising crossing) shift
# (cycles, positive an advance) rms (seconds) relaxation (cycles).
proc model::kickShifts {times values kicks period skip spacing {relaxation 0.0}} {
    set crossings [model::kickCrossings $times $values]
    set end [lindex $times end]
    # A tail that lasts beyond the search reads as a step, so the kicks would need more room.
    if {$relaxation eq "fit"} {
        set longest 5.0
        set relaxation [model::kickRelaxation $crossings $kicks $period $skip $spacing $end 0.2 $longest]
        if {$relaxation > 0.98 * $longest} {
            error [format "model: the amplitude settles over %.2f cycles or more after a kick, too slowly for kicks %g cycles apart" \
                       $relaxation $spacing]
        }
    }
    return [model::shiftsOfCrossings $crossings $kicks $period $skip $spacing $end $relaxation]
}

proc model::shiftsOfCrossings {crossings kicks period skip spacing end relaxation} {
    set result {}
    set previous [expr {[lindex $kicks 0 0] - $spacing * $period}]
    for {set k 0} {$k < [llength $kicks]} {incr k} {
        lassign [lindex $kicks $k] centre dq double
        if {$double eq ""} {
            set double 0
        }
        if {$k + 1 < [llength $kicks]} {
            set next [lindex $kicks [expr {$k + 1}] 0]
        } else {
            set next $end
        }
        set before {}
        set after {}
        foreach crossing $crossings {
            set time [dict get $crossing time]
            if {$time > $previous + $skip * $period && $time < $centre - 0.25 * $period} {
                lappend before $crossing
            } elseif {$time > $centre + $skip * $period && $time < $next - 0.5 * $period} {
                lappend after $crossing
            }
        }
        lassign [model::crossingStep $before $after $centre $period [expr {$k ? $previous : {}}] $relaxation] \
            phase shift rms count
        set theta [expr {2 * acos(-1) * ($phase - floor($phase))}]
        lappend result [dict create centre $centre dq $dq double $double theta $theta shift $shift rms $rms \
                            count $count relaxation $relaxation]
        set previous $centre
    }
    return $result
}

# The amplitude's time constant in cycles that fits the kicks' crossings best: a golden-section search
# of the summed squared misses over low to high cycles.
proc model::kickRelaxation {crossings kicks period skip spacing end {low 0.2} {high 5.0}} {
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [model::relaxationMiss $crossings $kicks $period $skip $spacing $end $c]
    set fd [model::relaxationMiss $crossings $kicks $period $skip $spacing $end $d]
    while {$b - $a > 0.005} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [model::relaxationMiss $crossings $kicks $period $skip $spacing $end $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [model::relaxationMiss $crossings $kicks $period $skip $spacing $end $d]
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

proc model::relaxationMiss {crossings kicks period skip spacing end relaxation} {
    set sum 0.0
    foreach shift [model::shiftsOfCrossings $crossings $kicks $period $skip $spacing $end $relaxation] {
        set sum [expr {$sum + [dict get $shift count] * [dict get $shift rms] ** 2}]
    }
    return $sum
}

# Fourier fit of an ISF to points {theta gamma ...} with harmonics harmonics; returns {c0 a1 b1 a2 b2 ...}
# for Gamma = c0 + sum a_h cos(h theta) + b_h sin(h theta)
proc model::isfFit {points harmonics} {
    set rows {}
    set values {}
    foreach {theta gamma} $points {
        set row [list 1.0]
        for {set h 1} {$h <= $harmonics} {incr h} {
            lappend row [expr {cos($h * $theta)}] [expr {sin($h * $theta)}]
        }
        lappend rows $row
        lappend values $gamma
    }
    return [model::leastSquares $rows $values]
}

proc model::isfAt {coefficients theta} {
    set value [lindex $coefficients 0]
    set h 1
    foreach {a b} [lrange $coefficients 1 end] {
        set value [expr {$value + $a * cos($h * $theta) + $b * sin($h * $theta)}]
        incr h
    }
    return $value
}

proc model::isfRms {coefficients} {
    set sum [expr {[lindex $coefficients 0] ** 2}]
    foreach {a b} [lrange $coefficients 1 end] {
        set sum [expr {$sum + ($a * $a + $b * $b) / 2.0}]
    }
    return [expr {sqrt($sum)}]
}

# ISF of a kicked run: the regular kicks' Gamma fitted by harmonics, and the double kicks' scaling
# against that fit (least squares, so the kicks where Gamma is large weigh most); returns dict
# coefficients gamma_rms gamma_dc kicks linearity points gap (widest phase gap of the regular kicks)
proc model::isfOfKicks {shifts qmax harmonics} {
    set pi [expr {acos(-1)}]
    set points {}
    set doubles {}
    foreach shift $shifts {
        set gamma [expr {2 * $pi * [dict get $shift shift] * $qmax / [dict get $shift dq]}]
        if {[dict get $shift double]} {
            lappend doubles [dict get $shift theta] $gamma
        } else {
            lappend points [dict get $shift theta] $gamma
        }
    }
    set coefficients [model::isfFit $points $harmonics]
    set product 0.0
    set squares 0.0
    foreach {theta gamma} $doubles {
        set fitted [model::isfAt $coefficients $theta]
        set product [expr {$product + $gamma * $fitted}]
        set squares [expr {$squares + $fitted * $fitted}]
    }
    set linearity [expr {$squares > 0 ? $product / $squares : 0.0}]
    set thetas [lsort -real [dict keys $points]]
    set gap [expr {[lindex $thetas 0] + 2 * $pi - [lindex $thetas end]}]
    foreach earlier [lrange $thetas 0 end-1] later [lrange $thetas 1 end] {
        set gap [expr {max($gap, $later - $earlier)}]
    }
    return [dict create coefficients $coefficients gamma_rms [model::isfRms $coefficients] \
                gamma_dc [lindex $coefficients 0] kicks [expr {[llength $points] / 2}] linearity $linearity \
                points $points gap $gap]
}

# one spectrum plot of ngspice's ascii raw format; returns dict frequency, total (the output
# density in A^2/Hz) and flicker (device -> density list in A^2/Hz of its 1overf generator)
proc model::readNoiseRaw {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < $start} {
        error "model: [file tail $path] has no variables or values"
    }
    set head [string range $text 0 $start]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $head -> count] || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $head -> points]} {
        error "model: [file tail $path] has no variable or point count"
    }
    set header [string range $text [expr {$start + 11}] $values]
    set body [string range $text [expr {$values + 8}] end]
    set names {}
    foreach line [split $header \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)} $line -> index name]} {
            if {$index != [llength $names]} {
                error "model: [file tail $path] lists variable $index out of order"
            }
            lappend names $name
        }
    }
    if {[llength $names] != $count || [lindex $names 0] ne "frequency"} {
        error "model: [file tail $path] names [llength $names] variables, not $count starting with frequency"
    }
    set total [lsearch -exact $names onoise_spectrum]
    if {$total < 0} {
        error "model: [file tail $path] has no onoise_spectrum"
    }
    # the values are whitespace-separated numbers, which Tcl reads as a list
    if {[catch {llength $body} length] || $length != $points * ($count + 1)} {
        error "model: [file tail $path] holds [expr {[string is integer $length] ? $length : {garbled}}] values, not $points points of $count"
    }
    set tokens $body
    set wanted [dict create 0 frequency $total total]
    for {set i 0} {$i < $count} {incr i} {
        if {[regexp {^onoise[._](.+?)[._]1overf$} [lindex $names $i] -> device]} {
            dict set wanted $i $device
        }
    }
    set columns {}
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $tokens $base] != $point} {
            error "model: [file tail $path] point $point is out of order"
        }
        dict for {i name} $wanted {
            set value [lindex $tokens [expr {$base + 1 + $i}]]
            if {![wave::isNumber $value]} {
                error "model: [file tail $path] has a non-number '$value' for $name"
            }
            dict lappend columns $name [expr {$i == 0 ? $value : $value * $value}]
        }
    }
    set flicker {}
    dict for {name column} $columns {
        if {$name ni {frequency total}} {
            dict set flicker $name $column
        }
    }
    return [dict create frequency [dict get $columns frequency] total [dict get $columns total] flicker $flicker]
}

# log-log interpolation of ys over rising xs at x; x must lie inside xs
proc model::logInterpolate {xs ys x} {
    set index [lsearch -sorted -real -bisect $xs $x]
    if {$index < 0 || $x > [lindex $xs end] * (1 + 1e-9)} {
        error "model: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    if {$index >= [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs [expr {$index + 1}]]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys [expr {$index + 1}]]
    if {$y0 <= 0 || $y1 <= 0} {
        return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
    return [expr {exp(log($y0) + (log($y1) - log($y0)) * log($x / $x0) / log($x1 / $x0))}]
}

# Phase noise from an ISF and the noise at phase points. isf holds Gamma_p's Fourier coefficients;
# points is a list of dicts theta, white {pp nn dd} (A^2/Hz at f0) and flicker (device -> {pp nn dd},
# each a list over frequencies, A^2/Hz). Returns dict table {offset sphi ...} (one-sided rad^2/Hz),
# white (the effective white density mean(G' S G)) and flicker_1mhz (its flicker sum at 1 MHz).
proc model::phaseNoise {isf points frequencies qmax offsets} {
    set pi [expr {acos(-1)}]
    if {![llength $points]} {
        error "model: no noise points"
    }
    set count [llength $points]
    set white 0.0
    set gammas {}
    foreach point $points {
        set theta [dict get $point theta]
        set gp [model::isfAt $isf $theta]
        set gn [model::isfAt $isf [expr {$theta + $pi}]]
        lappend gammas $gp $gn
        lassign [dict get $point white] pp nn dd
        foreach value [list $pp $nn $dd] {
            if {![wave::isNumber $value] || $value < 0} {
                error "model: a white density reads '$value'"
            }
        }
        set white [expr {$white + ($gp * $gp * $pp + $gn * $gn * $nn + $gp * $gn * ($pp + $nn - $dd)) / $count}]
    }

    # flicker: each device's DC part of Gamma' a over the cycle
    set devices [dict keys [dict get [lindex $points 0] flicker]]
    set flicker {}
    foreach f $frequencies {
        lappend flicker 0.0
    }
    foreach device $devices {
        set sums [lrepeat [llength $frequencies] 0.0]
        foreach point $points {gp gn} $gammas {
            if {![dict exists $point flicker $device]} {
                error "model: $device has no flicker at every phase point"
            }
            lassign [dict get $point flicker $device] pps nns dds
            for {set i 0} {$i < [llength $frequencies]} {incr i} {
                set pp [lindex $pps $i]
                set nn [lindex $nns $i]
                set dd [lindex $dds $i]
                # The node that takes more of the device's current is taken positive and
                # the other gets the sign of their correlation; a sign on the larger one would
                # follow the rounding of pp + nn - dd where the smaller is nearly zero.
                set sign [expr {$pp + $nn - $dd < 0 ? -1.0 : 1.0}]
                if {$pp >= $nn} {
                    set term [expr {$gp * sqrt($pp) + $sign * $gn * sqrt($nn)}]
                } else {
                    set term [expr {$sign * $gp * sqrt($pp) + $gn * sqrt($nn)}]
                }
                lset sums $i [expr {[lindex $sums $i] + $term / $count}]
            }
        }
        for {set i 0} {$i < [llength $frequencies]} {incr i} {
            lset flicker $i [expr {[lindex $flicker $i] + [lindex $sums $i] ** 2}]
        }
    }

    set table {}
    foreach offset $offsets {
        set density [expr {$white + [model::logInterpolate $frequencies $flicker $offset]}]
        lappend table $offset [expr {$density / ($qmax * $qmax * (2 * $pi * $offset) ** 2)}]
    }
    return [dict create table $table white $white flicker_1mhz [model::logInterpolate $frequencies $flicker 1e6]]
}

# offsets of the table: 1 kHz to 100 MHz, 10 a decade
proc model::noiseOffsets {} {
    set offsets {}
    for {set k 0} {$k <= 50} {incr k} {
        lappend offsets [expr {double([format %.6g [expr {1e3 * 10 ** ($k / 10.0)}]])}]
    }
    return $offsets
}

# Kicks after the rising crossing at last of an oscillator of period and qmax: the double ones, then
# regular ones a phase step apart. The phases are not wrapped into one cycle, so no two kicks come
# closer than the spacing. Returns dict kicks ({centre dq double} each) pwl (the kick current's
# points) stop (the run's end, a spacing after the last kick).
proc model::kickPlan {last period qmax} {
    variable kickCount
    variable kickSpan
    variable kickDoubles
    variable kickSpacing
    variable kickShare
    variable kickEdge
    set charge [expr {$kickShare * $qmax}]
    set current [expr {$charge / (2 * $kickEdge)}]
    set phases {}
    foreach phase $kickDoubles {
        lappend phases $phase 2
    }
    set firstRegular [expr {ceil([lindex [lsort -real $kickDoubles] end])}]
    for {set k 0} {$k < $kickCount} {incr k} {
        lappend phases [expr {$firstRegular + $k * $kickSpan / $kickCount}] 1
    }
    set kicks {}
    set pwl "0 0"
    set index 0
    foreach {phase scale} $phases {
        set centre [expr {$last + (2 + $index * $kickSpacing + $phase) * $period}]
        set start [expr {$centre - 1.5 * $kickEdge}]
        set level [expr {$scale * $current}]
        append pwl [format " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" $start [expr {$start + $kickEdge}] $level \
                        [expr {$start + 2 * $kickEdge}] $level [expr {$start + 3 * $kickEdge}]]
        lappend kicks [list $centre [expr {$scale * $charge}] [expr {$scale == 2}]]
        incr index
    }
    return [dict create kicks $kicks pwl $pwl stop [expr {[lindex $kicks end 0] + $kickSpacing * $period}]]
}

# bank code through 1 k, as model/vco_char.sp has it
proc model::bitLines {code} {
    set bits {}
    dict for {bit value} [model::codeBits $code] {
        append bits "xr$bit [expr {$value ? {bits_high} : 0}] $bit 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
    }
    return $bits
}

# The kicked run's timing needs f0 and the tank amplitude, which a short unkicked run of the same
# deck gives first; it settles in a few nanoseconds. Then the kicked run and the .noise deck at the
# short run's last cycle go side by side. Returns a handle for model::oscillatorNoiseCollect.
proc model::oscillatorNoiseStart {workDir header netlist vdd code vctrl} {
    variable oscillatorSettle
    variable pointsPerCycle
    variable kickPointsPerCycle
    variable noisePoints
    variable noisePerDecade
    file mkdir $workDir
    file delete {*}[glob -nocomplain -directory $workDir noise_*.raw settle.txt kicks.txt]
    set bits [model::bitLines $code]
    set half [model::coilHalf $netlist]

    # unkicked run
    set fields [dict create CODE $code HEADER $header NETLIST $netlist BITS $bits VCTRL $vctrl]
    set nominal [expr {1.0 / (2.94e9 * $pointsPerCycle)}]
    set deck [model::fill oscnoise_kick.sp [dict merge $fields [dict create KICKS "0 0 1 0" \
        TSTEP [format %.4e $nominal] TSTOP [format %.4e $oscillatorSettle] OUTPUT settle.txt]]]
    set settleLog [model::finish [model::launch $workDir oscnoise_settle $deck]]
    set columns [wave::read [file join $workDir settle.txt]]
    set times [dict get $columns time]
    set rises [wave::crossings $times [dict get $columns dv] 0.0 rise]
    set late [lmap time $rises {expr {$time > $oscillatorSettle / 2 ? $time : [continue]}}]
    if {[llength $late] < 6} {
        error "model: the oscillator gave [llength $late] rising crossings in the second half of its settling run"
    }
    set period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
    set f0 [expr {1.0 / $period}]
    set last [lindex $late end]
    set first [expr {$last - $period}]
    set high -1e9
    set low 1e9
    foreach time $times value [dict get $columns v(tp)] {
        if {$time >= $first - $period} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
    }
    set amplitude [expr {($high - $low) / 2.0}]
    set capacitance [expr {1.0 / ((2 * acos(-1) * $f0) ** 2 * $half)}]
    set qmax [expr {$capacitance * $amplitude}]

    set plan [model::kickPlan $last $period $qmax]
    set kicks [dict get $plan kicks]
    set stop [dict get $plan stop]
    set step [expr {$period / $kickPointsPerCycle}]
    set deck [model::fill oscnoise_kick.sp [dict merge $fields [dict create KICKS [dict get $plan pwl] \
        TSTEP [format %.4e $step] TSTOP [format %.4e $stop] OUTPUT kicks.txt]]]
    set kickRun [model::launch $workDir oscnoise_kicks $deck]

    # noise at phase points of the settling run's last cycle
    set points {}
    set lines {}
    # Each analysis keeps every device's noise in its plots, about 120 MB with the extracted bank, so
    # they are written and destroyed one at a time: 48 kept plots reached 5.9 GB at ss_m40 and were
    # killed for memory while other benches ran. After destroy all, the next .noise is noise1 again.
    for {set j 0} {$j < $noisePoints} {incr j} {
        set time [expr {$first + $j * $period / $noisePoints}]
        set held {}
        foreach node {tp tn vreg} {
            dict set held $node [model::valueAt $times [dict get $columns v($node)] $time]
        }
        lappend points [dict create theta [expr {2 * acos(-1) * $j / $noisePoints}] held $held]
        append lines [format "alter vholdp dc = %.6f\nalter vholdn dc = %.6f\nalter vholdreg dc = %.6f\n" \
                          [dict get $held tp] [dict get $held tn] [dict get $held vreg]]
        foreach output {p n d} {
            append lines [format "noise v(read%s) vnoisein dec %d %.6e %.6e 1\n" $output $noisePerDecade [expr {$f0 * 1e-7}] $f0]
            append lines "setplot noise1\nwrite noise_$output$j.raw\ndestroy all\n"
        }
    }
    append lines "rusage time\n"
    set deck [model::fill oscnoise_noise.sp [dict merge $fields [dict create POINTS $lines]]]
    set noiseRun [model::launch $workDir oscnoise_noise $deck]

    return [dict create workDir $workDir kickRun $kickRun noiseRun $noiseRun kicks $kicks points $points \
                period $period f0 $f0 amplitude $amplitude capacitance $capacitance qmax $qmax \
                settle [model::runFigures $settleLog] step $step]
}

# linear interpolation of values over rising times at time
proc model::valueAt {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "model: $time lies outside the run"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# the noise points of a .noise run's raw files in workDir: the white densities at f0 and the flicker
# per device; returns {frequencies points}
proc model::noiseOfPoints {workDir points f0} {
    set result {}
    set frequencies {}
    set index 0
    foreach point $points {
        set white {}
        set flicker {}
        foreach output {p n d} {
            set raw [model::readNoiseRaw [file join $workDir noise_$output$index.raw]]
            set grid [dict get $raw frequency]
            if {![llength $frequencies]} {
                set frequencies $grid
                if {abs([lindex $grid end] / $f0 - 1) > 1e-6} {
                    error "model: the noise sweep ends at [lindex $grid end] Hz, not at f0 $f0 Hz"
                }
            } elseif {$grid ne $frequencies} {
                error "model: noise_$output$index.raw has another frequency grid"
            }
            set flickerAtF0 0.0
            dict for {device column} [dict get $raw flicker] {
                dict lappend flicker $device $column
                set flickerAtF0 [expr {$flickerAtF0 + [lindex $column end]}]
            }
            lappend white [expr {max([lindex [dict get $raw total] end] - $flickerAtF0, 0.0)}]
        }
        dict for {device columns} $flicker {
            if {[llength $columns] != 3} {
                error "model: $device is missing from a noise output at phase point $index"
            }
        }
        lappend result [dict merge $point [dict create white $white flicker $flicker]]
        incr index
    }
    if {![dict size [dict get [lindex $result 0] flicker]]} {
        error "model: the noise runs list no flicker generator"
    }
    return [list $frequencies $result]
}

# wait for the runs of model::oscillatorNoiseStart; returns dict table {offset_hz sphi ...} and figures
proc model::oscillatorNoiseCollect {handle} {
    variable kickCount
    variable kickSpacing
    variable kickSkip
    variable isfHarmonics
    variable kicksNeeded
    variable kickGap
    variable linearityLimit
    variable kickShare
    variable amplitudeRelaxation
    dict with handle {}
    set kickLog [model::finish $kickRun]
    set noiseLog [model::finish $noiseRun]

    # ISF
    set columns [wave::read [file join $workDir kicks.txt]]
    set times [dict get $columns time]
    set after [lmap time $times {expr {$time >= [lindex $kicks 0 0] ? $time : [continue]}}]
    set steps [expr {([llength $after] - 1) * $period / ([lindex $after end] - [lindex $after 0])}]
    set shifts [model::kickShifts $times [dict get $columns dv] $kicks $period $kickSkip $kickSpacing $amplitudeRelaxation]

    # A kick whose fit misses its crossings by more than a tenth of the shift that Gamma = 1
    # would give is dropped.
    set limit [expr {0.1 * $kickShare * $period / (2 * acos(-1))}]
    set clean {}
    set regular 0
    foreach shift $shifts {
        if {[dict get $shift rms] < $limit} {
            lappend clean $shift
            if {![dict get $shift double]} {
                incr regular
            }
        } elseif {[dict get $shift double]} {
            error "model: a kick of twice the charge gives no clean phase shift"
        }
    }
    if {$regular < $kicksNeeded} {
        error "model: $regular of $kickCount kicks give a clean phase shift, not $kicksNeeded"
    }
    set isf [model::isfOfKicks $clean $qmax $isfHarmonics]
    if {[dict get $isf gap] > $kickGap} {
        error "model: the kicks leave a phase gap of [format %.2f [dict get $isf gap]] rad, more than $kickGap"
    }
    if {abs([dict get $isf linearity] - 1) > $linearityLimit} {
        error "model: kicks of twice the charge shift the phase [format %.3f [dict get $isf linearity]] times as much as the fit predicts"
    }

    # noise and phase noise
    lassign [model::noiseOfPoints $workDir $points $f0] frequencies noisePoints
    set noise [model::phaseNoise [dict get $isf coefficients] $noisePoints $frequencies $qmax [model::noiseOffsets]]
    set table [dict get $noise table]
    set levels {}
    foreach {offset name} {1e5 l100khz_dbc 1e6 l1mhz_dbc 1e7 l10mhz_dbc} {
        set index [lsearch -exact -real [model::noiseOffsets] $offset]
        dict set levels $name [expr {10 * log10([lindex $table [expr {2 * $index + 1}]] / 2)}]
    }

    set figures [dict create gamma_rms [dict get $isf gamma_rms] gamma_dc [dict get $isf gamma_dc] \
                     qmax_c $qmax kicks [dict get $isf kicks] f0_hz $f0 amplitude_v $amplitude \
                     capacitance_f $capacitance linearity [dict get $isf linearity] phase_gap_rad [dict get $isf gap] \
                     white_a2hz [dict get $noise white] flicker_1mhz_a2hz [dict get $noise flicker_1mhz] \
                     points_per_cycle $steps relaxation_cycles [dict get [lindex $shifts 0] relaxation]]
    set figures [dict merge $figures $levels]
    set cpu 0.0
    foreach {name log} [list oscnoise_kicks $kickLog oscnoise_noise $noiseLog] {
        set run [model::runFigures $log]
        if {![dict exists $run cpu_s]} {
            error "model: $name gives no CPU time"
        }
        dict set figures ${name}_cpu_s [dict get $run cpu_s]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        if {[dict exists $run points]} {
            dict set figures ${name}_points [dict get $run points]
        }
    }
    dict set figures oscnoise_settle_cpu_s [dict get $settle cpu_s]
    dict set figures cpu_s [expr {$cpu + [dict get $settle cpu_s]}]
    dict set figures points [dict get $figures oscnoise_kicks_points]
    model::appendFigures $workDir oscnoise_kicks $figures
    return [dict create table $table figures $figures isf [dict get $isf points] coefficients [dict get $isf coefficients] shifts $shifts]
}
