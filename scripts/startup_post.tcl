# Start-up figures from the vco bench's start-up runs
source [file join [file dirname [info script]] lib wave.tcl]
source [file join [file dirname [info script]] lib startup.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "startup_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set gains {}
    set amplitudes {}
    set figures {}
    foreach code $startup::codes {
        if {[catch {startup::measure $folder $code} result]} {
            error "code $code: $result"
        }
        dict with result {}
        dict set gains $code $gain
        dict set amplitudes $code $amplitude
        lappend figures \
            startup_gain_code$code $gain \
            startup_gain_ac_code$code $gain_ac \
            startup_q_code$code $q \
            startup_f0_mhz_code$code [expr {$f0 / 1e6}] \
            startup_growth_per_ns_code$code [expr {$sigma * 1e-9}] \
            startup_tau_ns_code$code [expr {1e9 / $sigma}] \
            startup_kick_mv_code$code [expr {$kick * 1e3}] \
            startup_amplitude_v_code$code $amplitude \
            startup_settle_ns_code$code [expr {$settle * 1e9}]
    }
    set figures [linsert $figures 0 \
        startup_gain [lindex [startup::least $gains] 1] \
        startup_amplitude_v [lindex [startup::least $amplitudes] 1]]
} message]} {
    puts stderr "startup_post: $message"
    exit 1
}

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
