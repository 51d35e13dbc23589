# Linear loop figures from the fit and the corner's own filter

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
# loads {code vctrl ...}, share runs at once; returns dict r1 c1 c2 r3 c3 load (code -> F) figures (cpu_s)
proc model::filterValues {workDir header netlist loads {share 4}} {
    foreach cell {filt ldo vco bank coil} {
        if {![model::hasCell $netlist $cell]} {
            error "model: the netlist has no $cell for the filter values"
        }
    }

    # The load is taken at the oscillator's operating point, not over its swing, at 1 MHz where the
    # loop's phase is decided. One sweep of a point a decade from 1 kHz to 1 MHz takes the operating
    # point once, where an analysis at each frequency took it three times.
    set sweep "ac dec 1 1e3 1e6"

    # filter driven at in with vctrl shorted, and at vctrl with in shorted; the input
    # current less the short's is the admittance of R1 C1 and C2 alone
    set deck "skilo filter values at the corner\n.include $header\n.include $netlist\n"
    append deck "
vforward forward 0 dc 0 ac 1
xforward forward forward_out 0 filt
vforward_short forward_out 0 dc 0
vbackward backward 0 dc 0 ac 1
xbackward backward_in backward 0 filt
vbackward_short backward_in 0 dc 0
"
    append deck "\n.control\n$sweep\n"
    append deck "let y = -i(vforward) - i(vforward_short)\nlet short = real(i(vforward_short))\nlet back = imag(-i(vbackward))\n"
    foreach {tag index} {low 0 mid 2 high 3} {
        append deck "let f = real(frequency\[$index\])\necho \"${tag}_frequency = \$&f\"\n"
        append deck "let g = real(y\[$index\])\nlet b = imag(y\[$index\])\nlet s = short\[$index\]\nlet a = back\[$index\]\n"
        append deck "echo \"${tag}_g = \$&g\"\necho \"${tag}_b = \$&b\"\necho \"${tag}_short = \$&s\"\necho \"${tag}_back = \$&a\"\n"
    }
    append deck "rusage time\n.endc\n.end\n"
    set log [model::ngspice $workDir filter $deck]

    set values {}
    foreach {tag frequency} {low 1e3 mid 1e5 high 1e6} {
        if {![regexp -line "^${tag}_frequency = (\\S+)\$" $log -> value] || ![string is double -strict $value]
                || abs($value / $frequency - 1) > 1e-6} {
            error "model: the filter run's $tag point is not at $frequency Hz"
        }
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
    set cpu [dict get [model::runFigures $log] cpu_s]

    # Each code's oscillator at its locked vctrl, with its own regulator, runs alone, share at once:
    # fourteen of them in one deck took 3.7 GB and twice the time of fourteen decks of one.
    set load {}
    set pending $loads
    while {[llength $pending]} {
        set batch [lrange $pending 0 [expr {2 * $share - 1}]]
        set pending [lrange $pending [expr {2 * $share}] end]
        set handles {}
        foreach {code vctrl} $batch {
            set k c$code
            set deck "skilo oscillator load on vctrl at code $code and [format %.4f $vctrl] V\n"
            append deck ".include $header\n.include $netlist\n"
            append deck "vsupply vdd 0 {vdd}\nvbandgap bandgap 0 {vref}\nvbits bits_high 0 {vdd}\n"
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
            append deck "\n.control\n$sweep\n"
            append deck "let load = imag(-i(vsweep_$k)\[3\] / v(vctrl_$k)\[3\])\necho \"load_$k = \$&load\"\n"
            append deck "rusage time\n.endc\n.end\n"
            lappend handles $code [model::launch $workDir load_$k $deck]
        }
        foreach {code handle} $handles {
            set log [model::finish $handle]
            if {![regexp -line "^load_c$code = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
                error "model: the load run gave no load at code $code"
            }
            dict set load $code [expr {$value / (2 * acos(-1) * 1e6)}]
            set cpu [expr {$cpu + [dict get [model::runFigures $log] cpu_s]}]
        }
    }
    dict set result load $load
    dict set result figures [dict create cpu_s $cpu]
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

# the pump's output capacitance on node A at vctrl, from the pump's fit
proc model::nodeLoad {pump vctrl} {
    if {![dict exists $pump cap]} {
        error "model: the pump's fit has no output capacitance"
    }
    return [model::pumpCapAt [dict get $pump cap] $vctrl]
}

# whether code may lie wholly beyond the channels in direction, by the line through the two measured
# codes nearest it in points (code -> {vctrl hz ...}). A code that the line puts inside the channels by
# less than half a code's step counts as beyond, because the steps change where the bank's segments
# meet: at ss_m40 the line from codes 8 and 7 put code 6 0.8 MHz inside, and it lay 0.1 MHz beyond
# (run bw_cut2_ss_m40). With fewer than two measured codes it does not.
proc model::predictBeyond {points code direction target} {
    variable channelLow
    variable channelHigh
    # nearest two, the lower code first where two are as near
    set nearest [lsort -integer [dict keys $points]]
    set nearest [lrange [lsort -command [list apply {{code a b} {
        expr {abs($a - $code) - abs($b - $code)}
    }} $code] $nearest] 0 1]
    if {[llength $nearest] < 2} {
        return 0
    }
    set edges {}
    foreach measured $nearest {
        set gain [model::codeGain [dict get $points $measured] $target]
        lappend edges [dict get $gain [expr {$direction < 0 ? "low" : "high"}]]
    }
    lassign $nearest m1 m2
    lassign $edges q1 q2
    set step [expr {($q1 - $q2) / double($m1 - $m2)}]
    set edge [expr {$q1 + ($code - $m1) * $step}]
    set margin [expr {0.5 * abs($step)}]
    return [expr {$direction < 0 ? $edge > $channelHigh - $margin : $edge < $channelLow + $margin}]
}

# every code whose LO range over the vctrl window overlaps the channels, walking out from the preset
# code in both directions until a code lies wholly beyond the channels on each side. Each round sweeps
# up to share codes of each direction still open side by side, and a direction's round stops at the
# code that the measured codes predict to lie beyond, so a direction runs past the code that ends it
# only where that guess is wrong. At tt the walk took 15 runs, where two codes a round without the
# guess took 16 (run base/model_tt) and three took 18 (run bw_before_tt). Returns dict codes (code ->
# dict low high vctrl gain points, the lower codes from the preset down first) centres (every
# measured code -> LO Hz at the hold point) runs (run name -> points cpu_s)
proc model::bandGains {workDir header netlist vdd fit target {limit 24} {share 2}} {
    variable windowLevels
    variable channelLow
    variable channelHigh
    set preset [dict get $fit preset]
    set points {}
    set runs {}
    # A lower code is a higher frequency, so walking down ends above the channels and walking up below.
    set next [dict create -1 $preset 1 [expr {$preset + 1}]]
    set open {-1 1}
    while {[llength $open] > 0} {
        set batch {}
        foreach direction $open {
            set code [dict get $next $direction]
            set count 0
            while {$count < $share && $code >= 0 && $code <= 63} {
                if {![dict exists $points $code]} {
                    lappend batch $code
                    incr count
                    if {[model::predictBeyond $points $code $direction $target]} {
                        break
                    }
                }
                incr code $direction
            }
        }
        if {[dict size $points] + [llength $batch] > $limit} {
            error "model: more than $limit codes reach the channels"
        }
        # Each level settles 2.5 ns because the 1 k sweep resistor and the oscillator's own load on
        # vctrl (near 0.8 pF) make a 0.8 ns lag, which after 1 ns would still bias the slope by some 7 %.
        set handles [lmap code $batch {model::startVco $workDir $header $netlist $vdd $code $windowLevels 0 5e-9 2.5e-9 20e-9}]
        foreach code $batch handle $handles {
            set run [model::collectVco $handle]
            set own {}
            foreach {c v f} [dict get $run table] {
                lappend own $v $f
            }
            dict set points $code $own
            set runs [dict merge $runs [dict get $run figures]]
        }
        set still {}
        foreach direction $open {
            set code [dict get $next $direction]
            set ended 0
            while {[dict exists $points $code]} {
                set gain [model::codeGain [dict get $points $code] $target]
                if {($direction < 0 && [dict get $gain low] > $channelHigh)
                        || ($direction > 0 && [dict get $gain high] < $channelLow)} {
                    set ended 1
                    break
                }
                incr code $direction
            }
            dict set next $direction $code
            if {!$ended && $code >= 0 && $code <= 63} {
                lappend still $direction
            }
        }
        set open $still
    }

    set codes {}
    foreach direction {-1 1} {
        for {set code [expr {$direction < 0 ? $preset : $preset + 1}]} {[dict exists $points $code]} {incr code $direction} {
            set gain [dict merge [model::codeGain [dict get $points $code] $target] [dict create points [dict get $points $code]]]
            if {[dict get $gain high] >= $channelLow && [dict get $gain low] <= $channelHigh} {
                dict set codes $code $gain
            }
        }
    }
    if {[dict size $codes] == 0} {
        error "model: no code reaches the channels"
    }
    set centres {}
    dict for {code own} $points {
        dict set centres $code [model::centreFrequency $own]
    }
    return [dict create codes $codes centres $centres runs $runs]
}

# word of a channel: nint and frac for an LO frequency in Hz
proc model::channelWord {lo} {
    variable reference
    set ratio [expr {$lo / $reference}]
    set nint [expr {int(floor($ratio))}]
    set frac [expr {int(round(($ratio - $nint) * (1 << 20)))}]
    if {$frac == (1 << 20)} {
        incr nint
        set frac 0
    }
    return [list $nint $frac]
}

# Whether the band search keeps a trial code, as skilo_ctrl decides it: the count of fdiv edges over
# 1024 reference cycles with the divider at nint is kept when nint count 2^10 >= nint 2^20 + frac - 1536 nint.
# The window holds the real count rounded down or up, by its phase to the edges (rounding floor or ceil).
# A code outside the measured ones lies wholly beyond the channels, so one below them all is kept and
# one above them all is not.
proc model::searchKeeps {centres code nint frac rounding} {
    variable reference
    if {[dict exists $centres $code]} {
        set count [expr {1024.0 * [dict get $centres $code] / ($nint * $reference)}]
        set count [expr {$rounding eq "floor" ? int(floor($count)) : int(ceil($count))}]
        return [expr {$nint * $count * 1024 >= $nint * (1 << 20) + $frac - 1536 * $nint}]
    }
    set codes [lsort -integer [dict keys $centres]]
    if {$code < [lindex $codes 0]} {
        return 1
    }
    if {$code > [lindex $codes end]} {
        return 0
    }
    error "model: the search visits code $code, which was not measured inside the measured codes"
}

# codes the six-step band search can end on for nint and frac, from centres (code -> LO Hz at the hold
# point): every count rounded down, and every count rounded up. Returns {low high}; the search ends on
# one of the codes from low to high, most often on one of the two.
proc model::searchCodes {centres nint frac} {
    if {[dict size $centres] == 0} {
        error "model: the search needs the measured codes' frequencies"
    }
    dict for {code f} $centres {
        if {![string is entier -strict $code] || ![string is double -strict $f] || !($f > 0)} {
            error "model: the search's frequencies hold code '$code' at '$f'"
        }
    }
    if {![string is entier -strict $nint] || $nint < 1 || ![string is entier -strict $frac] || $frac < 0 || $frac >= (1 << 20)} {
        error "model: the search needs a word, not nint '$nint' and frac '$frac'"
    }
    set result {}
    foreach rounding {floor ceil} {
        set code 0
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            set trial [expr {$code | (1 << $bit)}]
            if {[model::searchKeeps $centres $trial $nint $frac $rounding]} {
                set code $trial
            }
        }
        lappend result $code
    }
    return $result
}

# bandwidth, peaking and phase margin of the linear loop at pump code 1 over every in-range code, from
# the fit of model::fitCorner and the corner's own filter values; returns dict bw_min_mhz bw_max_mhz
# peaking_db phase_margin_deg unstable_codes codes (code -> dict vctrl kvco_mhz_v icp_ua cload_pf bw_mhz
# peaking_db phase_margin_deg stable points) served (the same figures over the codes that the search
# gives each channel, with vctrl_min_v vctrl_max_v and channels: LO MHz -> dict code vctrl kvco_mhz_v
# bw_mhz ... and neighbour, where counts rounded up end on another code) filter runs. share is
# model::bandGains' runs a direction at once.
proc model::loopFigures {workDir header netlist vdd fit {nint 15} {frac 349525} {share 2}} {
    variable centre
    foreach source {vco pump} {
        if {$source ni [dict get $fit sources]} {
            error "model: the fit holds first-cut $source figures, not measured ones"
        }
    }
    file mkdir $workDir
    set target [model::target $nint $frac]
    set band [model::bandGains $workDir $header $netlist $vdd $fit $target 24 $share]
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
                             icp $icp cload [dict get $filter load $code] cnode [model::nodeLoad $pump $vctrl]]
    }
    set n [expr {2 * ($nint + $frac / double(1 << 20))}]
    set input [file join $workDir linear.json]
    linear::write $input [dict get $pump iup] $n $filter $entries
    set result [linear::run $input]

    # The same loop on each 1 MHz LO channel as the band search serves it: the code that the search's
    # keep rule gives with its counts rounded down, and the neighbour that counts rounded up give, each at
    # the vctrl where it locks the channel. Each code keeps the load on vctrl taken at its own vctrl above.
    variable channelLow
    variable channelHigh
    set served {}
    set choices {}
    for {set mhz [expr {round($channelLow / 1e6)}]} {$mhz <= round($channelHigh / 1e6)} {incr mhz} {
        set channel [expr {$mhz * 1e6}]
        lassign [model::searchCodes [dict get $band centres] {*}[model::channelWord $channel]] low high
        for {set code $low} {$code <= $high} {incr code} {
            if {![dict exists $band codes $code]} {
                error "model: the search ends on code $code for $mhz MHz, which does not reach the channels"
            }
            set gain [model::codeGain [dict get $band codes $code points] $channel]
            set vctrl [dict get $gain vctrl]
            set icp [expr {[dict get $pump iup] * (1 + [dict get $pump sup] * ($vctrl - $centre))}]
            lappend served [dict create code [llength $choices] vctrl $vctrl kvco [expr {2 * [dict get $gain gain]}] \
                                icp $icp cload [dict get $filter load $code] cnode [model::nodeLoad $pump $vctrl]]
            lappend choices [list $mhz $code $vctrl]
        }
    }
    set servedInput [file join $workDir linear_channels.json]
    linear::write $servedInput [dict get $pump iup] $n $filter $served
    set figures [linear::run $servedInput]
    if {[dict size [dict get $figures codes]] != [llength $choices]} {
        error "model: the linear loop gave [dict size [dict get $figures codes]] figures for [llength $choices] searched codes"
    }
    set channels {}
    set vctrls {}
    foreach choice $choices index [lsort -integer [dict keys [dict get $figures codes]]] {
        lassign $choice mhz code vctrl
        set entry [dict merge [dict get $figures codes $index] [dict create vctrl [format %.4f $vctrl]]]
        if {![dict exists $channels $mhz]} {
            dict set channels $mhz [dict merge $entry [dict create code $code]]
        } else {
            dict set channels $mhz neighbour [dict merge $entry [dict create code $code]]
        }
        lappend vctrls $vctrl
    }
    dict unset figures codes
    dict set figures channels $channels
    dict set figures vctrl_min_v [format %.4f [tcl::mathfunc::min {*}$vctrls]]
    dict set figures vctrl_max_v [format %.4f [tcl::mathfunc::max {*}$vctrls]]
    dict set result served $figures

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

# one line a channel of loopFigures' served figures: the code, locked vctrl and bandwidth, and the
# neighbour's where counts rounded up end on another code
proc model::channelLines {served} {
    set lines {}
    dict for {mhz entry} [dict get $served channels] {
        set line "channel $mhz: code [dict get $entry code] at [dict get $entry vctrl] V, [dict get $entry bw_mhz] MHz"
        if {[dict exists $entry neighbour]} {
            set other [dict get $entry neighbour]
            append line ", code [dict get $other code] at [dict get $other vctrl] V, [dict get $other bw_mhz] MHz"
        }
        lappend lines $line
    }
    return $lines
}

# loopFigures from the runs it needs alone: the pump's characterisation beside the bank's ends held
# at the centre vctrl, two at a time, then the walk over the band from the code that the ends predict,
# up to two codes a direction at once, so four runs at most. The walk measures every code that
# reaches the channels from any start inside or beside them, so the figures are those of the fitted
# preset's walk. Returns loopFigures' dict with start (the walk's first code) and the ends' runs
# added to runs.
proc model::bandwidthFigures {workDir header netlist vdd {nint 15} {frac 349525}} {
    foreach cell {pump ldo vco bank coil div2 buf c2c filt} {
        if {![model::hasCell $netlist $cell]} {
            error "model: the netlist has no $cell for the bandwidth figures"
        }
    }
    set fitDir [file join $workDir fit]
    set target [model::target $nint $frac]
    set pumpRun [model::startPump $fitDir $header $netlist $vdd]

    # The nearest code comes from the closest pair of ends that brackets the target, so codes 0 and
    # 63 run only when 7 and 56 do not bracket it. The ends only choose where the walk starts, so
    # they are read 5 ns after the start instead of 20: both ends still drift down by about 1.4 MHz
    # over that time (run bw_before_tt), which moves the predicted code by a tenth of a code.
    set ends [model::bankEnds $fitDir $header $netlist $vdd 2 {7 56} 5e-9]
    if {[catch {model::nearestCode [dict get $ends centres] $target} start]} {
        set outer [model::bankEnds $fitDir $header $netlist $vdd 2 {0 63} 5e-9]
        set ends [dict create centres [dict merge [dict get $ends centres] [dict get $outer centres]] \
                      runs [dict merge [dict get $ends runs] [dict get $outer runs]]]
        set start [model::nearestCode [dict get $ends centres] $target]
    }
    set pump [model::collectPump $pumpRun $vdd]

    set fit [dict create preset $start pump $pump sources {vco pump}]
    set result [model::loopFigures [file join $workDir linear] $header $netlist $vdd $fit $nint $frac]
    dict set result start $start
    dict set result runs [dict merge [dict get $ends runs] [dict get $result runs]]
    return $result
}
