# Model bench: oscillator fit error, linear loop figures, lock from reset and the settling run at one
# corner, sourced by loop.tcl

# the fit, kept for the record
set channel [open [file join $work fit.dict] w]
puts $channel $fit
close $channel

# fit error over the characterised codes
set error [dict get $fit fit_error]
report vco_fit_error_mhz [format %.4f [expr {1e-6 * [dict get $error hz]}]]
report vco_fit_error_code [dict get $error code]

# SKILO_MODEL_RUN=bandwidth, as make crossings-model sets it, leaves out the settling run and the
# lock from reset, which are judged at the sign-off corners, and keeps the fit and the bandwidth rows.
# SKILO_MODEL_RUN=budget, as make budget sets it, keeps the fit, the bandwidth rows and the budget.
# SKILO_MODEL_RUN=lock, as make lock sets it, keeps the fit and the lock from reset alone.
# SKILO_MODEL_RUN=spur, as make spur sets it, keeps the fit, the bandwidth rows and the reference
# spur at pump codes 0, 1 and 7; a sign-off run takes the spur at the bandwidth rows' code alone.
# SKILO_MODEL_RUN=settle keeps the fit and the settling run alone.
set parts all
if {[info exists env(SKILO_MODEL_RUN)] && $env(SKILO_MODEL_RUN) ne ""} {
    set parts $env(SKILO_MODEL_RUN)
}
if {$parts ni {all bandwidth budget lock spur settle}} {
    error "loop: SKILO_MODEL_RUN must be all, bandwidth, budget, lock, spur or settle, not '$parts'"
}
set failures {}

# From here on the bench keeps at most two ngspice runs going. Each run starts in the order below
# once an earlier one has ended, so the settling run, the longest, holds one place throughout and
# the rest follow one another in the other. With three places the settling run took 1,941 to 2,076 s
# under a whole sign-off run's load against 1,287 s on a quieter machine (runs ci32 and base/model_tt).
set model::places 2

# The settling run on the transistor detector and pump is the longest, so it starts first.
if {$parts in {all settle}} {
    set settle [model::settleStart [file join $work settle] $fit $shared]
}

# lock from reset at the band's ends and the reset channel
set lockChannels [model::lockChannels $nint $frac]
set locks {}
if {$parts in {all lock}} {
    foreach mhz $lockChannels {
        dict set locks $mhz [model::lockChannelStart [file join $work lock $mhz] $fit $shared $mhz $icp]
    }
}

if {$parts ni {lock settle}} {
    # Every 1 MHz channel is judged at the code that the band search ends on and at the
    # neighbour that a window's count rounded up gives, each at the vctrl where it locks.
    # Each in-range code at the vctrl where it reaches the reset channel, or at the window
    # end nearest it, is printed under window_ names for reference.
    set linear [model::loopFigures [file join $work linear] $header $netlist $vdd $fit $nint $frac]
    foreach key {bw_min_mhz bw_max_mhz peaking_db phase_margin_deg} {
        report $key [dict get $linear served $key]
        report window_$key [dict get $linear $key]
    }
    report bw_vctrl_min_v [dict get $linear served vctrl_min_v]
    report bw_vctrl_max_v [dict get $linear served vctrl_max_v]
    foreach line [model::channelLines [dict get $linear served]] {
        puts $line
    }

    # the fit against the in-range codes' own sweeps, which it was not made from
    set swept {}
    dict for {code entry} [dict get $linear codes] {
        foreach {v f} [dict get $entry points] {
            lappend swept $code $v $f
        }
    }
    set error [model::fitError [dict get $fit vco] $swept]
    report vco_band_error_mhz [format %.4f [expr {1e-6 * [dict get $error hz]}]]
    report vco_band_error_code [dict get $error code]
}

# Each channel's figures, then the worst over the channels. A channel whose run failed, or that
# lacks a figure, leaves that worst unprinted and fails the bench once its other parts are in.
set lockFigures {}
dict for {mhz lock} $locks {
    if {[catch {dict get [model::lockCollect $lock] figures} figures]} {
        puts "lock_$mhz: $figures"
        lappend failures "the lock from reset at $mhz MHz failed: $figures"
        continue
    }
    dict set lockFigures $mhz $figures
    report lock_settled_$mhz [dict get $figures settled]
    foreach {key name format} {lock_time_us lock_time_us %.2f band lock_band %d vctrl lock_vctrl_v %.4f
                               write_us lock_write_us %.3f startup_us lock_startup_us %.3f
                               search_us lock_search_us %.3f settling_us lock_settling_us %.3f
                               flag_us lock_flag_us %.3f vctrl_min_after_close lock_vctrl_min_v %.4f
                               points lock_points %d cpu_s lock_cpu_s %.1f} {
        if {[dict exists $figures $key]} {
            report ${name}_$mhz [format $format [dict get $figures $key]]
        }
    }
    puts "lock_codes_$mhz: [dict get $figures codes]"
}
if {[dict size $locks]} {
    foreach {key name pick format} {lock_time_us lock_time_us max %.2f flag_us lock_flag_us max %.3f
                                    vctrl_min_after_close lock_vctrl_min_v min %.4f} {
        if {[catch {model::lockWorst $lockChannels $lockFigures $key $pick} worst]} {
            puts "$name: none, $worst"
            lappend failures "no $name over the channels"
            continue
        }
        report $name [format $format [dict get $worst value]]
        puts "$name: at [dict get $worst mhz] MHz"
    }
}

# Jitter budget at the reset channel's code and vctrl, with the pump's charge law at pump code icp.
# Its runs go beside the settling run and end well before it, so they add nothing to the bench's
# length. make budget also draws its plot.
if {$parts in {all budget}} {
    set budgetRuns [model::budgetStart [file join $work budget] $header $netlist $vdd $fit $linear $nint $frac $icp]
}

# Reference spur at pump code icp (the bandwidth rows' code), from the preset code's vctrl, beside
# the budget. make spur adds codes 0 and 7, one code at a time: its pair of runs, then its
# run at the lock offset beside the next code's pair. Those two took some 1,200 s of a corner's CPU
# under a sign-off run's load and bear on no row (run ci20b), so a sign-off run leaves them out. A
# failed code prints no figure.
set spurs {}
set spurCodes [expr {$parts eq "spur" ? [lsort -unique [list $icp 0 7]] : $parts eq "all" ? [list $icp] : {}}]
if {[llength $spurCodes]} {
    foreach code $spurCodes {
        if {[catch {dict set spurs $code [model::refSpurStart [file join $work spur] $header $netlist $vdd $code $vstart]} message]} {
            puts "ref_spur: code $code did not start: $message"
            continue
        }
        if {[catch {dict set spurs $code [model::refSpurLock [dict get $spurs $code]]} message]} {
            puts "ref_spur: code $code found no lock offset: $message"
            dict unset spurs $code
        }
    }
}

if {$parts in {all budget}} {
    set budget [model::budgetCollect $budgetRuns [expr {$parts eq "budget"}]]
    dict for {name value} [dict get $budget figures] {
        report $name $value
    }
}

# reference spur with the oscillator's gain (Hz/V at the oscillator) at the code that the search
# gives the reset channel
if {[dict size $spurs]} {
    set served [dict get $linear served channels [expr {round([model::target $nint $frac] / 1e6)}]]
    set kvco [expr {1e6 * [dict get $served kvco_mhz_v]}]
    report ref_spur_kvco_mhz_v [dict get $served kvco_mhz_v]
    puts "ref_spur: the reset channel is served by code [dict get $served code] at [dict get $served vctrl] V; the runs start at [format %.4f $vstart] V"
    dict for {code handle} $spurs {
        set suffix [expr {$code == $icp ? "" : "_code$code"}]
        if {[catch {dict get [model::refSpurCollect $handle $kvco] figures} figures]} {
            puts "ref_spur: code $code failed: $figures"
            continue
        }
        foreach {key name} {spur_dbc ref_spur_dbc spur_osc_dbc ref_spur_osc_dbc spur2_dbc ref_spur2_dbc
                            ripple_mv ref_spur_ripple_mv ripple2_mv ref_spur_ripple2_mv offset_ns ref_spur_offset_ns
                            drift_mv_per_cycle ref_spur_drift_mv_per_cycle offset_error_ps ref_spur_offset_error_ps
                            vctrl_v ref_spur_vctrl_v points ref_spur_points cpu_s ref_spur_cpu_s} {
            report $name$suffix [dict get $figures $key]
        }
    }
}

# settling from the preset with the phase error
if {$parts in {all settle}} {
    set figures [dict get [model::settleCollect $settle] figures]
    report settled [dict get $figures settled]
    foreach key {settle_time held final_error vctrl_mean vctrl_min ratio_average fdiv_period points cpu_s} {
        if {[dict exists $figures $key]} {
            report model_$key [dict get $figures $key]
        }
    }
}

report bench_cpu_s [format %.1f [model::cpuSeconds]]

if {[llength $failures]} {
    error "loop: [join $failures {; }]"
}
