# Settling run on the transistor detector, pump and filter

# ports of a subcircuit in a netlist file, or an error if it has none
proc model::cellPorts {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(\[^\\n\]*)\$" $text -> ports]} {
        error "model: the netlist has no $cell"
    }
    return [lmap port [split [string trim $ports]] {expr {[string match *=* $port] || $port eq "" ? [continue] : [string tolower $port]}}]
}

# settings of the settling run from the preset, on the detector, pump and filter cells of the netlist,
# over cycles reference cycles with a reference phase step of step seconds at cycle 2. The preset
# start releases the divider on the second reference edge (cycle 1), so a shift of the edges from
# cycle 1 on would move the divider with them; the step comes one cycle after it.
# The oscillator is XSPICE's controlled digital oscillator at the preset code, fitted as lo.va is:
# lo.va's analog output needs two time points each half LO cycle, each of which solves every
# transistor of the detector and pump. Over the first 58 cycles at tt the 50 ns means of vctrl agreed
# with lo.va's within 6 mV, and the run took 0.6 of the time. It runs at trtol 1, as the XSPICE devices
# would set it, without device bypass. With trtol 2 and bypass (which skips a transistor's evaluation
# while its terminal voltages hold still) the LO error over 8 us windows wandered to -1.26 kHz at tt and
# -1.42 kHz at ss_m40 after it had settled; at ss_m40 trtol 1 with bypass still reached -1.19 kHz and
# trtol 2 without it -0.89 kHz, while trtol 1 without bypass stayed within 0.42 kHz, for 1.9 times the
# CPU of trtol 2 with bypass (runs exp/*).
proc model::settleSettings {shared cycles step} {
    variable reference
    set netlist [dict get $shared netlist]
    set wanted {pfd {vdd vss ref fdiv clrb up upb dn dnb}
                pump {vdd vss vref up upb dn dnb icp2 icp1 icp0 hold out vlo vhi}
                filt {in vctrl vss}}
    dict for {cell ports} $wanted {
        if {[model::cellPorts $netlist $cell] ne $ports} {
            error "model: the $cell cell's ports are [model::cellPorts $netlist $cell], not $ports"
        }
    }
    foreach cell {sky130_fd_sc_hd__buf_2} {
        model::cellPorts $netlist $cell
    }
    return [dict merge $shared [dict create name settle cycles $cycles offset 0.0 step $step stepCycle 2 \
                                    tstep [expr {0.25 / $reference}] detector cells oscillator digital \
                                    xtrtol 1 bypass 0 vcd {ref fdiv ck rstb hold clrb}]]
}

# start the settling run in workDir; returns a handle for model::settleCollect. The run must reach the
# settling time of the slowest corner, the 2 us hold and half an 8 us window. In run ci22 the LO error
# over 8 us windows stayed within 1 kHz from 9.92, 10.88 and 8.54 us at tt, ss_m40 and ff, so ss_m40
# needs 16.88 us of run; 1700 cycles (17.7 us) leave 0.8 us beyond it (at tt run runs/model_tt settled
# at 9.92 us and held 3.79 us, in 318,555 points against 327,908). Most of the 190 time points a
# cycle are the detector's and pump's transistors switching at trtol 1 (delay chains, reset, pump
# switches), in steps of 5 to 20 ps, not the oscillator's or divider's edges, which are events.
proc model::settleStart {workDir fit shared {cycles 1700} {step 2e-9}} {
    file mkdir $workDir
    return [dict merge [model::start $workDir $fit [model::settleSettings $shared $cycles $step]] \
                [dict create fnom [dict get $shared fnom]]]
}

# wait for the settling run; returns dict run figures (model::settling, points, cpu_s, vctrl_min,
# vctrl_max). The LO error is judged over 8 us windows, as in the lock from reset: over 4 us windows
# the loop in lock reads up to 1.1 to 1.3 kHz near 14.5 to 15 us at tt and ff, a wander of about 3 ps
# of LO phase that every tolerance and oscillator tried showed alike.
proc model::settleCollect {handle {window 8e-6} {limit 1e3} {hold 2e-6}} {
    set run [model::collect $handle]
    set figures [dict merge [model::settling $run $window $limit $hold [dict get $handle fnom]] \
                     [dict get $run figures]]
    return [dict create run $run figures $figures]
}
