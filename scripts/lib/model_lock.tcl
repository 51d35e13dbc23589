# Lock from reset through the serial port, band search included

namespace eval model {
    # serial port: sclk period, and the ctrl word written (en with search, modulator and dither on)
    variable sclkPeriod 100e-9
    variable ctrlWrite 0x0f
}

# bits of a register write frame, MSB first: read flag 0, 7 address bits, 8 data bits
proc model::writeFrame {address data} {
    foreach {name value bits} [list address $address 7 data $data 8] {
        if {![string is entier -strict $value] || $value < 0 || $value >= (1 << $bits)} {
            error "model: a write frame needs a $name of $bits bits, not '$value'"
        }
    }
    set word [expr {($address << 8) | $data}]
    set bits {}
    for {set i 15} {$i >= 0} {incr i -1} {
        lappend bits [expr {($word >> $i) & 1}]
    }
    return $bits
}

# serial port levels {time sclk sen sdi ...} for frames (lists of bits) sent from start. sen and the
# first bit come a half period before the first sclk rise, each later bit with the sclk fall before
# its rise, and sen falls a period after the last rise; frames are a period apart.
proc model::serialLevels {start period frames} {
    set levels {}
    set t $start
    foreach bits $frames {
        if {[llength $bits] == 0} {
            error "model: an empty serial frame"
        }
        foreach bit $bits {
            if {$bit ni {0 1}} {
                error "model: a serial frame holds '$bit'"
            }
        }
        lappend levels $t 0 1 [lindex $bits 0]
        set k 0
        foreach bit $bits {
            if {$k > 0} {
                lappend levels $t 0 1 $bit
            }
            lappend levels [expr {$t + 0.5 * $period}] 1 1 $bit
            set t [expr {$t + $period}]
            incr k
        }
        lappend levels $t 0 1 [lindex $bits end]
        lappend levels [expr {$t + 0.5 * $period}] 0 0 0
        set t [expr {$t + 1.5 * $period}]
    }
    return $levels
}

# last value of each signal at or before time t, from readVcd signals; unknown for none
proc model::levelAt {changes t} {
    set value x
    foreach {time level} $changes {
        if {$time > $t} { break }
        set value $level
    }
    return $value
}

# bank code of t6..t0 b2..b0 at time t from readVcd signals; fails on an unknown or a gap in the segments
proc model::bankCodeAt {edges t} {
    set segments 0
    set seen 0
    foreach i {0 1 2 3 4 5 6} {
        set level [model::levelAt [dict get $edges t$i] $t]
        if {$level ni {0 1}} {
            error "model: t$i is '$level' at [format %.4e $t] s"
        }
        if {$level && $seen} {
            error "model: the thermometer code has a gap at [format %.4e $t] s"
        }
        if {!$level} { set seen 1 }
        incr segments $level
    }
    set code [expr {8 * $segments}]
    foreach i {2 1 0} {
        set level [model::levelAt [dict get $edges b$i] $t]
        if {$level ni {0 1}} {
            error "model: b$i is '$level' at [format %.4e $t] s"
        }
        incr code [expr {$level << $i}]
    }
    return $code
}

# the codes the bank passes through, in order, from readVcd signals; each change of any bit is read
# 1 ps later, so the bits of one logic update count once
proc model::bankCodes {edges} {
    set times {}
    foreach name {t6 t5 t4 t3 t2 t1 t0 b2 b1 b0} {
        if {![dict exists $edges $name]} {
            error "model: the run's edges have no $name"
        }
        foreach {t level} [dict get $edges $name] {
            lappend times $t
        }
    }
    set codes {}
    foreach t [lsort -real -unique $times] {
        set code [model::bankCodeAt $edges [expr {$t + 1e-12}]]
        if {$code ne [lindex $codes end]} {
            lappend codes $code
        }
    }
    return $codes
}

# first rising and last falling edge of a signal, each -1 if it has none
proc model::firstRise {changes {after 0.0}} {
    foreach t [model::rises $changes] {
        if {$t >= $after} {
            return $t
        }
    }
    return -1
}

proc model::lastFall {changes} {
    set falls [model::transitions $changes 1 0]
    return [expr {[llength $falls] ? [lindex $falls end] : -1}]
}

# figures of a lock from reset: the write begins at start; run as from model::run. The parts are the
# write (to en), the start-up (en to the divider's release), the search (to hold's last fall, the
# aligned close) and the settling (to the time the LO is within limit and stays, for hold seconds at
# least). The LO error is taken over windows of 8 us by default: over 2 us the modulator's phase
# wander alone reads about 1.5 kHz, and over 4 us it still reaches 1.1 kHz at times at ss_m40. The LO
# phase is lo.va's delta, or the oscillator's edges against fnom in a run without it.
# Returns dict lock_time_us write_us startup_us search_us settling_us flag_us (to the lock output)
# vctrl_min_after_close (the least vctrl from the aligned close on) band vctrl codes settled errors
proc model::lockFigures {run start {window 8e-6} {limit 1e3} {hold 10e-6} {fnom {}}} {
    set edges [dict get $run edges]
    foreach name {en rstb hold} {
        if {![dict exists $edges $name]} {
            error "model: the lock run's edges have no $name"
        }
    }
    set en [model::firstRise [dict get $edges en] $start]
    set released [expr {$en < 0 ? -1 : [model::firstRise [dict get $edges rstb] $en]}]
    set closed [model::lastFall [dict get $edges hold]]
    set figures [model::settling $run $window $limit $hold $fnom]
    set end [lindex [dict get $run analog time] end]
    set result [dict create settled [dict get $figures settled] errors [dict get $figures errors] \
                    vctrl [dict get $figures vctrl_mean] band [model::bankCodeAt $edges $end] \
                    codes [model::bankCodes $edges]]
    if {$en >= 0} {
        dict set result write_us [expr {1e6 * ($en - $start)}]
    }
    if {[dict exists $edges lock]} {
        set flag [model::firstRise [dict get $edges lock] $start]
        if {$flag >= 0} {
            dict set result flag_us [expr {1e6 * ($flag - $start)}]
        }
    }
    if {$closed >= 0} {
        set after [lmap t [dict get $run analog time] v [dict get $run analog vctrl] {expr {$t >= $closed ? $v : [continue]}}]
        if {[llength $after]} {
            dict set result vctrl_min_after_close [tcl::mathfunc::min {*}$after]
        }
    }
    if {$released >= 0} {
        dict set result startup_us [expr {1e6 * ($released - $en)}]
        if {$closed > $released} {
            dict set result search_us [expr {1e6 * ($closed - $released)}]
        }
    }
    set settleTime [dict get $figures settle_time]
    if {[dict get $figures settled]} {
        dict set result lock_time_us [expr {1e6 * ($settleTime - $start)}]
        if {$closed > 0} {
            dict set result settling_us [expr {1e6 * ($settleTime - $closed)}]
        }
    }
    return $result
}

# settings of the lock run from the shared settings of model::prepare and the pump fit: registers at
# reset (band 32), preset low, the ctrl write at start, cycles reference cycles. The loop starts at
# the hold voltage, as after a long reset, and the LO error is judged against the channel of nint and frac.
# The oscillator is the digital one that follows the bank code, with time steps of half an LO cycle at
# most. With steps of up to 1 ns its edges wandered by 1.3 kHz over 8 us windows after the lock at
# 1472 MHz at tt, where lo.va stayed within 0.5 kHz. With half a cycle the worst lock time and the least
# vctrl after the close read 89.83 us and 0.4921 V at tt against lo.va's 89.83 us and 0.4875 V (runs
# runs/lock_tt and base/model_tt), 92.38 us and 0.5252 V at ss_m40 against 92.38 us and 0.5253 V, and
# 88.71 us and 0.4698 V at ff against 88.71 us and 0.4699 V (runs exp/ab_*), in 411,000 to 422,000
# points a channel against 528,000 to 744,000 and about 0.4 of the CPU.
proc model::lockSettings {shared fit nint frac cycles start} {
    variable reference
    variable sclkPeriod
    variable ctrlWrite
    set vco [dict get $fit vco]
    set vhold [dict get $fit pump vhold]
    set vstart [expr {min(max($vhold, [dict get $vco vmin]), [dict get $vco vmax])}]
    set serial [model::serialLevels $start $sclkPeriod [list [model::writeFrame 0 $ctrlWrite]]]
    set fnom [model::target $nint $frac]
    return [dict merge $shared [dict create name lock cycles $cycles offset 0.0 step 0.0 stepCycle -1 \
                                    tstep [expr {0.25 / $reference}] tmax [expr {0.5 / $fnom}] preset 0 \
                                    serial $serial vstart $vstart fnom $fnom oscillator bank \
                                    vcd {ck ref fdiv rstb en hold clrb lock t6 t5 t4 t3 t2 t1 t0 b2 b1 b0}]]
}

# start the lock from reset in workDir, with its own logic library at the registers' reset values;
# returns a handle for model::lockCollect. The run ends 2.3 us after the lock output rises, at 124.84 us
# at the latest (run ci22), since the search and the lock detector's windows take the same number of
# cycles at every channel and corner; the LO settles within 1 kHz and holds 10 us by 114 us.
proc model::lockStart {workDir fit shared nint frac icp {cycles 12200} {start 0.25e-6}} {
    file mkdir $workDir
    set settings [model::lockSettings $shared $fit $nint $frac $cycles $start]
    dict set settings cosim [model::cosim $workDir 32 $nint $frac $icp]
    return [dict create handle [model::start $workDir $fit $settings] start $start fnom [dict get $settings fnom]]
}

# wait for the lock run; returns dict run figures (model::lockFigures, points, cpu_s, vctrl_min, vctrl_max)
proc model::lockCollect {lock} {
    set run [model::collect [dict get $lock handle]]
    set figures [dict merge [model::lockFigures $run [dict get $lock start] 8e-6 1e3 10e-6 [dict get $lock fnom]] \
                     [dict get $run figures]]
    return [dict create run $run figures $figures]
}

# LO channels of the lock from reset in MHz: the band's ends and the reset channel
proc model::lockChannels {nint frac} {
    variable channelLow
    variable channelHigh
    return [lsort -integer -unique [list [expr {round($channelLow / 1e6)}] [expr {round([model::target $nint $frac] / 1e6)}] \
                                        [expr {round($channelHigh / 1e6)}]]]
}

# start the lock from reset at an LO channel of mhz MHz in workDir, with the word of model::channelWord
proc model::lockChannelStart {workDir fit shared mhz icp} {
    if {![string is entier -strict $mhz] || $mhz <= 0} {
        error "model: a lock channel is a whole number of MHz, not '$mhz'"
    }
    lassign [model::channelWord [expr {$mhz * 1e6}]] nint frac
    return [model::lockStart $workDir $fit $shared $nint $frac $icp]
}

# the greatest (pick max) or least (pick min) of one lock figure over the channels, from figures (MHz ->
# figures of model::lockFigures); returns dict value mhz (the channel that gives it). A channel without
# figures, or without that figure as a number, fails: no channel is left out of the worst.
proc model::lockWorst {channels figures key pick} {
    if {$pick ni {max min}} {
        error "model: the worst over the lock channels is the max or the min, not '$pick'"
    }
    if {![llength $channels]} {
        error "model: no lock channel to take the $key over"
    }
    set worst {}
    foreach mhz $channels {
        if {![dict exists $figures $mhz]} {
            error "model: the lock from reset at $mhz MHz gave no figures"
        }
        if {![dict exists $figures $mhz $key]} {
            error "model: the lock from reset at $mhz MHz gave no $key"
        }
        set value [dict get $figures $mhz $key]
        if {![wave::isNumber $value] || abs($value) == Inf} {
            error "model: the lock from reset at $mhz MHz gave $key '$value'"
        }
        if {$worst eq {} || ($pick eq "max" ? $value > [dict get $worst value] : $value < [dict get $worst value])} {
            set worst [dict create value $value mhz $mhz]
        }
    }
    return $worst
}
