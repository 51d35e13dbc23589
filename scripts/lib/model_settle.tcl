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
                                    tstep [expr {0.25 / $reference}] detector cells \
                                    vcd {ref fdiv ck rstb hold clrb}]]
}

# start the settling run in workDir; returns a handle for model::settleCollect
proc model::settleStart {workDir fit shared {cycles 1550} {step 2e-9}} {
    file mkdir $workDir
    return [model::start $workDir $fit [model::settleSettings $shared $cycles $step]]
}

# wait for the settling run; returns dict run figures (model::settling, points, cpu_s)
proc model::settleCollect {handle {window 4e-6} {limit 1e3} {hold 2e-6}} {
    set run [model::collect $handle]
    set figures [dict merge [model::settling $run $window $limit $hold] [dict get $run figures]]
    return [dict create run $run figures $figures]
}
