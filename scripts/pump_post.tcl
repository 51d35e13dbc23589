# Pump figures from the static currents that benches/pump.sp writes

source [file join [file dirname [info script]] lib wave.tcl]
source [file join [file dirname [info script]] lib pump.tcl]

if {[catch {
    set columns [wave::runTable pump_currents.txt {vout iout_up iout_dn iout_off}]
    set vout [dict get $columns vout]
    lassign [pump::switched [dict get $columns iout_up] [dict get $columns iout_dn] \
        [dict get $columns iout_off]] up down
    set mismatch [pump::worst [pump::mismatch $up $down]]
    set icp [pump::at $vout $up 0.85]
    set icpDown [pump::at $vout $down 0.85]
    set bleed [expr {-[pump::at $vout [dict get $columns iout_off] 0.85]}]
} message]} {
    puts stderr "pump_post: $message"
    exit 1
}

puts [format "mismatch_pct = %.4f" $mismatch]
puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]
puts [format "icp_down_ua = %.2f" [expr {$icpDown * 1e6}]]
puts [format "bleed_ua = %.2f" [expr {$bleed * 1e6}]]
