# Band, overlap and gain figures from the vco bench's runs
source [file join [file dirname [info script]] lib wave.tcl]
source [file join [file dirname [info script]] lib vco.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "vco_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# One run's frequency in MHz and mean supply current in mA
proc measure {folder code millivolts} {
    set name vco_${code}_$millivolts.txt
    set data [wave::read [file join $folder $name]]
    foreach column {time tank current} {
        if {![dict exists $data $column]} {
            error "$name has no column $column"
        }
    }
    set times [dict get $data time]
    if {[catch {vco::settledFrequency $times [dict get $data tank]} reading]} {
        error "$name: $reading"
    }
    lassign $reading frequency settle

    # Trapezoidal mean, since the time steps are not all equal
    set charge 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            i0 [lrange [dict get $data current] 0 end-1] i1 [lrange [dict get $data current] 1 end] {
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    set current [expr {$charge / ([lindex $times end] - [lindex $times 0])}]
    return [list [expr {$frequency / 1e6}] [expr {$current * 1e3}] [expr {$settle * 1e9}] [expr {[lindex $times end] * 1e9}]]
}

if {[catch {
    set table {}
    set settleMost 0.0
    set runMost 0.0
    for {set code 0} {$code < $vco::codes} {incr code} {
        set range {}
        foreach millivolts {500 1200} {
            lassign [measure $folder $code $millivolts] megahertz milliamps settle length
            set settleMost [expr {max($settleMost, $settle)}]
            set runMost [expr {max($runMost, $length)}]
            lappend range $megahertz
            set current($code,$millivolts) $milliamps
        }
        dict set table $code $range
    }
    lassign [measure $folder 32 750] below
    lassign [measure $folder 32 950] above

    set gains [vco::gains $table]
    set figures [list \
        f_low_mhz [lindex [dict get $table 63] 0] \
        f_high_mhz [lindex [dict get $table 0] 1] \
        overlap_min_pct [vco::overlap_min $table] \
        kvco_spread_pct [vco::spread $gains] \
        kvco_min_mhz_per_v [tcl::mathfunc::min {*}$gains] \
        kvco_max_mhz_per_v [tcl::mathfunc::max {*}$gains] \
        kvco_mid_mhz_per_v [expr {($above - $below) / 0.2}] \
        code_step_mhz [vco::code_step $table] \
        supply_ma [expr {($current(32,500) + $current(32,1200)) / 2.0}] \
        settle_max_ns $settleMost \
        run_max_ns $runMost]
} message]} {
    puts stderr "vco_post: $message"
    exit 1
}

# Band table for the loop model
set channel [open [file join $folder vco_table.txt] w]
puts $channel "code f_low_tune_mhz f_high_tune_mhz kvco_mhz_per_v"
for {set code 0} {$code < $vco::codes} {incr code} {
    puts $channel [format "%d %.3f %.3f %.3f" $code {*}[dict get $table $code] [lindex $gains $code]]
}
close $channel

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
