# Jitter budget at the lock: noise runs at the corner, then scripts/budget.py

namespace eval model {
    variable budgetScript [file normalize [file join [file dirname [info script]] .. budget.py]]

    # Edge jitter of the divider's output and of the detector, rms a reference cycle. These are
    # estimates, not simulated: a few hundred femtoseconds is several times the thermal jitter of the
    # short chains of kit gates that set each edge, so each term is taken at 300 fs.
    variable edgeJitter {divider 300e-15 detector 300e-15}

    # the modulator's record: 2^17 reference cycles, 1.4 ms
    variable budgetCycles 131072

    # the fractional spur's words: offsets at the LO above each simple fraction of the ratio's fraction
    variable spurOffsets {10e3 100e3 500e3 2e6}

    # vreg moves a few millivolts either way through the bandgap for the pushing
    variable pushNudge 0.005
}

# the loop at the channel of nint and frac as the band search serves it, from model::loopFigures:
# dict code vctrl kvco (Hz/V at the oscillator) icp iup idn ibleed (A) cload cnode (F) filter n
proc model::budgetLock {fit linear nint frac} {
    variable centre
    set mhz [expr {round([model::target $nint $frac] / 1e6)}]
    if {![dict exists $linear served channels $mhz]} {
        error "model: the linear figures hold no channel at $mhz MHz for the budget"
    }
    set entry [dict get $linear served channels $mhz]
    foreach key {code vctrl kvco_mhz_v icp_ua} {
        if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
            error "model: the $mhz MHz channel has no $key for the budget"
        }
    }
    set code [dict get $entry code]
    set vctrl [dict get $entry vctrl]
    if {![dict exists $linear codes $code cload_pf]} {
        error "model: the linear figures hold no load on vctrl at code $code"
    }
    set pump [dict get $fit pump]
    set offset [expr {$vctrl - $centre}]
    set result [dict create code $code vctrl $vctrl mhz $mhz \
                    kvco [expr {1e6 * [dict get $entry kvco_mhz_v]}] icp [expr {1e-6 * [dict get $entry icp_ua]}] \
                    cload [expr {1e-12 * [dict get $linear codes $code cload_pf]}] \
                    cnode [model::nodeLoad $pump $vctrl] filter [dict get $linear filter] \
                    n [expr {2 * ($nint + $frac / double(1 << 20))}]]
    foreach {name current slope} {iup iup sup idn idn sdn ibleed ibleed sbleed} {
        dict set result $name [expr {[dict get $pump $current] * (1 + [dict get $pump $slope] * $offset)}]
    }
    return $result
}

# start the budget's runs in workDir at the channel of nint and frac: the pump in each state and the
# filter (.noise), the pushing (two short oscillator runs), the oscillator's own noise and the pump's
# charge law at pumpCode on transistors, four ngspice processes. Returns a handle for
# model::budgetCollect.
proc model::budgetStart {workDir header netlist vdd fit linear {nint 15} {frac 349525} {pumpCode 1}} {
    variable pushNudge
    foreach cell {pump filt ldo vco bank coil div2 buf c2c} {
        if {![model::hasCell $netlist $cell]} {
            error "model: the netlist has no $cell for the budget"
        }
    }
    file mkdir $workDir
    set lock [model::budgetLock $fit $linear $nint $frac]
    set vctrl [format %.6f [dict get $lock vctrl]]

    set deck [model::fill budget_noise.sp [dict create HEADER $header NETLIST $netlist VCTRL $vctrl \
        CNODE [format %.6e [dict get $lock cnode]] CLOAD [format %.6e [dict get $lock cload]] OUT noise]]
    set noise [model::launch $workDir budget_noise $deck]

    set bits {}
    dict for {bit value} [model::codeBits [dict get $lock code]] {
        append bits "xr$bit [expr {$value ? {bits_high} : 0}] $bit 0 sky130_fd_pr__res_high_po w=1 l=2.15\n"
    }
    set deck [model::fill budget_supply.sp [dict create HEADER $header NETLIST $netlist VCTRL $vctrl \
        BITS $bits NUDGE $pushNudge]]
    set supply [model::launch $workDir budget_supply $deck]

    # the charge law at the channel's vctrl, node A loaded by C2 and the pump's own output
    set law [model::chargeLawStart [file join $workDir law] $header $netlist $vdd $pumpCode $vctrl \
                 [dict get $lock iup] [dict get $lock ibleed] \
                 [expr {[dict get $lock filter c2] + [dict get $lock cnode]}]]

    # The oscillator's free-running noise comes from model_oscnoise.tcl. Without it the budget has
    # no oscillator term, and model::budgetCollect fails once the other runs are in.
    set oscillator {}
    if {[info commands ::model::oscillatorNoiseStart] ne ""} {
        set oscillator [model::oscillatorNoiseStart [file join $workDir oscillator] $header $netlist $vdd \
                            [dict get $lock code] [dict get $lock vctrl]]
    }
    return [dict create workDir $workDir header $header netlist $netlist lock $lock nint $nint frac $frac \
                noise $noise supply $supply oscillator $oscillator law $law]
}

# a noise spectrum that ngspice's wrdata wrote (frequency, V/sqrt(Hz)); returns {frequencies densities}
# with the densities squared (V^2/Hz, or A^2/Hz through the 1 ohm transresistance)
proc model::noiseTable {path} {
    if {![file exists $path]} {
        error "model: the noise table $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set frequencies {}
    set densities {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "model: $path has a line of [llength $fields] fields: '$line'"
        }
        lassign $fields f v
        if {![string is double -strict $f] || ![string is double -strict $v] || $f != $f || $v != $v
                || !($f > 0) || $v < 0 || abs($v) == Inf} {
            error "model: $path has an unreadable line '$line'"
        }
        lappend frequencies $f
        lappend densities [expr {$v * $v}]
    }
    if {[llength $frequencies] < 20} {
        error "model: $path holds [llength $frequencies] points, not a spectrum"
    }
    return [list $frequencies $densities]
}

# the pushing in Hz/V at the oscillator and the core's current in A from the supply run's log
proc model::pushing {log} {
    set runs [regexp -all -inline -line {^pushing (\S+) f_above_hz (\S+) vreg_above_v (\S+) core_a (\S+)$} $log]
    if {[llength $runs] != 10} {
        error "model: the supply run gave [expr {[llength $runs] / 5}] pushing runs, not two"
    }
    set points {}
    foreach {-> nudge f vreg core} $runs {
        foreach value [list $f $vreg $core] {
            if {![string is double -strict $value] || $value != $value} {
                error "model: the supply run gave '$value' in a pushing run"
            }
        }
        lappend points [expr {2.9e9 + $f}] [expr {1.4 + $vreg}] [expr {abs($core)}]
    }
    lassign $points f1 v1 i1 f2 v2 i2
    if {abs($v2 - $v1) < 1e-3} {
        error [format "model: vreg moved %.3f mV in the pushing runs, too little to read a pushing" \
                   [expr {1e3 * abs($v2 - $v1)}]]
    }
    if {!($f1 > 2.5e9 && $f1 < 3.5e9 && $f2 > 2.5e9 && $f2 < 3.5e9)} {
        error "model: the pushing runs gave $f1 and $f2 Hz, not an oscillator in its band"
    }
    return [dict create pushing [expr {($f2 - $f1) / ($v2 - $v1)}] core [expr {0.5 * ($i1 + $i2)}] \
                vreg [expr {0.5 * ($v1 + $v2)}] f [expr {0.5 * ($f1 + $f2)}]]
}

# a log's "name = number" line, which must be there
proc model::logValue {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value] || $value != $value} {
        error "model: the run gave no $name"
    }
    return $value
}

# the regulator's output noise loaded by current at vreg; a res_high_po load sized from 325 ohm a
# square, then once more by the current it drew. Returns dict table load (A) figures
proc model::regulatorNoise {workDir header netlist current vreg} {
    set length [expr {10.0 * $vreg / $current / 325.0}]
    for {set round 0} {$round < 3} {incr round} {
        set deck [model::fill budget_ldo.sp [dict create HEADER $header NETLIST $netlist \
            LLOAD [format %.4f $length] OUT ldo]]
        set log [model::ngspice $workDir budget_ldo $deck]
        set load [expr {abs([model::logValue $log load_a])}]
        if {abs($load / $current - 1) < 0.03} {
            return [dict create table [model::noiseTable [file join $workDir ldo_vreg.txt]] load $load \
                        figures [model::runFigures $log]]
        }
        set length [expr {$length * $load / $current}]
    }
    error [format "model: the regulator's load drew %.3f mA, not the core's %.3f mA" [expr {1e3 * $load}] [expr {1e3 * $current}]]
}

# JSON text of a number list
proc model::jsonList {values} {
    return "\[[join [lmap value $values {format %.6e $value}] {, }]\]"
}

# write budget.py's input at path from the collected parts; law is dict lag charge (s, C) or straight
proc model::budgetInput {path lock pump filterNoise regulator pushing oscillator overlap cycles law} {
    variable edgeJitter
    variable reference
    variable spurOffsets
    set filter [dict get $lock filter]
    set lines {}
    foreach key {n icp kvco cload cnode} {
        lappend lines "\"$key\": [format %.8e [dict get $lock $key]]"
    }
    lappend lines "\"reference_hz\": [format %.8e $reference]"
    lappend lines "\"filter\": {[join [lmap key {r1 c1 c2 r3 c3} {format {"%s": %.6e} $key [dict get $filter $key]}] {, }]}"
    set columns "\"frequency\": [model::jsonList [dict get $pump frequency]]"
    foreach name {up down bleed} {
        append columns ", \"$name\": [model::jsonList [dict get $pump $name]]"
    }
    if {$law eq "straight"} {
        set charge {"straight"}
    } else {
        foreach key {lag charge} {
            if {![dict exists $law $key] || [llength [dict get $law $key]] < 2} {
                error "model: the budget's charge law has no $key list"
            }
        }
        set charge "{\"lag\": [model::jsonList [dict get $law lag]], \"charge\": [model::jsonList [dict get $law charge]]}"
    }
    lappend lines "\"pump\": {\"iup\": [format %.6e [dict get $lock iup]], \"idn\": [format %.6e [dict get $lock idn]],\
 \"ibleed\": [format %.6e [dict get $lock ibleed]], \"reset_overlap_s\": [format %.6e $overlap],\n  \"charge_law\": $charge,\
\n  \"noise\": {$columns}}"
    lassign $filterNoise f v
    lappend lines "\"filter_noise\": {\"frequency\": [model::jsonList $f], \"vctrl\": [model::jsonList $v]}"
    lassign [dict get $regulator table] f v
    lappend lines "\"regulator\": {\"pushing_hz_per_v\": [format %.6e $pushing],\
 \"noise\": {\"frequency\": [model::jsonList $f], \"vreg\": [model::jsonList $v]}}"
    if {$oscillator ne ""} {
        set f {}
        set v {}
        foreach {offset sphi} $oscillator {
            lappend f $offset
            lappend v $sphi
        }
        lappend lines "\"oscillator\": {\"frequency\": [model::jsonList $f], \"sphi\": [model::jsonList $v]}"
    }
    lappend lines "\"modulator\": {\"nint\": [dict get $lock nint], \"frac\": [dict get $lock frac],\
 \"dither\": 1, \"seed\": 1, \"cycles\": $cycles}"
    lappend lines "\"spur_offsets_hz\": [model::jsonList $spurOffsets]"
    lappend lines "\"divider_jitter_s\": [format %.6e [dict get $edgeJitter divider]]"
    lappend lines "\"detector_jitter_s\": [format %.6e [dict get $edgeJitter detector]]"
    set channel [open $path w]
    puts $channel "{[join $lines ",\n "]}"
    close $channel
}

# run budget.py on an input; returns dict name -> value of every printed figure, which must hold
# jitter_ps and every term
proc model::runBudget {input {table {}} {plot {}}} {
    variable budgetScript
    set command [list python3 $budgetScript $input]
    if {$table ne ""} {
        lappend command --table $table
    }
    if {$plot ne ""} {
        lappend command --plot $plot
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model: budget.py failed on $input: $output"
    }
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)} $output] {
        if {![string is double -strict $value]} {
            error "model: budget.py gave $name = '$value'"
        }
        dict set figures $name $value
    }
    foreach name {jitter_ps jitter_ps_pump_up jitter_ps_pump_down jitter_ps_bleed jitter_ps_filter
                  jitter_ps_oscillator jitter_ps_regulator jitter_ps_mash jitter_ps_divider
                  jitter_ps_detector jitter_ps_reference mash_fold_ps pn_iq_dbc_1mhz frac_spur_dbc
                  frac_spur_floor_dbc frac_spur_lo_mhz} {
        if {![dict exists $figures $name]} {
            error "model: budget.py gave no $name for $input"
        }
    }
    return $figures
}

# wait for the budget's runs, write budget.json and run budget.py; returns dict figures (budget.py's,
# then the lock's code and vctrl, the pushing and the runs' CPU) lock
proc model::budgetCollect {handle {plot 0}} {
    variable delays
    variable budgetCycles
    dict with handle {}

    # pump and filter
    set log [model::finish $noise]
    set pump [dict create]
    foreach {name file} {up noise_up down noise_down bleed noise_bleed} {
        lassign [model::noiseTable [file join $workDir $file.txt]] f v
        if {[dict exists $pump frequency] && [dict get $pump frequency] ne $f} {
            error "model: the pump's noise tables are not on one frequency list"
        }
        dict set pump frequency $f
        dict set pump $name $v
    }
    set filterNoise [model::noiseTable [file join $workDir noise_filter.txt]]
    set cpu [dict get [model::runFigures $log] cpu_s]

    # The up and down states carry the bleed too; each switched source's own noise is the rest.
    foreach name {up down} {
        dict set pump $name [lmap total [dict get $pump $name] bleed [dict get $pump bleed] {expr {max(0.0, $total - $bleed)}}]
    }

    # pushing, then the regulator loaded by the core's current
    set log [model::finish $supply]
    set push [model::pushing $log]
    set cpu [expr {$cpu + [dict get [model::runFigures $log] cpu_s]}]
    set regulator [model::regulatorNoise $workDir $header $netlist [dict get $push core] [dict get $push vreg]]
    set cpu [expr {$cpu + [dict get $regulator figures cpu_s]}]

    set charge [model::chargeLawCollect $law]

    set table {}
    if {$oscillator ne ""} {
        set result [model::oscillatorNoiseCollect $oscillator]
        if {![dict exists $result table] || [llength [dict get $result table]] < 4 || [llength [dict get $result table]] % 2} {
            error "model: the oscillator's noise run gave no table"
        }
        set table [dict get $result table]
    }

    # The reset overlap is the behavioural detector's: its flip-flop and reset delays.
    set overlap [expr {[dict get $delays detector] + [dict get $delays reset]}]
    set input [file join $workDir budget.json]
    model::budgetInput $input [dict merge $lock [dict create nint $nint frac $frac]] $pump $filterNoise \
        $regulator [dict get $push pushing] $table $overlap $budgetCycles $charge
    if {$oscillator eq ""} {
        error "model: the budget has no oscillator term: model::oscillatorNoiseStart (model_oscnoise.tcl) is missing; the other terms' input is $input"
    }
    set figures [model::runBudget $input [file join $workDir budget_table.txt] \
                     [expr {$plot ? [file join $workDir budget.png] : {}}]]
    dict set figures budget_code [dict get $lock code]
    dict set figures budget_vctrl_v [format %.4f [dict get $lock vctrl]]
    dict set figures budget_kvco_mhz_v [format %.3f [expr {1e-6 * [dict get $lock kvco]}]]
    dict set figures budget_pushing_mhz_v [format %.2f [expr {1e-6 * [dict get $push pushing]}]]
    dict set figures budget_core_ma [format %.3f [expr {1e3 * [dict get $push core]}]]
    dict for {name value} [dict get $charge figures] {
        dict set figures $name $value
    }
    dict set figures budget_cpu_s [format %.1f [expr {$cpu + [dict get $charge figures law_cpu_s]}]]
    return [dict create figures $figures lock $lock]
}
