# Behavioural loop model: block characterisation, fits and runs

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] compare.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable reference 96e6
    variable centre 0.85

    # first-cut figures, for a block whose cell is not in the netlist or a divider that gives no edge
    variable firstCut {
        vco {r0 0.461509 r1 0 r2 0 k10 20e6 k11 0 k2 0 k3 0 ccentre 0 vcentre 0.85 vmin 0.4 vmax 1.3}
        pump {iup 400e-6 sup 0 hup 0.1 idn 400e-6 sdn 0 hdn 0.1 ibleed 70e-6 sbleed 0 hbleed 0.1 ghold 1e-3 vhold 0.85}
        divider 300e-12
    }

    # XSPICE delays
    variable delays {bridge 1e-12 gate 40e-12 flop 60e-12 detector 60e-12 reset 200e-12 pump 50e-12 logic 0.4e-9}
}

# ---------------------------------------------------------------- numerics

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

# ---------------------------------------------------------------- oscillator fit

# LO frequency in Hz of the fitted oscillator (the formula in lo.va); vco is a fit dict
proc model::frequency {vco code vctrl} {
    dict with vco {
        set v [expr {min(max($vctrl, $vmin), $vmax)}]
        set dv [expr {$v - $vcentre}]
        set x [expr {$code - $ccentre}]
        set f [expr {1e9 / sqrt($r0 + $r1 * $x + $r2 * $x * $x)
                     + ($k10 + $k11 * $x) * $dv + $k2 * $dv * $dv + $k3 * $dv * $dv * $dv}]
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

# fit of lo.va's parameters to {code vctrl hz ...}, exact in its cubic at code preset
proc model::fitVco {table preset} {
    variable centre
    set groups [model::byCode $table]
    if {![dict exists $groups $preset]} {
        error "model: the preset code $preset has no points"
    }
    set own [dict get $groups $preset]
    if {[llength $own] < 8} {
        error "model: the preset code $preset needs at least four vctrl points"
    }

    # preset code's own cubic
    set xs {}
    set ys {}
    set vmin Inf
    set vmax -Inf
    foreach {v f} $own {
        lappend xs $v
        lappend ys $f
        set vmin [expr {min($vmin, $v)}]
        set vmax [expr {max($vmax, $v)}]
    }
    lassign [model::polyfit $xs $ys 3 $centre] c0 c1 c2 c3
    set r0 [expr {1.0 / pow($c0 / 1e9, 2)}]

    # other codes: 1 / f^2 against code through the preset point, gain against code
    set codes {}
    set inverse {}
    set gainCodes {}
    set gains {}
    dict for {code points} $groups {
        if {$code == $preset} { continue }
        lappend codes [expr {$code - $preset}]
        lappend inverse [expr {1.0 / pow([model::centreFrequency $points] / 1e9, 2) - $r0}]
        if {[llength $points] >= 8} {
            set vs {}
            set fs {}
            foreach {v f} $points {
                lappend vs $v
                lappend fs $f
            }
            lappend gainCodes [expr {$code - $preset}]
            lappend gains [expr {[lindex [model::polyfit $vs $fs 3 $centre] 1] - $c1}]
        }
    }
    set r1 0.0
    set r2 0.0
    if {[llength $codes] == 1} {
        set r1 [expr {[lindex $inverse 0] / [lindex $codes 0]}]
    } elseif {[llength $codes] >= 2} {
        # through the origin: r1 x + r2 x^2
        set sxx 0.0; set sx3 0.0; set sx4 0.0; set sxy 0.0; set sx2y 0.0
        foreach x $codes y $inverse {
            set sxx [expr {$sxx + $x * $x}]
            set sx3 [expr {$sx3 + $x * $x * $x}]
            set sx4 [expr {$sx4 + $x * $x * $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
            set sx2y [expr {$sx2y + $x * $x * $y}]
        }
        lassign [model::solve [list [list $sxx $sx3] [list $sx3 $sx4]] [list $sxy $sx2y]] r1 r2
    }
    set k11 0.0
    if {[llength $gainCodes] > 0} {
        set num 0.0
        set den 0.0
        foreach x $gainCodes g $gains {
            set num [expr {$num + $x * $g}]
            set den [expr {$den + $x * $x}]
        }
        set k11 [expr {$num / $den}]
    }
    return [dict create r0 $r0 r1 $r1 r2 $r2 k10 $c1 k11 $k11 k2 $c2 k3 $c3 \
                ccentre $preset vcentre $centre vmin $vmin vmax $vmax]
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

# ---------------------------------------------------------------- pump fit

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

    # currents by state: up and down less the bleed, bleed and hold as sinks
    set up {}
    set down {}
    set bleed {}
    set hold {}
    foreach v $vs on [dict get $columns iup] dn [dict get $columns idn] off [dict get $columns ioff] h [dict get $columns ihold] {
        lappend up [expr {$on - $off}]
        lappend down [expr {$off - $dn}]
        lappend bleed [expr {-$off}]
        lappend hold [expr {$h - $off}]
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

# ---------------------------------------------------------------- edges

# VCD from eprvcd -> dict name -> {time value time value ...}, times in seconds
proc model::readVcd {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end} $text -> count unit]} {
        error "model: $path has no timescale"
    }
    set scale [expr {$count * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0} $unit]}]
    set ids {}
    set signals {}
    set time 0.0
    set started 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)} $line -> id name]} {
            dict set ids $id $name
            dict set signals $name {}
        } elseif {[string match {$enddefinitions*} $line]} {
            set started 1
        } elseif {!$started || $line eq "" || [string index $line 0] eq "\$"} {
            continue
        } elseif {[regexp {^#(\d+)$} $line -> stamp]} {
            set time [expr {$stamp * $scale}]
        } elseif {[regexp {^([01xzXZuU])(.+)$} $line -> value id] && [dict exists $ids $id]} {
            dict lappend signals [dict get $ids $id] $time [string tolower $value]
        } else {
            error "model: $path has an unreadable line '$line'"
        }
    }
    if {[dict size $signals] == 0} {
        error "model: $path holds no signals"
    }
    return $signals
}

# rising edges of a {time value ...} list
proc model::rises {changes} {
    set result {}
    set previous {}
    foreach {time value} $changes {
        if {$value eq "1" && $previous eq "0"} {
            lappend result $time
        }
        set previous $value
    }
    return $result
}

# clock rising edges in each period of the output, a clock edge within guard before an output edge counting to the next period
proc model::counts {clockRises outRises {guard 0.0}} {
    set result {}
    set index 0
    set clockCount [llength $clockRises]
    foreach start [lrange $outRises 0 end-1] end [lrange $outRises 1 end] {
        set count 0
        while {$index < $clockCount && [lindex $clockRises $index] <= $start - $guard} {
            incr index
        }
        while {$index < $clockCount && [lindex $clockRises $index] <= $end - $guard} {
            incr count
            incr index
        }
        lappend result $count
    }
    return $result
}

# delay from the last clock rise before each output rise, averaged; error if no pair
proc model::edgeDelay {clockRises outRises} {
    set delays {}
    set index 0
    set clockCount [llength $clockRises]
    foreach out $outRises {
        while {$index + 1 < $clockCount && [lindex $clockRises [expr {$index + 1}]] < $out} {
            incr index
        }
        if {$index < $clockCount && [lindex $clockRises $index] < $out} {
            lappend delays [expr {$out - [lindex $clockRises $index]}]
        }
    }
    if {[llength $delays] == 0} {
        error "model: no clock edge precedes an output edge"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# mean frequency of rising crossings in each window {from to ...}; times, values are the waveform
proc model::windowFrequencies {times values windows} {
    set crossings [wave::crossings $times $values 0.0 rise]
    set result {}
    foreach {from to} $windows {
        set inside {}
        foreach t $crossings {
            if {$t >= $from && $t <= $to} {
                lappend inside $t
            }
        }
        if {[llength $inside] < 3} {
            error "model: fewer than three rising crossings between $from and $to s"
        }
        lappend result [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
    }
    return $result
}

# ---------------------------------------------------------------- running ngspice

# fill @NAME@ fields of a template file from a dict NAME -> text; every field must be filled
proc model::fill {template fields} {
    variable root
    set channel [open [file join $root model $template]]
    set text [read $channel]
    close $channel
    set map {}
    dict for {name value} $fields {
        lappend map @$name@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "model: $template still holds $missing"
    }
    return $text
}

# run deck text as NAME.sp in workDir, one thread; returns the log and fails on an ngspice error
proc model::ngspice {workDir name text} {
    file mkdir $workDir
    set channel [open [file join $workDir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $channel
    set channel [open [file join $workDir $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $workDir
    set code [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set channel [open [file join $workDir $name.log]]
    set log [read $channel]
    close $channel
    if {$code || [regexp -line {^(Error|ERROR)|simulation\(s\) aborted|[Tt]imestep too small|singular matrix} $log]} {
        error "model: ngspice failed on $name, see [file join $workDir $name.log]"
    }
    return $log
}

# figures of a run's log: dict points cpu_s
proc model::runFigures {log} {
    set figures {}
    if {[regexp -line {^points = (\S+)} $log -> points]} {
        dict set figures points [expr {int($points)}]
    }
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        dict set figures cpu_s $seconds
    }
    return $figures
}

# write the figures of a run into its log as name = value lines
proc model::appendFigures {workDir name figures} {
    set channel [open [file join $workDir $name.log] a]
    dict for {key value} $figures {
        puts $channel "$key = $value"
    }
    close $channel
}

# ---------------------------------------------------------------- characterisation

# does a netlist file define subcircuit cell
proc model::hasCell {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]
}

# bank bits of a code as the cells expect them: t0 first, then binary b2..b0
proc model::codeBits {code} {
    set segments [expr {$code / 8}]
    set bits {}
    for {set i 6} {$i >= 0} {incr i -1} {
        lappend bits t$i [expr {$i < $segments}]
    }
    foreach i {2 1 0} {
        lappend bits b$i [expr {($code >> $i) & 1}]
    }
    return $bits
}

# run one oscillator characterisation at code over levels of vctrl in workDir, with the divider when
# withDivider and the netlist has it; returns dict table figures (run name -> points cpu_s), and delay ratios
proc model::runVco {workDir header netlist vdd code levels {withDivider 0} {dwell 4e-9} {settle 1e-9} {start 40e-9}} {
    set bits {}
    dict for {bit value} [model::codeBits $code] {
        append bits "xr$bit [expr {$value ? {bits_high} : 0}] $bit 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
    }
    set sweep "0 [lindex $levels 0]"
    set windows {}
    set time $start
    foreach level $levels {
        append sweep " [format %.4e $time] $level"
        lappend windows [expr {$time + $settle}] [expr {$time + $dwell}]
        set time [expr {$time + $dwell}]
        append sweep " [format %.4e [expr {$time - 50e-12}]] $level"
    }
    set stop $time

    # divider
    set divider [expr {$withDivider && [model::hasCell $netlist mmd]}]
    if {$divider} {
        set probes "v(ck) v(fdiv)"
        set text "xmmd vdd 0 ck rstb m3 m2 m1 m0 a1 a0 fdiv mmd\n"
        append text "* N = 15\n"
        foreach {pin high} {m3 0 m2 0 m1 1 m0 1 a1 1 a0 1} {
            append text "xr$pin [expr {$high ? {bits_high} : 0}] $pin 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        }
        append text "vrelease release 0 pwl(0 0 3e-9 0 3.05e-9 {vdd})\n"
        append text "xrrelease release rstb 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        append text "xfdivload fdiv 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2\n"
    } else {
        set probes "v(ck)"
        set text "* wire estimate for the divider input\nxckload ck 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2\n"
    }

    set name [expr {[llength $levels] > 1 ? "vco_$code" : "vco_${code}_centre"}]
    set deck [model::fill vco_char.sp [dict create CODE $code HEADER $header NETLIST $netlist \
        DIVIDER $text BITS $bits SWEEP $sweep TSTEP 6.8e-12 TSTOP [format %.4e $stop] \
        OUTPUT $name.txt PROBES $probes]]
    set log [model::ngspice $workDir $name $deck]
    set columns [wave::read [file join $workDir $name.txt]]
    set times [dict get $columns time]
    set frequencies [model::windowFrequencies $times [dict get $columns lo] $windows]
    set table {}
    foreach level $levels f $frequencies {
        lappend table $code $level $f
    }
    set result [dict create table $table]
    if {$divider} {
        set lo [wave::crossings $times [dict get $columns lo] 0.0 rise]
        set ck [wave::crossings $times [dict get $columns v(ck)] [expr {$vdd / 2.0}] rise]
        set fdiv [lrange [wave::crossings $times [dict get $columns v(fdiv)] [expr {$vdd / 2.0}] rise] 1 end]
        if {[llength $fdiv] >= 2} {
            dict set result delay [model::edgeDelay $lo $fdiv]
            dict set result ratios [model::counts $lo $fdiv]
        } else {
            dict set result divider_failure "[llength $ck] ck and [llength $fdiv] fdiv edges in $name"
        }
    }
    set figures [model::runFigures $log]
    model::appendFigures $workDir $name $figures
    dict set result figures [dict create $name $figures]
    return $result
}

# oscillator table near target: codes at the centre vctrl until two neighbours bracket target,
# then full sweeps at the nearest code and its neighbours; returns dict table preset delay runs (run name -> points cpu_s)
proc model::characteriseVco {workDir header netlist vdd target {levels {0.4 0.55 0.7 0.85 1.0 1.15 1.3}}} {
    variable centre
    set table {}
    set runs {}
    set centres {}
    set delays {}

    # The first code near the target also carries the divider, released at 3 ns
    # and run long enough for three periods after its first, for its delay.
    # A higher code is a lower frequency, and 1 / f^2 is nearly linear in the
    # code, so each new code comes from the bracketing pair by that line.
    foreach code {0 63} {
        set run [model::runVco $workDir $header $netlist $vdd $code [list $centre] 0 4e-9 1e-9 20e-9]
        dict set centres $code [lindex [dict get $run table] 2]
        set runs [dict merge $runs [dict get $run figures]]
    }
    while {1} {
        set below 0
        set above 63
        dict for {code f} $centres {
            if {$f >= $target && $code >= $below} { set below $code }
            if {$f < $target && $code <= $above} { set above $code }
        }
        if {$above - $below <= 1} { break }
        set fBelow [dict get $centres $below]
        set fAbove [dict get $centres $above]
        if {$fBelow < $target || $fAbove >= $target} {
            error "model: the bank does not bracket [format %.3f [expr {$target / 1e6}]] MHz at $centre V"
        }
        set share [expr {(1.0 / ($target * $target) - 1.0 / ($fBelow * $fBelow)) / (1.0 / ($fAbove * $fAbove) - 1.0 / ($fBelow * $fBelow))}]
        set code [expr {min(max(round($below + $share * ($above - $below)), $below + 1), $above - 1)}]
        set withDivider [expr {![llength $delays]}]
        set run [model::runVco $workDir $header $netlist $vdd $code [list $centre] $withDivider 4e-9 1e-9 [expr {$withDivider ? 40e-9 : 20e-9}]]
        dict set centres $code [lindex [dict get $run table] 2]
        set runs [dict merge $runs [dict get $run figures]]
        if {[dict exists $run delay]} {
            lappend delays [dict get $run delay]
        }
        if {[dict exists $run divider_failure]} {
            lappend delays failed
            set failure [dict get $run divider_failure]
        }
    }
    set nearest [expr {abs([dict get $centres $below] - $target) <= abs([dict get $centres $above] - $target) ? $below : $above}]

    # full sweeps; their own centre points settle the choice
    set swept {}
    foreach code [list [expr {$nearest - 1}] $nearest [expr {$nearest + 1}]] {
        if {$code < 0 || $code > 63} { continue }
        set run [model::runVco $workDir $header $netlist $vdd $code $levels]
        lappend swept {*}[dict get $run table]
        set runs [dict merge $runs [dict get $run figures]]
        dict unset centres $code
    }
    dict for {code f} $centres {
        lappend table $code $centre $f
    }
    lappend table {*}$swept
    set result [dict create table $table preset [model::presetCode $swept $target] runs $runs]
    if {[info exists failure]} {
        dict set result divider_failure $failure
    } elseif {[llength $delays]} {
        dict set result delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    }
    return $result
}

# pump currents at icp code 1 over the output voltage; returns the fit dict
proc model::characterisePump {workDir header netlist vdd} {
    set rampEnd [expr {100e-9 + $vdd * 1e-6}]
    set deck [model::fill pump_char.sp [dict create HEADER $header NETLIST $netlist OUTPUT pump.txt \
                                            RAMP_END [format %.4e $rampEnd]]]
    model::ngspice $workDir pump $deck
    set columns [wave::read [file join $workDir pump.txt]]
    set table [dict create v {}]
    foreach name {iup idn ioff ihold} {
        dict set table $name {}
    }
    foreach t [dict get $columns time] v [dict get $columns vout] up [dict get $columns iup] \
            down [dict get $columns idn] off [dict get $columns ioff] hold [dict get $columns ihold] {
        if {$t < 100e-9} { continue }
        dict lappend table v $v
        dict lappend table iup $up
        dict lappend table idn $down
        dict lappend table ioff $off
        dict lappend table ihold $hold
    }
    return [model::fitPump $table $vdd]
}

# every block at the corner in workDir; a block missing from netlist, or a divider that gives no edge, keeps its
# first-cut figures; returns dict vco pump divider preset vstart table runs sources (blocks measured) notes
proc model::characterise {workDir header netlist target vdd} {
    variable firstCut
    set result [dict create vco [dict get $firstCut vco] pump [dict get $firstCut pump] \
                    divider [dict get $firstCut divider] preset 0 sources {} notes {}]
    if {[model::hasCell $netlist vco] && [model::hasCell $netlist bank]} {
        set oscillator [model::characteriseVco $workDir $header $netlist $vdd $target]
        set preset [dict get $oscillator preset]
        dict set result preset $preset
        dict set result table [dict get $oscillator table]
        dict set result runs [dict get $oscillator runs]
        dict set result vco [model::fitVco [dict get $oscillator table] $preset]
        dict lappend result sources vco
        if {[dict exists $oscillator delay]} {
            dict set result divider [dict get $oscillator delay]
            dict lappend result sources divider
        }
        if {[dict exists $oscillator divider_failure]} {
            dict lappend result notes "divider delay is the first cut: [dict get $oscillator divider_failure]"
        }
    }
    if {[model::hasCell $netlist pump]} {
        dict set result pump [model::characterisePump $workDir $header $netlist $vdd]
        dict lappend result sources pump
    }
    dict set result vstart [model::solveVctrl [dict get $result vco] [dict get $result preset] $target]
    return $result
}

# ---------------------------------------------------------------- model runs

# target LO frequency in Hz for nint and frac
proc model::target {nint frac} {
    variable reference
    return [expr {$reference * ($nint + $frac / double(1 << 20))}]
}

# reference rising edges: cycle k at start + k T, plus offset from cycle 1 and step from stepCycle
proc model::referenceEdges {cycles start offset {step 0.0} {stepCycle -1}} {
    variable reference
    set period [expr {1.0 / $reference}]
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$start + $k * $period}]
        if {$k >= 1} { set t [expr {$t + $offset}] }
        if {$stepCycle >= 0 && $k >= $stepCycle} { set t [expr {$t + $step}] }
        lappend edges $t
    }
    return $edges
}

# d_source file of a 50 % clock with the given rising edges
proc model::sourceFile {path edges} {
    variable reference
    set half [expr {0.5 / $reference}]
    set channel [open $path w]
    puts $channel "0 0s"
    foreach t $edges {
        puts $channel [format "%.6e 1s" $t]
        puts $channel [format "%.6e 0s" [expr {$t + $half}]]
    }
    close $channel
}

# compile lo.va into workDir; returns the path
proc model::compile {workDir} {
    variable root
    file mkdir $workDir
    set osdi [file join [file normalize $workDir] lo.osdi]
    if {[catch {exec openvaf [file join $root model lo.va] -o $osdi 2>@1} message]} {
        error "model: openvaf failed: $message"
    }
    return $osdi
}

# build the logic's d_cosim library for the preset registers in workDir; returns the path
proc model::cosim {workDir band nint frac icp} {
    variable root
    set folder [file join [file normalize $workDir] cosim]
    set script [file join $root scripts build_cosim.sh]
    if {[catch {exec bash $script $folder BAND_RESET=$band NINT_RESET=$nint FRAC_RESET=$frac ICP_RESET=$icp 2>@1} message]} {
        error "model: the logic library did not build: $message"
    }
    return [file join $folder skilo_ctrl_cosim.so]
}

# model deck text, writing the divider fragment into workDir; fit is from characterise, settings as for model::run
proc model::loopDeck {workDir fit settings} {
    variable delays
    variable reference
    dict with settings {}
    set vco [dict get $fit vco]
    set pump [dict get $fit pump]

    # lo.va parameters
    set parameters "fnom=[format %.9e $fnom] phase0=$phase0"
    foreach key {r0 r1 r2 k10 k11 k2 k3 ccentre vcentre vmin vmax} {
        append parameters " $key=[format %.9e [dict get $vco $key]]"
    }

    # divider delays: the output buffer makes up the measured lo-to-fdiv delay, less
    # the bridge, the two flops and the counter clock buffer on the way
    set period [expr {1.0 / $fnom}]
    set internal [expr {[dict get $delays bridge] + 2 * [dict get $delays flop] + [dict get $delays gate] + 2e-12}]
    set delay [dict get $fit divider]
    set delay [expr {$delay - $period * floor($delay / $period)}]
    while {$delay - $internal < 1e-12} {
        set delay [expr {$delay + $period}]
    }
    set mmd [model::fill mmd.sp [dict create TGATE [dict get $delays gate] TFLOP [dict get $delays flop] \
                                     TOUT [format %.4e [expr {$delay - $internal}]]]]
    set channel [open [file join $workDir mmd_model.sp] w]
    puts -nonewline $channel $mmd
    close $channel

    set fields [dict create RUN $name HEADER $header NETLIST $netlist MMD mmd_model.sp \
        LO_PARAMETERS $parameters TBRIDGE [dict get $delays bridge] \
        REF_FILE $name.ref RESET_FILE $name.reset COSIM $cosim TLOGIC [dict get $delays logic] \
        TPUMP [dict get $delays pump] TDETECTOR [dict get $delays detector] TRESET [dict get $delays reset] \
        VDD $vdd VSTART [format %.6f $vstart] TSTEP $tstep TSTOP [format %.6e $tstop] TMAX 1e-9 OSDI $osdi]
    foreach key {iup sup hup idn sdn hdn ibleed sbleed hbleed ghold vhold} {
        dict set fields [string toupper $key] [format %.6e [dict get $pump $key]]
    }
    return [model::fill loop.sp $fields]
}

# one model run in workDir. settings: name header netlist osdi cosim vdd fnom vstart phase0
# cycles offset step stepCycle tstep; returns dict analog (wave columns) edges (vcd signals) figures
proc model::run {workDir fit settings} {
    variable reference
    dict with settings {}
    set period [expr {1.0 / $reference}]
    set start [expr {$period / 2}]
    set edges [model::referenceEdges $cycles $start $offset $step $stepCycle]
    model::sourceFile [file join $workDir $name.ref] $edges
    set channel [open [file join $workDir $name.reset] w]
    puts $channel "0 0s\n[format %.6e [expr {$start / 2}]] 1s"
    close $channel
    dict set settings tstop [expr {$start + $cycles * $period}]
    set log [model::ngspice $workDir $name [model::loopDeck $workDir $fit $settings]]
    file rename -force [file join $workDir analog.txt] [file join $workDir $name.txt]
    file rename -force [file join $workDir edges.vcd] [file join $workDir $name.vcd]
    set figures [model::runFigures $log]
    model::appendFigures $workDir $name $figures
    return [dict create analog [wave::read [file join $workDir $name.txt]] \
                edges [model::readVcd [file join $workDir $name.vcd]] figures $figures]
}

# ---------------------------------------------------------------- figures of a run

# settling figures of a run. The LO error is the slope of the phase integrator over windows of
# window seconds, from its reference-cycle averages, so that the modulator's phase wander averages
# out. settled: some window is within limit (Hz) and every later one too, for at least two windows.
# vctrl_mean is over the last window.
proc model::settling {run window limit} {
    variable reference
    set period [expr {1.0 / $reference}]
    set analog [dict get $run analog]
    set times [dict get $analog time]
    set delta [dict get $analog delta]
    set vctrl [dict get $analog vctrl]

    # reference-cycle averages of the phase
    set averages {}
    set edge $period
    set sum 0.0
    set count 0
    foreach t $times d $delta {
        if {$t >= $edge} {
            if {$count} {
                lappend averages [expr {$sum / $count}]
            }
            set sum 0.0
            set count 0
            set edge [expr {$edge + $period}]
        }
        set sum [expr {$sum + $d}]
        incr count
    }
    set span [expr {max(1, round($window / $period))}]
    set cycles [llength $averages]
    if {$cycles < 2 * $span + 1} {
        error "model: the run holds $cycles reference cycles, fewer than two windows of $span"
    }

    set stride [expr {max(1, $span / 16)}]
    set errors {}
    set good -1
    for {set i 0} {$i + $span < $cycles} {incr i $stride} {
        set error [expr {([lindex $averages [expr {$i + $span}]] - [lindex $averages $i]) / ($span * $period)}]
        lappend errors [expr {$i * $period}] $error
        if {abs($error) > $limit} {
            set good -1
        } elseif {$good < 0} {
            set good $i
        }
    }
    set settled [expr {$good >= 0 && $good + 2 * $span <= $cycles - 1}]
    set sum 0.0
    set count 0
    foreach t $times v $vctrl {
        if {$t >= [lindex $times end] - $window} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set result [dict create errors $errors settled $settled \
                    settle_time [expr {$good >= 0 ? ($good + $span + 0.5) * $period : -1}] \
                    final_error [lindex $errors end] vctrl_final [lindex $vctrl end] \
                    vctrl_mean [expr {$sum / $count}]]

    # divider over the last half of the run
    set end [lindex $times end]
    set edges [dict get $run edges]
    set ck [model::rises [dict get $edges ck]]
    set fdiv [model::rises [dict get $edges fdiv]]
    set late [lmap t $fdiv {expr {$t >= $end / 2 ? $t : [continue]}}]
    if {[llength $late] > 2} {
        set counts [model::counts $ck $late 30e-12]
        dict set result ratio_average [expr {double([tcl::mathop::+ {*}$counts]) / [llength $counts]}]
        dict set result fdiv_period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
        dict set result periods [llength $counts]
    }
    return $result
}

# ---------------------------------------------------------------- runs for the loop bench

# characterise at the corner and fit for the channel nint, frac; returns the fit of model::characterise
proc model::fitCorner {workDir header netlist vdd nint frac} {
    return [model::characterise $workDir $header $netlist [model::target $nint $frac] $vdd]
}

# compile the oscillator and build the logic for the fitted preset; returns the settings shared by every run
proc model::prepare {workDir header netlist vdd fit nint frac icp} {
    file mkdir $workDir
    return [dict create header $header netlist $netlist vdd $vdd \
                osdi [model::compile $workDir] \
                cosim [model::cosim $workDir [dict get $fit preset] $nint $frac $icp] \
                fnom [model::target $nint $frac] vstart [dict get $fit vstart] phase0 0.0]
}

# settling run from the preset with a reference phase error of offset seconds over cycles reference
# cycles; returns dict run figures (model::settling, points, cpu_s)
proc model::settle {workDir fit shared cycles offset {window 10.667e-6} {limit 1e3}} {
    set settings [dict merge $shared [dict create name settle cycles $cycles offset $offset \
                                          step 0.0 stepCycle -1 tstep 1e-9]]
    set run [model::run $workDir $fit $settings]
    set figures [dict merge [model::settling $run $window $limit] [dict get $run figures]]
    return [dict create run $run figures $figures]
}

# the pair of step runs: warmup cycles, then cycles more, one with a reference phase step of step
# seconds at cycle warmup; returns dict base stepped difference (times values) stepTime figures
proc model::stepPair {workDir fit shared {warmup 3} {cycles 40} {step 100e-12} {offset 0.0}} {
    variable reference
    set period [expr {1.0 / $reference}]
    set total [expr {$warmup + $cycles + 1}]
    set common [dict merge $shared [dict create cycles $total offset $offset stepCycle $warmup tstep 0.1e-9]]
    set base [model::run $workDir $fit [dict merge $common [dict create name base step 0.0]]]
    set stepped [model::run $workDir $fit [dict merge $common [dict create name stepped step $step]]]
    set stepTime [lindex [model::referenceEdges [expr {$warmup + 1}] [expr {$period / 2}] $offset] $warmup]
    set a [dict get $stepped analog]
    set b [dict get $base analog]
    set difference [compare::difference [dict get $a time] [dict get $a vctrl] [dict get $b time] [dict get $b vctrl]]
    return [dict create base $base stepped $stepped difference $difference stepTime $stepTime \
                figures [dict create base [dict get $base figures] stepped [dict get $stepped figures]]]
}

# ---------------------------------------------------------------- linear loop figures

source [file join [file dirname [info script]] linear.tcl]

namespace eval model {
    # vctrl levels of the in-range codes' sweeps, and the channel edges at the LO
    variable windowLevels {0.5 0.675 0.85 1.025 1.2}
    variable channelLow 1452e6
    variable channelHigh 1492e6
}

# R1 C1 C2 from the input admittance y = g + jb (less 1/R3) at a low and a mid frequency,
# y = jwC2 + 1 / (R1 + 1 / jwC1); returns dict r1 c1 c2
proc model::solveFilter {low high} {
    lassign $low f1 g1 b1
    lassign $high f2 g2 b2
    set w1 [expr {2 * acos(-1) * $f1}]
    set w2 [expr {2 * acos(-1) * $f2}]

    # For a trial C2 the mid frequency gives R1 and C1, and the low frequency's susceptance checks
    # it; the residual rises with C2, so bisect it below the capacitance either frequency allows.
    set residual {{c2 w1 w2 g2 b1 b2} {
        set b [expr {$b2 - $w2 * $c2}]
        set magnitude [expr {$g2 * $g2 + $b * $b}]
        set r1 [expr {$g2 / $magnitude}]
        set c1 [expr {$magnitude / ($w2 * $b)}]
        set x [expr {$w1 * $r1 * $c1}]
        list [expr {$c2 - ($b1 / $w1 - $c1 / (1 + $x * $x))}] $r1 $c1
    }}
    set low 0.0
    set high [expr {min($b1 / $w1, $b2 / $w2)}]
    if {!($high > 0) || !($g2 > 0)} {
        error "model: the filter gives no capacitance or conductance"
    }
    for {set i 0} {$i < 100} {incr i} {
        set c2 [expr {0.5 * ($low + $high)}]
        if {[lindex [apply $residual $c2 $w1 $w2 $g2 $b1 $b2] 0] > 0} {
            set high $c2
        } else {
            set low $c2
        }
    }
    lassign [apply $residual $c2 $w1 $w2 $g2 $b1 $b2] -> r1 c1
    foreach {name value} [list r1 $r1 c1 $c1 c2 $c2] {
        if {!($value > 0) || $value == Inf} {
            error "model: the filter gives $name = $value"
        }
    }
    return [dict create r1 $r1 c1 $c1 c2 $c2]
}

# filter values of the filt cell at the corner, and the oscillator's load on vctrl at each entry of
# loads {code vctrl ...}; returns dict r1 c1 c2 r3 c3 load (code -> F) figures (cpu_s)
proc model::filterValues {workDir header netlist loads} {
    foreach cell {filt ldo vco bank coil} {
        if {![model::hasCell $netlist $cell]} {
            error "model: the netlist has no $cell for the filter values"
        }
    }
    set deck "skilo filter values and vctrl load at the corner\n.include $header\n.include $netlist\n"
    append deck "
* filter driven at in with vctrl shorted, and at vctrl with in shorted; the input
* current less the short's is the admittance of R1 C1 and C2 alone
vforward forward 0 dc 0 ac 1
xforward forward forward_out 0 filt
vforward_short forward_out 0 dc 0
vbackward backward 0 dc 0 ac 1
xbackward backward_in backward 0 filt
vbackward_short backward_in 0 dc 0

* oscillators at their locked vctrl, each with its own regulator
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}
vbits bits_high 0 {vdd}
"
    set probes {}
    foreach {code vctrl} $loads {
        set k c$code
        append deck "\n* code $code at [format %.4f $vctrl] V\n"
        append deck "xrbandgap_$k bandgap vref_$k 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        append deck "xren_$k vdd en_$k 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        append deck "xldo_$k vdd 0 vref_$k en_$k vreg_$k nbias_$k ldo\n"
        append deck "xvco_$k vreg_$k 0 vctrl_$k tp_$k tn_$k vco\n"
        set pins {}
        dict for {bit value} [model::codeBits $code] {
            lappend pins ${bit}_$k
            append deck "xr${bit}_$k [expr {$value ? {bits_high} : 0}] ${bit}_$k 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        }
        append deck "xbank_$k tp_$k tn_$k vctrl_$k vreg_$k 0 [join $pins] bank\n"
        append deck "xcoil_$k tp_$k tn_$k ct_$k coil\n"
        append deck "vsweep_$k sweep_$k 0 dc [format %.6f $vctrl] ac 1\n"
        append deck "xrsweep_$k sweep_$k vctrl_$k 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
        lappend probes $k
    }

    # The load is taken at the oscillator's operating point, not over its swing, at 1 MHz where the
    # loop's phase is decided.
    append deck "\n.control\n"
    foreach frequency {1e3 1e5 1e6} {
        set tag [dict get {1e3 low 1e5 mid 1e6 high} $frequency]
        append deck "ac lin 1 $frequency $frequency\n"
        append deck "let y = -i(vforward) - i(vforward_short)\nlet g = real(y)\nlet b = imag(y)\nlet short = real(i(vforward_short))\n"
        append deck "echo \"${tag}_g = \$&g\"\necho \"${tag}_b = \$&b\"\necho \"${tag}_short = \$&short\"\n"
        append deck "let back = imag(-i(vbackward))\necho \"${tag}_back = \$&back\"\n"
        if {$tag eq "high"} {
            foreach k $probes {
                append deck "let load = imag(-i(vsweep_$k) / v(vctrl_$k))\necho \"load_$k = \$&load\"\n"
            }
        }
    }
    append deck "rusage time\n.endc\n.end\n"
    set log [model::ngspice $workDir filter $deck]

    set values {}
    foreach tag {low mid high} {
        foreach name {g b short back} {
            if {![regexp -line "^${tag}_$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
                error "model: the filter run gave no ${tag}_$name"
            }
            dict set values ${tag}_$name $value
        }
    }
    dict with values {}
    set r3 [expr {1.0 / $low_short}]
    set result [model::solveFilter [list 1e3 $low_g $low_b] [list 1e5 $mid_g $mid_b]]
    dict set result r3 $r3
    dict set result c3 [expr {$high_back / (2 * acos(-1) * 1e6)}]
    set load {}
    foreach {code vctrl} $loads {
        if {![regexp -line "^load_c$code = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "model: the filter run gave no load at code $code"
        }
        dict set load $code [expr {$value / (2 * acos(-1) * 1e6)}]
    }
    dict set result load $load
    dict set result figures [model::runFigures $log]
    return $result
}

# LO frequency range over the vctrl window and the vctrl and gain (Hz/V at the LO) where the code
# serves target, from its points {vctrl hz ...}. The vctrl is the one that gives target, or the window
# end nearest it in frequency when the code cannot reach it. Returns dict low high vctrl gain
proc model::codeGain {points target} {
    variable windowLevels
    set xs {}
    set ys {}
    foreach {v f} $points {
        lappend xs $v
        lappend ys $f
    }
    set degree [expr {min(3, [llength $xs] - 1)}]
    if {$degree < 2} {
        error "model: [llength $xs] points give no gain curve"
    }
    set bottom [lindex $windowLevels 0]
    set top [lindex $windowLevels end]
    set coefficients [model::polyfit $xs $ys $degree 0.0]
    set curve [list apply {{coefficients v} {
        set f 0.0
        foreach c [lreverse $coefficients] {
            set f [expr {$f * $v + $c}]
        }
        return $f
    }} $coefficients]
    set fBottom [{*}$curve $bottom]
    set fTop [{*}$curve $top]
    if {($fBottom - $target) * ($fTop - $target) <= 0} {
        set low $bottom
        set high $top
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {0.5 * ($low + $high)}]
            if {([{*}$curve $middle] - $target) * ($fBottom - $target) > 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set vctrl [expr {0.5 * ($low + $high)}]
    } else {
        set vctrl [expr {abs($fBottom - $target) < abs($fTop - $target) ? $bottom : $top}]
    }
    set gain [lindex [model::polyfit $xs $ys $degree $vctrl] 1]
    return [dict create low [expr {min($fBottom, $fTop)}] high [expr {max($fBottom, $fTop)}] vctrl $vctrl gain $gain]
}

# every code whose LO range over the vctrl window overlaps the channels, walking out from the preset
# code until a code lies wholly beyond the channels. Returns dict
# codes (code -> dict low high vctrl gain points) runs (run name -> points cpu_s)
proc model::bandGains {workDir header netlist vdd fit target {limit 24}} {
    variable windowLevels
    variable channelLow
    variable channelHigh
    set points {}
    set runs {}
    set codes {}
    set measured 0
    set preset [dict get $fit preset]

    # A higher code is a lower frequency; a code beyond the channels on the other side is skipped over.
    # Each level settles 2.5 ns because the 1 k sweep resistor and the oscillator's own load on vctrl
    # (near 0.8 pF) make a 0.8 ns lag, which after 1 ns would still bias the slope by some 7 %.
    foreach {direction beyond} {-1 above 1 below} {
        for {set code [expr {$direction < 0 ? $preset : $preset + 1}]} {$code >= 0 && $code <= 63} {incr code $direction} {
            if {![dict exists $points $code]} {
                if {[incr measured] > $limit} {
                    error "model: more than $limit codes reach the channels"
                }
                set run [model::runVco $workDir $header $netlist $vdd $code $windowLevels 0 5e-9 2.5e-9 20e-9]
                set own {}
                foreach {c v f} [dict get $run table] {
                    lappend own $v $f
                }
                dict set points $code $own
                set runs [dict merge $runs [dict get $run figures]]
            }
            set gain [dict merge [model::codeGain [dict get $points $code] $target] [dict create points [dict get $points $code]]]
            if {[dict get $gain high] >= $channelLow && [dict get $gain low] <= $channelHigh} {
                dict set codes $code $gain
            } elseif {($beyond eq "above" && [dict get $gain low] > $channelHigh)
                      || ($beyond eq "below" && [dict get $gain high] < $channelLow)} {
                break
            }
        }
    }
    if {[dict size $codes] == 0} {
        error "model: no code reaches the channels"
    }
    return [dict create codes $codes runs $runs]
}

# bandwidth, peaking and phase margin of the linear loop at pump code 1 over every in-range code, from
# the fit of model::fitCorner and the corner's own filter values; returns dict bw_min_mhz bw_max_mhz
# peaking_db phase_margin_deg unstable_codes codes (code -> dict vctrl kvco_mhz_v icp_ua cload_pf bw_mhz
# peaking_db phase_margin_deg stable points) served (the same figures over the channels as the search
# serves them, with channels: LO MHz -> dict code vctrl kvco_mhz_v bw_mhz ...) filter runs
proc model::loopFigures {workDir header netlist vdd fit {nint 15} {frac 349525}} {
    variable centre
    foreach source {vco pump} {
        if {$source ni [dict get $fit sources]} {
            error "model: the fit holds first-cut $source figures, not measured ones"
        }
    }
    file mkdir $workDir
    set target [model::target $nint $frac]
    set band [model::bandGains $workDir $header $netlist $vdd $fit $target]
    set loads {}
    dict for {code gain} [dict get $band codes] {
        lappend loads $code [dict get $gain vctrl]
    }
    set filter [model::filterValues $workDir $header $netlist $loads]

    # The gain doubles from the LO to the oscillator; N counts from the oscillator.
    set pump [dict get $fit pump]
    set entries {}
    dict for {code gain} [dict get $band codes] {
        set vctrl [dict get $gain vctrl]
        set icp [expr {[dict get $pump iup] * (1 + [dict get $pump sup] * ($vctrl - $centre))}]
        lappend entries [dict create code $code vctrl $vctrl kvco [expr {2 * [dict get $gain gain]}] \
                             icp $icp cload [dict get $filter load $code]]
    }
    set n [expr {2 * ($nint + $frac / double(1 << 20))}]
    set input [file join $workDir linear.json]
    linear::write $input [dict get $pump iup] $n $filter $entries
    set result [linear::run $input]

    # The same loop on each 1 MHz LO channel as the band search serves it: the code whose frequency at
    # the hold point is nearest, at the vctrl where that code reaches the channel. Each code keeps the
    # load on vctrl taken at its own vctrl above.
    variable channelLow
    variable channelHigh
    set served {}
    set choices {}
    for {set mhz [expr {round($channelLow / 1e6)}]} {$mhz <= round($channelHigh / 1e6)} {incr mhz} {
        set channel [expr {$mhz * 1e6}]
        set best {}
        dict for {code gain} [dict get $band codes] {
            set error [expr {abs([model::centreFrequency [dict get $gain points]] - $channel)}]
            if {$best eq {} || $error < $bestError} {
                set best $code
                set bestError $error
            }
        }
        set gain [model::codeGain [dict get $band codes $best points] $channel]
        set vctrl [dict get $gain vctrl]
        set icp [expr {[dict get $pump iup] * (1 + [dict get $pump sup] * ($vctrl - $centre))}]
        lappend served [dict create code $mhz vctrl $vctrl kvco [expr {2 * [dict get $gain gain]}] \
                            icp $icp cload [dict get $filter load $best]]
        dict set choices $mhz [list $best $vctrl]
    }
    set servedInput [file join $workDir linear_channels.json]
    linear::write $servedInput [dict get $pump iup] $n $filter $served
    set channels [linear::run $servedInput]
    dict for {mhz choice} $choices {
        dict set channels codes $mhz code [lindex $choice 0]
        dict set channels codes $mhz vctrl [format %.4f [lindex $choice 1]]
    }
    dict set channels channels [dict get $channels codes]
    dict unset channels codes
    dict set result served $channels

    foreach entry $entries {
        set code [dict get $entry code]
        dict set result codes $code vctrl [format %.4f [dict get $entry vctrl]]
        dict set result codes $code cload_pf [format %.4f [expr {1e12 * [dict get $entry cload]}]]
    }
    dict for {code gain} [dict get $band codes] {
        dict set result codes $code points [dict get $gain points]
    }
    dict set result filter [dict remove $filter load figures]
    dict set result runs [dict merge [dict get $band runs] [dict create filter [dict get $filter figures]]]
    return $result
}
