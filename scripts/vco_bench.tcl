# vco bench: benches/vco.sp over four code ranges side by side, then the band figures of vco_post.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib wave.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib model.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "vco_bench: $name is not set; run this through signoff"
        exit 1
    }
}
set work [file normalize $env(SIGNOFF_DIR)]

# The 130 runs of one deck follow one another, each from its own operating point, so
# four ngspice processes over a quarter of the codes each take a quarter of the time.
if {[catch {
    set channel [open [file join $root benches vco.sp]]
    set text [read $channel]
    close $channel
    set handles {}
    foreach {first final} {0 15 16 31 32 47 48 63} {
        set deck [vco::partDeck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $first $final]
        lappend handles [model::launch $work vco_${first}_$final $deck]
    }
    foreach handle $handles {
        model::finish $handle
    }
} message]} {
    puts stderr "vco_bench: $message"
    exit 1
}

if {[catch {exec [info nameofexecutable] [file join $here vco_post.tcl] 2>@1} output]} {
    puts stderr "vco_bench: $output"
    exit 1
}
puts $output
puts [format "bench_cpu_s = %.1f" [model::cpuSeconds]]
