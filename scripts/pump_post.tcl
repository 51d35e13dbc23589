# Pump figures from the static currents, the R1 probe and the currents at four codes that benches/pump.sp writes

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

    set probe [wave::runTable pump_r1.txt {r1_drop r1_current vref_source}]
    set r1 [pump::resistance [pump::single $probe r1_drop] [pump::single $probe r1_current]]
    set gain [pump::gain $icp $r1 [pump::single $probe vref_source]]

    # offsets over the 96 MHz reference period
    set period [expr {1.0 / 96e6}]
    set codes {0 1 3 7}
    set names {}
    foreach code $codes {
        lappend names iout_up_code$code iout_off_code$code
    }
    set atCodes [wave::runTable pump_codes.txt $names]
    foreach code $codes {
        set offsets($code) [pump::offset [pump::single $atCodes iout_up_code$code] \
            [pump::single $atCodes iout_off_code$code] $period]
    }
} message]} {
    puts stderr "pump_post: $message"
    exit 1
}

puts [format "mismatch_pct = %.4f" $mismatch]
puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]
puts [format "icp_down_ua = %.2f" [expr {$icpDown * 1e6}]]
puts [format "bleed_ua = %.2f" [expr {$bleed * 1e6}]]
puts [format "r1_kohm = %.3f" [expr {$r1 / 1e3}]]
puts [format "icp_r1_over_vref = %.4f" $gain]
foreach code $codes {
    lassign $offsets($code) offset bleedAtCode upAtCode
    puts [format "offset_ns_code%d = %.4f" $code [expr {$offset * 1e9}]]
    puts [format "bleed_ua_code%d = %.2f" $code [expr {$bleedAtCode * 1e6}]]
    puts [format "icp_ua_code%d = %.2f" $code [expr {$upAtCode * 1e6}]]
}
