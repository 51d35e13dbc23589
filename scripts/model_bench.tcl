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

# The settling run on the transistor detector and pump is the longest, so it starts first and
# runs beside the lock from reset and then beside the linear figures, two ngspice processes at a
# time. Its reference steps 2 ns late two cycles after the preset start.
set settle [model::settleStart [file join $work settle] $fit $shared 1900 2e-9]

# lock from reset
set figures [dict get [model::lockCollect [model::lockStart [file join $work lock] $fit $shared $nint $frac $icp]] figures]
report lock_settled [dict get $figures settled]
foreach {key name format} {lock_time_us lock_time_us %.2f band lock_band %d vctrl lock_vctrl_v %.4f
                           write_us lock_write_us %.3f startup_us lock_startup_us %.3f
                           search_us lock_search_us %.3f settling_us lock_settling_us %.3f
                           flag_us lock_flag_us %.3f points lock_points %d cpu_s lock_cpu_s %.1f} {
    if {[dict exists $figures $key]} {
        report $name [format $format [dict get $figures $key]]
    }
}
puts "lock_codes: [dict get $figures codes]"

# Each in-range code is judged at the vctrl where it locks the channels that the band
# search gives it. The same codes at the window ends, where no channel is locked on
# them, are printed under other names for reference.
set linear [model::loopFigures [file join $work linear] $header $netlist $vdd $fit $nint $frac]
foreach key {bw_min_mhz bw_max_mhz peaking_db phase_margin_deg} {
    report $key [dict get $linear served $key]
    report window_$key [dict get $linear $key]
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

# settling from the preset with the phase error
set figures [dict get [model::settleCollect $settle] figures]
report settled [dict get $figures settled]
foreach key {settle_time held final_error vctrl_mean ratio_average fdiv_period points cpu_s} {
    if {[dict exists $figures $key]} {
        report model_$key [dict get $figures $key]
    }
}

report bench_cpu_s [format %.1f [model::cpuSeconds]]
