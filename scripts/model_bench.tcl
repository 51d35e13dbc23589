# Model bench: linear loop figures and the settling run at one corner, sourced by loop.tcl

# Each in-range code is judged at the vctrl where it locks the channels that the band
# search gives it. The same codes at the window ends, where no channel is locked on
# them, are printed under other names for reference.
set linear [model::loopFigures [file join $work linear] $header $netlist $vdd $fit $nint $frac]
foreach key {bw_min_mhz bw_max_mhz peaking_db phase_margin_deg} {
    report $key [dict get $linear served $key]
    report window_$key [dict get $linear $key]
}

set settle [model::settle [file join $work model] $fit $shared 3000 1e-9]
set figures [dict get $settle figures]
report settled [dict get $figures settled]
foreach key {settle_time final_error vctrl_mean ratio_average fdiv_period points cpu_s} {
    if {[dict exists $figures $key]} {
        report model_$key [dict get $figures $key]
    }
}
